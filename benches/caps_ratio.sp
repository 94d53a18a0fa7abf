* CLAIR capacitor ratios, C1p/Cfp against C1n/Cfn at 50 Hz
.include ../ip/clair_caps.sp

* Every net sits at vcm. ap and an are held through zero-volt sensors, and one net at a
* time is driven with ac 1.
vinp inp 0 dc {vcm} ac 0
vinn inn 0 dc {vcm} ac 0
vvcm vcm 0 dc {vcm} ac 0
vout out 0 dc {vcm} ac 0
vhold_ap hold_ap 0 dc {vcm} ac 0
vhold_an hold_an 0 dc {vcm} ac 0
vsense_ap hold_ap ap 0
vsense_an hold_an an 0
xcaps inp inn ap an out vcm clair_caps

.control
set num_threads=1
let omega = 2*pi*50

* one ac run for each driven net: inp, inn, vcm, out, then ap and an themselves
alter @vinp[acmag] = 1
ac lin 1 50 50
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 50 50
alter @vinn[acmag] = 0
alter @vvcm[acmag] = 1
ac lin 1 50 50
alter @vvcm[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 50 50
alter @vout[acmag] = 0
alter @vhold_ap[acmag] = 1
ac lin 1 50 50
alter @vhold_ap[acmag] = 0
alter @vhold_an[acmag] = 1
ac lin 1 50 50

* capacitance from each driven net into ap and into an, in fF
let inp_ap = -imag(ac1.i(vsense_ap))/omega*1e15
let inp_an = -imag(ac1.i(vsense_an))/omega*1e15
let inn_ap = -imag(ac2.i(vsense_ap))/omega*1e15
let inn_an = -imag(ac2.i(vsense_an))/omega*1e15
let vcm_ap = -imag(ac3.i(vsense_ap))/omega*1e15
let vcm_an = -imag(ac3.i(vsense_an))/omega*1e15
let out_ap = -imag(ac4.i(vsense_ap))/omega*1e15
let out_an = -imag(ac4.i(vsense_an))/omega*1e15
let ap_total = imag(ac5.i(vsense_ap))/omega*1e15
let ap_an = -imag(ac5.i(vsense_an))/omega*1e15
let an_total = imag(ac6.i(vsense_an))/omega*1e15

* In common mode inp and inn move together and ap follows an, while vcm, out and the
* substrate stay still. So each input capacitor is what both inputs couple into its node, and
* each feedback capacitor is everything else on that node but the coupling to the other one.
* The dummies and shields on vcm then load ap and an alike, as they load the amplifier.
let c1p = inp_ap + inn_ap
let c1n = inn_an + inp_an
let cfp = ap_total - c1p - ap_an
let cfn = an_total - c1n - ap_an
let ratio_p = c1p/cfp
let ratio_n = c1n/cfn
let caps_ratio_error_pct = 100*abs(ratio_p/ratio_n - 1)
echo "c1p_ff = $&c1p"
echo "cfp_ff = $&cfp"
echo "c1n_ff = $&c1n"
echo "cfn_ff = $&cfn"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "caps_ratio_error_pct = $&caps_ratio_error_pct"

* Plate to plate alone, the coupling of ap to the vcm dummies and shields counts as Cfp while
* the same coupling of an counts nowhere, so this reads about 10 % on a balanced drawing.
let plate_error_pct = 100*abs((inp_ap/vcm_ap)/(inn_an/out_an) - 1)
echo "c1p_plate_ff = $&inp_ap"
echo "cfp_plate_ff = $&vcm_ap"
echo "c1n_plate_ff = $&inn_an"
echo "cfn_plate_ff = $&out_an"
echo "ap_an_ff = $&ap_an"
echo "plate_ratio_error_pct = $&plate_error_pct"
.endc
.end
