* CLAIR bench fixture: MIM series resistance raised for the operating point and the ac
* The kit's cap_cmim has 55 mohm in series with its plate, and with 520 of them on ap and
* an the operating point and the low-frequency ac of those nodes are lost in rounding.
* benches/mim_esr.py finds every MIM on ap and an in the netlist as simulated (extraction
* renumbers devices), checks their count against the schematics and raises each series
* resistor so that its pole sits at 160 MHz. A wrong count stops the run.
.control
listing expand > mim_esr.listing
shell python3 $ROOT/benches/mim_esr.py mim_esr.listing mim_esr.ngs
source mim_esr.ngs
.endc
