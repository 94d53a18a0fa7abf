CLAIR power-up from discharged capacitors
* The supply rises in 10 us with every node starting at 0 V. C1, Cf and the trim units
* then lift ap and an towards vcm, and they return to vx only through the pseudo-resistors.
* The gains of a 10 Hz and a 2 kHz tone are read 150 ms to 350 ms after power-up, with the
* tail's voltage, to show whether the OTA keeps its gain and its bandwidth there.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

.param vdd_before=0
.param t_supply=1u

Vcm_tone cm vcm_src dc 0 sin(0 25m 50)
Vdm_p sp fast_p dc 0 sin(0 0.5m 10)
Vdm_n sn fast_n dc 0 sin(0 -0.5m 10)
Vfast_p fast_p cm dc 0 sin(0 0.05m 2k)
Vfast_n fast_n cm dc 0 sin(0 -0.05m 2k)

.options method=gear
.control
set num_threads=1
tran 10u 0.35 0.15 10u uic
linearize v(out) v(xdut.ap) v(xdut.vx) v(vdd) v(xdut.xota.tail)
let ref_sin = sin(2*pi*10*time)
let ref_cos = cos(2*pi*10*time)
let out_ac = v(out) - mean(v(out))
let in_phase = 2*mean(out_ac*ref_sin)
let quadrature = 2*mean(out_ac*ref_cos)
let power_up_gain_db = 20*log10(sqrt(in_phase^2 + quadrature^2)/1m)
let fast_in_phase = 2*mean(out_ac*sin(2*pi*2k*time))
let fast_quadrature = 2*mean(out_ac*cos(2*pi*2k*time))
let power_up_gain_2k_db = 20*log10(sqrt(fast_in_phase^2 + fast_quadrature^2)/0.1m)
let tail_vsd_mv = mean(v(vdd) - v(xdut.xota.tail))*1e3
let ap_above_vx_mv = (mean(v(xdut.ap)) - mean(v(xdut.vx)))*1e3
echo "power_up_gain_db = $&power_up_gain_db"
echo "ap_above_vx_mv = $&ap_above_vx_mv"
echo "power_up_gain_2k_db = $&power_up_gain_2k_db"
echo "tail_vsd_mv = $&tail_vsd_mv"
.endc
.end
