* clair_ota and clair_bias, open loop and closed-loop stability
.include ../ip/clair_ota.sp
.include ../ip/clair_bias.sp

* Extra DC iterations because the 1e13 ohm feedback nodes otherwise send the
* slow corner into a source-stepping failure and a wrong operating point.
.option itl1=500

.param iref=200n

* open loop
* The 1e12 H choke from the level shift closes the loop at DC only, so out sits the level
* shift above vx, as in the amplifier, and the gain is open-loop from 0.1 Hz up.
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iref iref 0 {iref}
rref iref 0 1g
xbias vdd 0 iref vcm vbp vcn vcp vx vprp vprn 0 clair_bias
* the pseudo-resistor replicas that load the bias's gate currents
xrp vprp vprp vx 0 sg13_hv_nmos w=19.2u l=2u ng=64
xrn vprn vprn vx 0 sg13_hv_nmos w=19.2u l=2u ng=64
xota vdd 0 ap an out fbo vbp vcn vcp clair_ota
vin ap vx dc 0 ac 1
lfb fbo an 1e12
cac an vx 1
xload out 0 cap_cmim w=57.7u l=57.7u

* closed loop, feedback network of the amplifier
* The pseudo-resistors are stood in for by 1e13 ohm. The loop is broken at
* out for Middlebrook's double injection.
vdd2 vdd2 0 {vdd}
xota2 vdd2 0 apc anc outc fbc vbp vcn vcp clair_ota
vinp inp vcm dc 0
vinn inn vcm dc 0
xc1p1 inp apc cap_cmim w=57.7u l=57.7u
xc1p2 inp apc cap_cmim w=57.7u l=57.7u
xc1p3 inp apc cap_cmim w=57.7u l=57.7u
xc1p4 inp apc cap_cmim w=57.7u l=57.7u
xc1n1 inn anc cap_cmim w=57.7u l=57.7u
xc1n2 inn anc cap_cmim w=57.7u l=57.7u
xc1n3 inn anc cap_cmim w=57.7u l=57.7u
xc1n4 inn anc cap_cmim w=57.7u l=57.7u
xcfp apc vcm cap_cmim w=11.55u l=11.55u
xcfn anc fb cap_cmim w=11.55u l=11.55u
rp apc vx 1e13
rn anc fb 1e13
xloadc outc 0 cap_cmim w=57.7u l=57.7u
vinjv fb inj dc 0 ac 1
vinja inj outc dc 0 ac 0
iinj 0 inj dc 0 ac 0

.control
set num_threads=1

op
let vx_v = v(vx)
let tail_vsd_v = {vdd} - v(xota.tail)
let vbp_v = v(vbp)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let idd_op_ua = -i(vdd)*1e6
let cascode_vds_v = v(out) - v(xota.sp)
echo "vx_v = $&vx_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "idd_op_ua = $&idd_op_ua"
echo "cascode_vds_v = $&cascode_vds_v"

noise v(out) vin dec 10 0.5 1k 1
let ota_vn_uv = inoise_total*1e6
echo "ota_vn_uv = $&ota_vn_uv"

ac dec 20 0.1 100meg
let gain = db(v(out))
meas ac ota_gain_db find gain at=1
meas ac ota_ugf_hz when gain=0
echo "ota_gain_db = $&ota_gain_db"
echo "ota_ugf_hz = $&ota_ugf_hz"
let tv = -v(outc)/v(fb)
set vplot = $curplot
alter vinjv ac=0
alter iinj ac=1
ac dec 20 0.1 100meg
let ti = -i(vinja)/i(vinjv)
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_dc_db find loop_db at=1
meas ac crossover_hz when loop_db=0
meas ac crossover_deg find loop_deg when loop_db=0
let phase_margin_deg = 180 + crossover_deg
echo "loop_dc_db = $&loop_dc_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"

* in 20 mV steps, since the extracted bias loses the second point of one 0.24 V step at ss
dc vdd 1.08 1.32 0.02
let last = length(v(vx)) - 1
let vx_shift_mv = abs(v(vx)[last] - v(vx)[0])*1e3
echo "vx_shift_mv = $&vx_shift_mv"

.endc
.end
