* clair_bias: Wilson mirror, cascode gates and the OTA DC level
.subckt clair_bias vdd vss iref vcm vbp vcn vcp vx vprp vprn settle

* wilson mirror, 0.2 uA units in weak inversion
* The bench sink pulls iref low until xmc conducts, so there is no
* zero-current state to escape from.
xma vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xmb iref vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xmc vcn iref vbp vdd sg13_lv_pmos w=4u l=4u ng=1

* nmos cascode gate
* Sixteen times the cascode's current density puts the mirror drains about
* 0.15 V above vss.
xmv vcn vcn vss vss sg13_lv_nmos w=1u l=16u ng=2

* pmos cascode gate
* A 0.1 uA long diode leaves about 0.21 V across the pmos mirror.
xmw vcp vcp vdd vdd sg13_lv_pmos w=1u l=40u ng=1
xms vcp vcn vss vss sg13_lv_nmos w=0.5u l=16u ng=1

* dc level
* vx is built upward from vcm, never down from vdd, so it does not move
* when the supply steps. xmt copies the tail at the same Vsd, xmf lifts vcm
* by one LV Vsg, and xmr, one eighth of a pair device at the pair's current
* density, drops one pair Vsg. The tail then keeps vdd - vcm - Vsg(xmf),
* 0.11 V at ss, 0 C and 1.08 V.
xmt lift vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xmf vss vcm lift lift sg13_lv_pmos w=1u l=4u ng=1
xmr vx vx lift lift sg13_hv_pmos w=40u l=2u ng=4
xmk vx vcn vss vss sg13_lv_nmos w=0.5u l=16u ng=1

* pseudo-resistor replica currents
* About 57 pA each at tt, sourced into the two replicas in clair_pseudo. xmi copies the
* cascode bias at 50 nA, and xmgp and xmgn take 1/880 of it from xmj: the drawn W/L ratio
* is 1536, and the narrow 0.15 um copies carry more than their width says.
xmi vpi vcn vss vss sg13_lv_nmos w=0.5u l=32u ng=1
xmj vpi vpi vdd vdd sg13_lv_pmos w=4.8u l=1u ng=32
xmgp vprp vpi vdd vdd sg13_lv_pmos w=0.15u l=48u ng=1
xmgn vprn vpi vdd vdd sg13_lv_pmos w=0.15u l=48u ng=1

* replica boost while settle is high
* 57 pA charges a replica's gate, about 0.5 pF, by only 0.1 V a millisecond, and ngspice's
* operating point lost the gates on some mismatch samples. While settle is high, xmsp and
* xmsn add about five times that current through the switches xmtp and xmtn, which puts each
* gate about 50 mV above its level and settles it within a millisecond of release. The
* boost is small, because the replicas pass it into vx and ft, which ap and an remember.
xmsp boost_p vpi vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmtp boost_p settle vprp vss sg13_lv_nmos w=0.5u l=1u ng=1
xmsn boost_n vpi vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmtn boost_n settle vprn vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends clair_bias
