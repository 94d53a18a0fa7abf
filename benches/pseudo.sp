* CLAIR pseudo-resistor element with its feedback capacitor
.include ../ip/clair_pseudo.sp

vsupply vdd 0 {vdd}
vout out 0 {vcm}
vprobe an 0 dc {vcm} ac 1

* The replicas are biased as clair_bias does it, 57 pA into each, with ft and vx on the
* driven end like fa.
iprp vdd vprp 57p
iprn vdd vprn 57p

* The element and Cfn are sensed apart. Through the 55 mohm inside cap_cmim the
* probe current has a floor near 1e-15 S.
vsense_r an an_r 0
vsense_c an an_c 0
xcfn an_c out cap_cmim w=11.5u l=11.5u
xpseudo out out an_r out out vprp vprn 0 0 clair_pseudo

.control
set num_threads=1
op
let vgs_rn_v = v(vprn) - v(out)
echo "vgs_rn_v = $&vgs_rn_v"
* The sweep runs on to 100 kHz, so that an element that conducts still gives a corner.
ac dec 20 1e-6 100k
let top = length(frequency) - 1
let g_stack = real(i(vsense_r))
let cf_f = imag(i(vsense_c)[top])/(2*pi*real(frequency[top]))
let c_total = imag(i(vsense_r))/(2*pi*frequency) + cf_f
let y_ratio = 2*pi*frequency*c_total/g_stack
meas ac f_cross when y_ratio=1
meas ac g_low find g_stack at=1e-6
let r_stack_ohm = 1/g_low
let f_hp_rc_hz = g_low/(2*pi*cf_f)
echo "f_hp_hz = $&f_cross"
echo "f_hp_rc_hz = $&f_hp_rc_hz"
echo "r_stack_ohm = $&r_stack_ohm"
echo "cf_f = $&cf_f"
.endc
.end
