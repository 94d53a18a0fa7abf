* clair_pseudo alone: high-pass corner of the an element with Cfn
.include ../ip/clair_pseudo.sp

* Element currents are under 1e-16 A at tt and ss, where the operating point
* only converges with a 50 mV voltage tolerance.
.option vntol=50m

vout out 0 {vcm}
vprobe an 0 dc {vcm} ac 1

* The element and Cfn are sensed apart, because the 55 mohm inside cap_cmim
* puts a floor near 1e-15 S under the probe current.
vsense_r an an_r 0
vsense_c an an_c 0
xcfn an_c out cap_cmim w=11.5u l=11.5u
xpseudo out out an_r out 0 0 clair_pseudo

.control
set num_threads=1
* The sweep runs on to 100 kHz, so that an element that conducts still gives a corner
ac dec 20 1e-6 100k
let top = length(frequency) - 1
let g_element = real(i(vsense_r))
let c_total = imag(i(vsense_r))/(2*pi*frequency) + imag(i(vsense_c)[top])/(2*pi*real(frequency[top]))
let y_ratio = 2*pi*frequency*c_total/g_element
meas ac f_cross when y_ratio=1
meas ac g_low find g_element at=1e-6
let r_element_ohm = 1/g_low
echo "f_hp_hz = $&f_cross"
echo "r_element_ohm = $&r_element_ohm"
.endc
.end
