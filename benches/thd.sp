CLAIR linear range
* 4 mVpp differential through the electrodes, first at 10 Hz, then at 1 Hz. THD is
* taken from the second and third harmonics over whole periods after the tone starts.
* The tones are changed by alter, because a reset would undo the alters of mim_esr.sp.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* operating point with settle high, released after 1 us as on the tester (see hold.sp)
.param settle_level=vdd
.param t_settle=1u

Vdm_p sp vcm_src dc 0 sin(0 1m 10)
Vdm_n sn vcm_src dc 0 sin(0 -1m 10)

.options method=gear
.control
set num_threads=1
foreach tone 10 1
  if $tone = 10
    tran 20u 0.5 0.1 50u
  else
    alter @vdm_p[sin] = [ 0 1m 1 ]
    alter @vdm_n[sin] = [ 0 -1m 1 ]
    tran 200u 4 2 500u
  end
  linearize v(out)
  let out_ac = v(out) - mean(v(out))
  let w = 2*pi*$tone*time
  let h1 = sqrt((2*mean(out_ac*sin(w)))^2 + (2*mean(out_ac*cos(w)))^2)
  let h2 = sqrt((2*mean(out_ac*sin(2*w)))^2 + (2*mean(out_ac*cos(2*w)))^2)
  let h3 = sqrt((2*mean(out_ac*sin(3*w)))^2 + (2*mean(out_ac*cos(3*w)))^2)
  let thd_pct = 100*sqrt(h2^2 + h3^2)/h1
  let gain_db = 20*log10(h1/2m)
  let low_v = minimum(v(out))
  let high_v = maximum(v(out))
  echo "thd_{$tone}hz_pct = $&thd_pct"
  echo "gain_{$tone}hz_db = $&gain_db"
  echo "out_low_{$tone}hz_v = $&low_v"
  echo "out_high_{$tone}hz_v = $&high_v"
end
.endc
.end
