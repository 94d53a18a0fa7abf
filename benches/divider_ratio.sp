* CLAIR divider ratio and tap, on the divider alone
.include ../ip/clair_divider.sp

* vx at the input DC level, fb 0.1 V above it, inside its swing about vx
vvx vx 0 {vcm}
vfb fb 0 {vcm + 0.1}
xdivider fb fa ft vx 0 clair_divider

.control
set num_threads=1
op
let ratio = (v(fa) - v(vx))/(v(fb) - v(vx))
let tap = (v(ft) - v(vx))/(v(fa) - v(vx))
let r_total_ohm = (v(fb) - v(vx))/(-i(vfb))

* errors against the unit counts, 5 of 40 and 2 of 5
let ratio_error_pct = abs(ratio/(5/40) - 1)*100
let tap_error_pct = abs(tap/(2/5) - 1)*100
let divider_error_pct = ratio_error_pct
if tap_error_pct > ratio_error_pct
  let divider_error_pct = tap_error_pct
end
echo "ratio = $&ratio"
echo "tap = $&tap"
echo "r_total_ohm = $&r_total_ohm"
echo "ratio_error_pct = $&ratio_error_pct"
echo "tap_error_pct = $&tap_error_pct"
echo "divider_error_pct = $&divider_error_pct"
.endc
.end
