CLAIR code step with the inputs at vcm
* Production trim changes the code with both inputs at vcm, so a step should move no
* charge. 127 to 128 switches every bit at once, the worst case for injection.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* operating point with settle high, released after 1 us as on the tester (see hold.sp)
.param settle_level=vdd
.param t_settle=1u

.param code=127
.param code_after=128
.param t_code=5m

Vdm_p sp vcm_src dc 0
Vdm_n sn vcm_src dc 0

.options method=gear
.control
set num_threads=1
tran 1u 25m 0 20u
meas tran out_before avg v(out) from=4m to=5m
let jump = abs(v(out) - out_before)
meas tran jump_max max jump from=5m to=25m
meas tran out_after avg v(out) from=24m to=25m
let code_step_jump_mv = jump_max*1e3
let code_step_shift_mv = abs(out_after - out_before)*1e3
echo "code_step_jump_mv = $&code_step_jump_mv"
echo "code_step_shift_mv = $&code_step_shift_mv"
.endc
.end
