CLAIR power
* Mean supply current over 20 ms at idle; the reference current is drawn from vdd.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* operating point with settle high, released after 1 us as on the tester (see hold.sp)
.param settle_level=vdd
.param t_settle=1u

Vdm_p sp vcm_src dc 0
Vdm_n sn vcm_src dc 0

.control
set num_threads=1
tran 10u 30m 10m 100u
let supply_power = -i(vdd)*v(vdd)
meas tran power_w avg supply_power from=10m to=30m
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
.endc
.end
