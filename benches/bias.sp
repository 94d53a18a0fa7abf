* clair_bias alone: the OTA's DC level vx built up from vcm
.include ../ip/clair_bias.sp

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iref iref 0 200n
rref iref 0 1g
xbias vdd 0 iref vcm vbp vcn vcp vx vprp vprn 0 clair_bias

* The pseudo-resistor replicas of clair_pseudo as loads, each diode-connected to vx, with
* zero-volt sources that read the current they take.
vmp vprp vprp_l 0
vmn vprn vprn_l 0
xlp vprp_l vprp_l vx 0 sg13_hv_nmos w=19.2u l=2u ng=64
xln vprn_l vprn_l vx 0 sg13_hv_nmos w=19.2u l=2u ng=64

.control
set num_threads=1
op
let vx_v = v(vx)
let iprp_a = i(vmp)
let iprn_a = i(vmn)
echo "vx_v = $&vx_v"
echo "iprp_a = $&iprp_a"
echo "iprn_a = $&iprn_a"
.endc
.end
