CLAIR supply step from 1.32 V to 1.08 V
* ap and an keep the DC level that they had before the step, since they move only
* through the pseudo-resistors. The amplifier must still amplify after it.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* operating point with settle high, released after 1 us as on the tester (see hold.sp)
.param settle_level=vdd
.param t_settle=1u

.param vdd_before=1.32
.param vdd_after=1.08
.param t_supply=20m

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
let step_gain_db = 20*log10(sqrt(in_phase^2 + quadrature^2)/1m)
echo "step_gain_db = $&step_gain_db"
.endc
.end
