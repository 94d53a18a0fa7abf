* CLAIR device checks: input-pair gate current, pseudo-resistor elements, junction leakage
.include ../ip/clair_pseudo.sp

* The default gmin of 1e-12 S would add picoamperes to the leakage readings; PSP devices
* ignore it. Every node here is held by a source except the thick-oxide source node,
* whose card has no gate current, and the replicas' gate nodes.
.option gmin=1e-18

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
xel_hv a_hv g_el ref 0 sg13_hv_nmos w=0.3u l=200u ng=1

* its gate from a replica at the current that clair_bias sources at tt
irep_el vdd g_el 57p
xrep_el g_el g_el ref 0 sg13_hv_nmos w=19.2u l=2u ng=64

* Rp as built, both ends at vcm, its replica fed the same current
vap ap 0 dc {vcm} ac 1
irep_p vdd prp 57p
irep_n vdd prn 57p
xpseudo ap ref ref ref ref prp prn 0 0 clair_pseudo

* leakage of the pseudo cell on an, with an at its driven end
van an 0 dc {vcm}
xpseudo_leak ref ref an ref ref prp prn 0 0 clair_pseudo

.control
set num_threads=1
op
let ig_lv_pa = abs(i(vg_lv))*1e12
let ig_hv_pa = abs(i(vg_hv))*1e12
let an_leak_fa = abs(i(van))*1e15
echo "ig_lv_pa = $&ig_lv_pa"
echo "ig_hv_pa = $&ig_hv_pa"
echo "an_leak_fa = $&an_leak_fa"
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
