CLAIR ac response
* Differential drive through the electrodes, 5 pF on out.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp
.include hold.sp

Vdm_p sp vcm_src dc 0 ac 0.5
Vdm_n sn vcm_src dc 0 ac -0.5

.control
set num_threads=1
ac dec 20 1u 100k
let gain = vdb(out)
meas ac gain_db find gain at=20
let corner_level = gain_db - 3
meas ac f_hp_hz when gain=corner_level rise=1
meas ac f_lp_hz when gain=corner_level fall=last
.endc
.end
