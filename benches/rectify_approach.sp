CLAIR approach to the rectification end level
* 4 mVpp differential at 1 Hz through the electrodes for 100 s from the settle release.
* With settle low, ap and an hang from the pseudo-resistors, which conduct exponentially
* one way, so the swing across each element (vx against ap for Rp, fa against an for Rn)
* moves its floating end by a cycle-averaged current, and out's mean moves with it
* towards the end level that state_bench.py finds quasi-statically (out_end_formula_v).
* ap and an are not printed: on these nodes, whose only DC path is 4e-13 S, the integrator's
* charge error moves both together by 10 to 30 uV/s, and the sign of that move changes with
* the time step. With the input network on its schematic out, which sees their difference,
* agreed within 0.15 mV from 0.25 ms to 2 ms steps, and its mean fell to within 1.5 mV of
* the end level. With the drawn input network it no longer does: at ff out's mean at 95 s to
* 100 s read 0.5029 V, 0.4977 V and 0.5022 V at 0.5, 1 and 2 ms steps (CI run at c142a7e
* for 2 ms, signoff sim of copies of this deck for the others), so this run shows the
* approach only to within about 5 mV.
* out's mean is taken over whole periods early (2-7 s), midway (45-50 s) and late
* (95-100 s); the late minus the midway mean says whether it is still moving.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* operating point with settle high, released after 1 us as on the tester (see hold.sp)
.param settle_level=vdd
.param t_settle=1u

Vdm_p sp vcm_src dc 0 sin(0 1m 1)
Vdm_n sn vcm_src dc 0 sin(0 -1m 1)

.options method=gear
.control
set num_threads=1
* A 2 ms maximum step is 500 points a period at 1 Hz. The kit notes give about 6 minutes
* on one thread for 100 s.
tran 2m 100 0 2m
meas tran out_mean_early avg v(out) from=2 to=7
meas tran out_mean_mid avg v(out) from=45 to=50
meas tran out_mean_late avg v(out) from=95 to=100
let out_mean_2_7s_v = out_mean_early
let out_mean_45_50s_v = out_mean_mid
let out_mean_95_100s_v = out_mean_late
let out_move_late_mv = (out_mean_late - out_mean_mid)*1e3
echo "out_mean_2_7s_v = $&out_mean_2_7s_v"
echo "out_mean_45_50s_v = $&out_mean_45_50s_v"
echo "out_mean_95_100s_v = $&out_mean_95_100s_v"
echo "out_move_late_mv = $&out_move_late_mv"
.endc
.end
