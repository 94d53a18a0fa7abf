CLAIR loop stability
* Middlebrook's double injection at the OTA output. The leaf cells are wired as in
* clair_amp, with a voltage source in series between the OTA output and out and a
* current source into out, so the feedback path closes through the injection point.
* The loop is measured twice, with settle low and then with settle at vdd, where the
* switches tie an to fa and the divider's resistance sits in series with an.
.include ../ip/clair_amp.sp
.include mim_esr.sp
.include hold.sp

Vdd vdd 0 {vdd}
Vref vcm_src 0 {vcm}
Rref_out vcm_src vcm 100
Iref iref 0 200n
Riref iref 0 1G
Relec_p vcm_src inp 51k
Celec_p vcm_src inp 47n
Relec_n vcm_src inn 51k
Celec_n vcm_src inn 47n
Rcode_high vdd code7 1k
Rcode_low 0 code_low 1k
Vsettle vdd settle dc {vdd}

* clair_amp with the loop opened at the OTA output and at fb
.subckt clair_amp_loop vdd vss inp inn vcm iref code_low code_high settle out
Xota vdd vss ap an ota_out fb_ota vbp vcn vcp clair_ota
Xbias vdd vss iref vcm vbp vcn vcp vx vprp vprn settle clair_bias
Xcaps inp inn ap an out vcm clair_caps
Xpseudo ap vx an fa ft vprp vprn settle vss clair_pseudo
Xdivider fb fa ft vx vss clair_divider
Xtrim vdd vss inp inn vcm ap an code_low code_low code_low code_low code_low code_low code_low code_high clair_trim
* clair_amp.sp's estimated loads of the wires between the cells
Xwire_ap ap vss cparasitic c=8f
Xwire_an an vss cparasitic c=8f
Xwire_out out vss cparasitic c=12f
Xwire_vx vx vss cparasitic c=6f
Xwire_fb fb vss cparasitic c=4f
Xwire_fa fa vss cparasitic c=4f
Xwire_inp inp vss cparasitic c=10f
Xwire_inn inn vss cparasitic c=10f
Vinj out ota_out dc 0 ac 1
Iinj vss out dc 0 ac 0
Vinj_fb fb fb_ota dc 0 ac 0
Iinj_fb vss fb dc 0 ac 0
.ends clair_amp_loop

Xdut vdd 0 inp inn vcm iref code_low code7 settle out clair_amp_loop
Cload out 0 5p


.control
set num_threads=1

* settle low, then settle at vdd
foreach pass 1 2
  if $pass = 2
    alter vsettle dc = 0
  end

  * injection at out
  alter v.xdut.vinj acmag=1
  ac dec 20 10 10meg
  let loop_v = -v(xdut.ota_out)/v(out)
  set voltage_plot = $curplot
  alter v.xdut.vinj acmag=0
  alter i.xdut.iinj acmag=1
  ac dec 20 10 10meg
  alter i.xdut.iinj acmag=0
  let current_amp = -i(v.xdut.vinj)
  let loop_i = -current_amp/(current_amp + 1)
  let loop_v = {$voltage_plot}.loop_v
  let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)

  if $pass = 1
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac f_cross_hz when loop_db=0 fall=1
    meas ac phase_at_cross find loop_phase at=f_cross_hz
    let phase_margin_deg = 180 + phase_at_cross
    echo "phase_margin_deg = $&phase_margin_deg"
    meas ac loop_gain_db find loop_db at=10
  else
    * injection at fb
    * With settle high the divider closes a second path from the OTA's output node, through
    * the level shift inside clair_ota and out of its fb pin, which the injection at out does
    * not cut. Both returns come from that one node, so with loop_out and loop_fb the return
    * ratios at out and at fb, each with the other path closed, the loop at the node is
    * (loop_out + loop_fb + 2 loop_out loop_fb)/(1 - loop_out loop_fb).
    set out_plot = $curplot
    alter v.xdut.vinj_fb acmag=1
    ac dec 20 10 10meg
    let loop_v = -v(xdut.fb_ota)/v(xdut.fb)
    set voltage_plot = $curplot
    alter v.xdut.vinj_fb acmag=0
    alter i.xdut.iinj_fb acmag=1
    ac dec 20 10 10meg
    alter i.xdut.iinj_fb acmag=0
    let current_amp = -i(v.xdut.vinj_fb)
    let loop_i = -current_amp/(current_amp + 1)
    let loop_v = {$voltage_plot}.loop_v
    let loop_fb = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
    let loop_out = {$out_plot}.loop
    let loop = (loop_out + loop_fb + 2*loop_out*loop_fb)/(1 - loop_out*loop_fb)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac settle_f_cross_hz when loop_db=0 fall=1
    meas ac settle_phase_at_cross find loop_phase at=settle_f_cross_hz
    let settle_phase_margin_deg = 180 + settle_phase_at_cross
    echo "settle_phase_margin_deg = $&settle_phase_margin_deg"
    meas ac settle_loop_gain_db find loop_db at=10
  end
end
.endc
.end
