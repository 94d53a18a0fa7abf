CLAIR operating point of the input nodes
* ap and an have no dc path but the pseudo-resistors and junction leakage, so their
* operating point is solved again with tolerances a thousand times tighter. A real
* operating point does not move. benches/op_esr.sp does the same for the MIM series
* resistance.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

Vdm_p sp vcm_src dc 0
Vdm_n sn vcm_src dc 0

.control
set num_threads=1

* as every bench solves it
op
let ap_vx_mv = (v(xdut.ap) - v(xdut.vx))*1e3
let an_fa_mv = (v(xdut.an) - v(xdut.fa))*1e3
let tail_vsd_mv = (v(vdd) - v(xdut.xota.tail))*1e3
let out_v = v(out)
echo "ap_vx_mv = $&ap_vx_mv"
echo "an_fa_mv = $&an_fa_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "out_dc_v = $&out_v"
set ap_ref = $&ap_vx_mv
set an_ref = $&an_fa_mv
set tail_ref = $&tail_vsd_mv

* tolerances a thousand times tighter
option abstol=1e-15 vntol=1e-9
op
let tol_ap = abs((v(xdut.ap) - v(xdut.vx))*1e3 - $ap_ref)
let tol_an = abs((v(xdut.an) - v(xdut.fa))*1e3 - $an_ref)
let tol_tail = abs((v(vdd) - v(xdut.xota.tail))*1e3 - $tail_ref)
let tol_move_mv = tol_ap
if tol_an > tol_move_mv
  let tol_move_mv = tol_an
end
if tol_tail > tol_move_mv
  let tol_move_mv = tol_tail
end
echo "tol_move_mv = $&tol_move_mv"
option abstol=1e-12 vntol=1e-6

.endc
.end
