CLAIR input noise
* Input-referred noise, 0.5 Hz to 1 kHz, with the electrodes' own resistors in place.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp
.include hold.sp

Vdm_p sp vcm_src dc 0 ac 1
Vdm_n sn vcm_src dc 0

.control
set num_threads=1
noise v(out) Vdm_p dec 20 0.5 1k
setplot noise2
* The total is already an rms value in volts.
let vn_rms_uv = inoise_total*1e6
echo "vn_rms_uv = $&vn_rms_uv"
.endc
.end
