* clair_bias alone: the OTA's DC level vx built up from vcm
.include ../ip/clair_bias.sp

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iref iref 0 200n
rref iref 0 1g
xbias vdd 0 iref vcm vbp vcn vcp vx clair_bias

.control
set num_threads=1
op
let vx_v = v(vx)
echo "vx_v = $&vx_v"
.endc
.end
