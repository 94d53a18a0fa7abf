CLAIR supply rejection at 50 Hz
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp
.include hold.sp

Vdm_p sp vcm_src dc 0 ac 0.5
Vdm_n sn vcm_src dc 0 ac -0.5

.control
set num_threads=1
ac lin 1 50 50
let gain_dm = mag(v(out))
alter vdm_p acmag=0
alter vdm_n acmag=0
alter vdd acmag=1
ac lin 1 50 50
let gain_supply = mag(v(out))
let psrr_db = 20*log10(ac1.gain_dm/gain_supply)
echo "psrr_db = $&psrr_db"
.endc
.end
