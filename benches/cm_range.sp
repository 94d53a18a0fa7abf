CLAIR common-mode range at the slow corner
* A 200 mVpp common-mode tone at 50 Hz with a 2 mVpp differential tone at 10 Hz, then a
* 0.3 V common-mode step at 0.3 s, as at electrode contact. The second run repeats it with a
* 5 ms settle pulse right after the step. Each run starts from the operating point with
* settle high and releases it after 1 us, as the system does, because with settle low that
* point is not resolved (see hold.sp).
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

.param settle_level=vdd
.param t_settle=1u

Vcm_step cm_step vcm_src dc 0 pwl(0 0 0.3 0 {0.3+100u} 0.3)
Vcm_tone cm cm_step dc 0 sin(0 0.1 50)
Vdm_p sp cm dc 0 sin(0 0.5m 10)
Vdm_n sn cm dc 0 sin(0 -0.5m 10)

* A relative tolerance of 1e-4 carries the settle pulse into the stepped inputs; at 1e-3 the
* time step collapses there.
.options method=gear reltol=1e-4
.control
set num_threads=1

* tones, before and after the step
tran 20u 0.55 0.05 50u
let dm_sin = v(out)*sin(2*pi*10*time)
let dm_cos = v(out)*cos(2*pi*10*time)
let cm_sin = v(out)*sin(2*pi*50*time)
let cm_cos = v(out)*cos(2*pi*50*time)
let tail_vsd = v(vdd) - v(xdut.xota.tail)
meas tran dm_i integ dm_sin from=0.05 to=0.25
meas tran dm_q integ dm_cos from=0.05 to=0.25
meas tran cm_i integ cm_sin from=0.05 to=0.25
meas tran cm_q integ cm_cos from=0.05 to=0.25
meas tran step_i integ dm_sin from=0.35 to=0.55
meas tran step_q integ dm_cos from=0.35 to=0.55
meas tran tail_after avg tail_vsd from=0.35 to=0.55
* integrals over 0.2 s, so amplitude = 2/0.2 of each
let dm_gain = 10*sqrt(dm_i^2 + dm_q^2)/1m
let cm_gain = 10*sqrt(cm_i^2 + cm_q^2)/0.1
let cmrr_200mvpp_db = 20*log10(dm_gain/cm_gain)
let gain_after_step_db = 20*log10(10*sqrt(step_i^2 + step_q^2)/1m)
let phase_after_step_deg = 180/pi*ph(step_i + j(step_q))
let tail_after_step_mv = tail_after*1e3
echo "cmrr_200mvpp_db = $&cmrr_200mvpp_db"
echo "gain_after_step_db = $&gain_after_step_db"
echo "tail_after_step_mv = $&tail_after_step_mv"
echo "phase_after_step_deg = $&phase_after_step_deg"

* the same with a settle pulse after the step
* The pulse is 1.08 V, the lowest supply, so it drives the switches at every corner.
alter @vsettle[pwl] = [ 0 1.08 1u 1.08 1.001u 0 0.3001 0 0.300101 1.08 0.3051 1.08 0.305101 0 ]
tran 20u 0.55 0.05 50u
let dm_sin = v(out)*sin(2*pi*10*time)
let dm_cos = v(out)*cos(2*pi*10*time)
meas tran settled_i integ dm_sin from=0.35 to=0.55
meas tran settled_q integ dm_cos from=0.35 to=0.55
let settled_step_gain_db = 20*log10(10*sqrt(settled_i^2 + settled_q^2)/1m)
let settled_step_phase_deg = 180/pi*ph(settled_i + j(settled_q))
echo "settled_step_gain_db = $&settled_step_gain_db"
echo "settled_step_phase_deg = $&settled_step_phase_deg"
.endc
.end
