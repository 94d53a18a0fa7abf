CLAIR operating point of the input nodes against the MIM series resistance
* The operating point is solved as every bench solves it, then again with ten times the
* MIM series resistance of mim_esr.sp. A real operating point does not move.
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
set ap_ref = $&ap_vx_mv
set an_ref = $&an_fa_mv
set tail_ref = $&tail_vsd_mv

* MIM series resistance ten times higher
foreach side p n
  let bit = 0
  while bit < 8
    let unit = 0
    let count = 2^bit
    while unit < count
      alter @r.xdut.xtrim.xcu{$side}{$&bit}_{$&unit}.r1[resistance] = 1e7
      let unit = unit + 1
    end
    let bit = bit + 1
  end
end
foreach piece xc1p1 xc1p2 xc1p3 xc1p4 xc1n1 xc1n2 xc1n3 xc1n4
  alter @r.xdut.xcaps.{$piece}.r1[resistance] = 1e6
end
foreach piece xcfp xcfn
  alter @r.xdut.xcaps.{$piece}.r1[resistance] = 1e7
end
op
let esr_ap = abs((v(xdut.ap) - v(xdut.vx))*1e3 - $ap_ref)
let esr_an = abs((v(xdut.an) - v(xdut.fa))*1e3 - $an_ref)
let esr_tail = abs((v(vdd) - v(xdut.xota.tail))*1e3 - $tail_ref)
let esr_move_mv = esr_ap
if esr_an > esr_move_mv
  let esr_move_mv = esr_an
end
if esr_tail > esr_move_mv
  let esr_move_mv = esr_tail
end
echo "esr_move_mv = $&esr_move_mv"
.endc
.end
