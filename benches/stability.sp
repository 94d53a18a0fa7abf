CLAIR loop stability
* Middlebrook's double injection at the OTA output. The leaf cells are wired as in
* clair_amp, with a voltage source in series between the OTA output and out and a
* current source into out, so the feedback path closes through the injection point.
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

* clair_amp with the loop opened at the OTA output
.subckt clair_amp_loop vdd vss inp inn vcm iref code_low code_high out
Xota vdd vss ap an ota_out fb vbp vcn vcp clair_ota
Xbias vdd vss iref vcm vbp vcn vcp vx vprp vprn vss clair_bias
Xcaps inp inn ap an out vcm clair_caps
Xpseudo ap vx an fa ft vprp vprn vss vss clair_pseudo
Xdivider fb fa ft vx vss clair_divider
Xtrim vdd vss inp inn vcm ap an code_low code_low code_low code_low code_low code_low code_low code_high clair_trim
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
.ends clair_amp_loop

Xdut vdd 0 inp inn vcm iref code_low code7 out clair_amp_loop
Cload out 0 5p


.control
set num_threads=1
ac dec 20 10 10meg
let loop_v = -v(xdut.ota_out)/v(out)
set voltage_plot = $curplot
alter v.xdut.vinj acmag=0
alter i.xdut.iinj acmag=1
ac dec 20 10 10meg
let current_amp = -i(v.xdut.vinj)
let loop_i = -current_amp/(current_amp + 1)
let loop_v = {$voltage_plot}.loop_v
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_cross_hz when loop_db=0 fall=1
meas ac phase_at_cross find loop_phase at=f_cross_hz
let phase_margin_deg = 180 + phase_at_cross
echo "phase_margin_deg = $&phase_margin_deg"
meas ac loop_gain_db find loop_db at=10
.endc
.end
