CLAIR output window
* out's DC level is moved by a current into fa, which the loop sends through the divider's
* upper leg, and THD of 4 mVpp at 10 Hz is read at each level. The operating point is solved
* with settle high and released after 1 us, as in thd.sp.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

.param settle_level=vdd
.param t_settle=1u
.param iinj=0

Iinj 0 xdut.fa dc {iinj}
Vdm_p sp vcm_src dc 0 sin(0 1m 10)
Vdm_n sn vcm_src dc 0 sin(0 -1m 10)

.options method=gear
.control
set num_threads=1
tran 20u 0.35 0.15 50u
linearize v(out)
let out_ac = v(out) - mean(v(out))
let w = 2*pi*10*time
let h1 = sqrt((2*mean(out_ac*sin(w)))^2 + (2*mean(out_ac*cos(w)))^2)
let h2 = sqrt((2*mean(out_ac*sin(2*w)))^2 + (2*mean(out_ac*cos(2*w)))^2)
let h3 = sqrt((2*mean(out_ac*sin(3*w)))^2 + (2*mean(out_ac*cos(3*w)))^2)
let thd_pct = 100*sqrt(h2^2 + h3^2)/h1
let out_dc_v = mean(v(out))
echo "thd_pct = $&thd_pct"
echo "out_dc_v = $&out_dc_v"
.endc
.end
