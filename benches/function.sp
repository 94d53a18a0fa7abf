CLAIR whole amplifier in a transient
* 2 mVpp differential at 10 Hz and 50 mVpp common mode at 50 Hz, both through the
* electrodes. Gain is the 10 Hz component of out over two whole periods.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* operating point with settle high, released after 1 us as on the tester (see hold.sp)
.param settle_level=vdd
.param t_settle=1u

Vcm_tone cm vcm_src dc 0 sin(0 25m 50)
Vdm_p sp cm dc 0 sin(0 0.5m 10)
Vdm_n sn cm dc 0 sin(0 -0.5m 10)

.options method=gear
.control
set num_threads=1
tran 20u 0.25 0.05 50u
linearize v(out)
let ref_sin = sin(2*pi*10*time)
let ref_cos = cos(2*pi*10*time)
let out_ac = v(out) - mean(v(out))
let in_phase = 2*mean(out_ac*ref_sin)
let quadrature = 2*mean(out_ac*ref_cos)
let amplitude = sqrt(in_phase^2 + quadrature^2)
let gain_db = 20*log10(amplitude/1m)
echo "gain_db = $&gain_db"
let out_mean = mean(v(out))
echo "out_dc_v = $&out_mean"
.endc
.end
