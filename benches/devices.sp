* CLAIR device checks: input-pair gate current, pseudo-resistor elements, well leakage
.include ../ip/clair_pseudo.sp

* The well diode below is a native junction, and the default gmin of 1e-12 S
* would add 2 pA to its reading. PSP devices ignore gmin. The element currents are
* under 1e-16 A at tt and ss, where the operating point only converges with a 50 mV
* voltage tolerance. Every node here is held by a source except the thick-oxide
* source node, whose card has no gate current.
.option gmin=1e-18 vntol=50m

vsupply vdd 0 {vdd}
vref ref 0 {vcm}

* thin-oxide input device, Vsg 0.45 V, Vsd 0.3 V
vg_lv g_lv 0 {vcm}
vs_lv s_lv 0 {vcm+0.45}
vd_lv d_lv 0 {vcm+0.15}
xin_lv d_lv g_lv s_lv s_lv sg13_lv_pmos w=70u l=1u ng=1

* thick-oxide input device at the pair's size and current
vg_hv g_hv 0 {vcm}
vd_hv d_hv 0 0.3
itail vdd s_hv 0.8u
xin_hv d_hv g_hv s_hv s_hv sg13_hv_pmos w=320u l=2u ng=16

* one element of each kind, driven at the drain
va_lv a_lv 0 dc {vcm+0.01} ac 1
xel_lv a_lv ref ref ref sg13_lv_pmos w=10u l=0.15u ng=1
va_hv a_hv 0 dc {vcm+0.01} ac 1
xel_hv a_hv ref ref ref sg13_hv_pmos w=0.3u l=200u ng=1

* Rp stack with both ends at vcm
vap ap 0 dc {vcm} ac 1
xpseudo ap ref ref ref 0 0 clair_pseudo

* n-well to substrate diode of the thick-oxide element, 1.54u x 202.42u (0.3u x 200u
* channel, 0.34u source and drain, 0.5u abutted tie, 0.62u well enclosure in thick
* oxide). Its well sits on vx or out, which supply this current.
vwell well 0 {vcm}
xwell well 0 ddnwpsub w=1.54u l=202.42u

.control
set num_threads=1
op
let ig_lv_pa = abs(i(vg_lv))*1e12
let ig_hv_pa = abs(i(vg_hv))*1e12
let well_leak_fa = abs(i(vwell))*1e15
echo "ig_lv_pa = $&ig_lv_pa"
echo "ig_hv_pa = $&ig_hv_pa"
echo "well_leak_fa = $&well_leak_fa"
let v_low = v(ref) - 0.01
set v_low = "$&v_low"

ac lin 1 1m 1m
let r_lv_fwd = -1/real(i(va_lv))
let r_hv_fwd = -1/real(i(va_hv))
let r_stack_ohm = -1/real(i(vap))
echo "r_stack_ohm = $&r_stack_ohm"
echo "r_elem_lv_fwd_ohm = $&r_lv_fwd"
echo "r_elem_hv_fwd_ohm = $&r_hv_fwd"
set r_lv_fwd = "$&r_lv_fwd"
set r_hv_fwd = "$&r_hv_fwd"

alter va_lv dc = $v_low
alter va_hv dc = $v_low
ac lin 1 1m 1m
let r_lv_rev = -1/real(i(va_lv))
let r_hv_rev = -1/real(i(va_hv))
echo "r_elem_lv_rev_ohm = $&r_lv_rev"
echo "r_elem_hv_rev_ohm = $&r_hv_rev"

* lower of the two directions
let r_elem_lv_ohm = ($r_lv_fwd + r_lv_rev)/2 - abs($r_lv_fwd - r_lv_rev)/2
let r_elem_hv_ohm = ($r_hv_fwd + r_hv_rev)/2 - abs($r_hv_fwd - r_hv_rev)/2
echo "r_elem_lv_ohm = $&r_elem_lv_ohm"
echo "r_elem_hv_ohm = $&r_elem_hv_ohm"
.endc
.end
