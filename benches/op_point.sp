CLAIR operating point of the input nodes
* The amplifier is solved at the settle point, where hold.sp holds ap and an. The level
* that each drifts to with settle low is where the pseudo cell's leakage is zero, so the
* driven copy of the cell in rest_copy.sp is swept on its own. The OTA's gates draw under
* 2e-17 A and are left out. The settle point is solved again with tolerances a thousand
* times tighter, and again with ten times the MIM series resistance of mim_esr.sp (ten times
* the kit's 55 mohm on the divider's lead capacitor, which mim_esr.sp leaves as drawn), and the
* largest move of out, the tail's Vsd and the two rest levels is printed.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp
.include hold.sp
.include rest_copy.sp

Vdm_p sp vcm_src dc 0
Vdm_n sn vcm_src dc 0

.control
set num_threads=1

* passes: as every bench solves it, tighter tolerances, MIM series resistance
foreach pass 1 2 3
  if $pass = 2
    option abstol=1e-15 vntol=1e-9
  end
  if $pass = 3
    option abstol=1e-12 vntol=1e-6
    * ten times the raised resistance on ap and an, and ten times the kit's 55 mohm on the
    * divider's lead capacitor, found as mim_esr.sp finds them
    shell python3 $ROOT/benches/mim_esr.py mim_esr.listing mim_esr_ten.ngs --scale 10
    source mim_esr_ten.ngs
  end

  * settle point
  op
  let out_mv = v(out)*1e3
  let tail_mv = (v(vdd) - v(xdut.xota.tail))*1e3
  set out_now = $&out_mv
  set tail_now = $&tail_mv
  let vx = v(xdut.vx)
  let prp = v(xdut.vprp)
  let prn = v(xdut.vprn) - v(xdut.ft) + v(xdut.vx)
  alter vx_copy dc = $&vx
  alter vprp_copy dc = $&prp
  alter vprn_copy dc = $&prn

  * rest levels, where the current into each input end changes sign
  dc vrest_p -0.05 0.05 0.0002
  meas dc rest_p when i(vrest_p)=0 cross=1
  set rest_p_now = $&rest_p
  dc vrest_n -0.05 0.05 0.0002
  meas dc rest_n when i(vrest_n)=0 cross=1
  set rest_n_now = $&rest_n

  if $pass = 1
    let ap_vx_mv = $rest_p_now*1e3
    let an_fa_mv = $rest_n_now*1e3
    let tail_vsd_mv = $tail_now
    let out_dc_v = $out_now/1e3
    echo "ap_vx_mv = $&ap_vx_mv"
    echo "an_fa_mv = $&an_fa_mv"
    echo "tail_vsd_mv = $&tail_vsd_mv"
    echo "out_dc_v = $&out_dc_v"
    set ap_ref = $&ap_vx_mv
    set an_ref = $&an_fa_mv
    set tail_ref = $tail_now
    set out_ref = $out_now
  else
    let move = abs($rest_p_now*1e3 - $ap_ref)
    if abs($rest_n_now*1e3 - $an_ref) > move
      let move = abs($rest_n_now*1e3 - $an_ref)
    end
    if abs($tail_now - $tail_ref) > move
      let move = abs($tail_now - $tail_ref)
    end
    if abs($out_now - $out_ref) > move
      let move = abs($out_now - $out_ref)
    end
    if $pass = 2
      let tol_move_mv = move
      echo "tol_move_mv = $&tol_move_mv"
    else
      let esr_move_mv = move
      echo "esr_move_mv = $&esr_move_mv"
    end
  end
end
.endc
.end
