* clair_ota and clair_bias start-up
* The supply ramps from 0 over 100 us. This runs apart from ota.sp, whose 1e12 H choke
* stalls the time step in a transient.
.include ../ip/clair_ota.sp
.include ../ip/clair_bias.sp

.param iref=200n

* bias and OTA, with the feedback network stood in for
* Resistors matched to the capacitor ratio hold out near vx at DC without
* the minutes-long pseudo-resistor settling.
vdds vdds 0 pwl(0 0 100u {vdd})
vcm vcm 0 {vcm}
irefs irefs 0 {iref}
rrefs irefs 0 1g
xbiass vdds 0 irefs vcm vbps vcns vcps vxs vprps vprns 0 clair_bias
xrps vprps vprps vxs 0 sg13_hv_nmos w=19.2u l=2u ng=64
xrns vprns vprns vxs 0 sg13_hv_nmos w=19.2u l=2u ng=64
xotas vdds 0 vxs ans outs fbs vbps vcns vcps clair_ota
cfs outs ans 200f
rfs outs ans 100meg
c1s ans vxs 20p
r1s ans vxs 1meg
cls outs 0 5p

.control
set num_threads=1
tran 0.5u 400u
meas tran vdds_current avg i(vdds) from=350u to=400u
meas tran startup_vx_v find v(vxs) at=400u
meas tran startup_out_v find v(outs) at=400u
let idd_ua = -vdds_current*1e6
echo "idd_ua = $&idd_ua"
echo "startup_vx_v = $&startup_vx_v"
echo "startup_out_v = $&startup_out_v"
.endc
.end
