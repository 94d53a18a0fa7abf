CLAIR DC level of out at the settle point and at rest
* The amplifier is solved first at the settle point, where hold.sp's chokes hold ap at vx
* and an at fa. ap and an rest where the driven copy of the pseudo cell (rest_copy.sp)
* draws no current, and the amplifier is solved again with the chokes offset to those
* levels by a source in series with each.
* On a mismatch sample the copy draws its own mismatch, apart from the amplifier's pseudo
* cell, so the rest offsets are those of another draw of the same cell.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp
.include rest_copy.sp

* hold.sp's chokes, each with an offset source in series
Lhold_p xdut.ap hold_p 1e25
Vofs_p hold_p xdut.vx dc 0
Lhold_n xdut.an hold_n 1e25
Vofs_n hold_n xdut.fa dc 0

Vdm_p sp vcm_src dc 0
Vdm_n sn vcm_src dc 0

.control
set num_threads=1

* settle point
op
let out_settle_v = v(out)
echo "out_settle_v = $&out_settle_v"
let vx = v(xdut.vx)
let prp = v(xdut.vprp)
let prn = v(xdut.vprn) - v(xdut.ft) + v(xdut.vx)
alter vx_copy dc = $&vx
alter vprp_copy dc = $&prp
alter vprn_copy dc = $&prn

* rest offsets on the copy
dc vrest_p -0.05 0.05 0.0005
meas dc rest_p when i(vrest_p)=0 cross=1
set rest_p_now = $&rest_p
dc vrest_n -0.05 0.05 0.0005
meas dc rest_n when i(vrest_n)=0 cross=1
set rest_n_now = $&rest_n

* rest
alter vofs_p dc = $rest_p_now
alter vofs_n dc = $rest_n_now
op
let out_rest_v = v(out)
let ap_vx_mv = $rest_p_now*1e3
let an_fa_mv = $rest_n_now*1e3
echo "out_rest_v = $&out_rest_v"
echo "rest_ap_vx_mv = $&ap_vx_mv"
echo "rest_an_fa_mv = $&an_fa_mv"
.endc
.end
