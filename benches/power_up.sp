CLAIR power-up from discharged capacitors
* The supply rises in 10 us with every node starting at 0 V. C1, Cf and the trim units
* then lift ap and an towards vcm, and without help they return to vx only through the
* pseudo-resistors. The first run holds settle high for the first 5 ms, as the system does
* at power-up, and the second leaves it low. The gains of a 10 Hz and a 2 kHz tone are read
* 150 ms to 350 ms after power-up, with the tail's voltage.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* uic starts a node at its nodeset where it has one, so the fixture's loop nodes are set
* back to 0 V here.
.ic v(out)=0 v(xdut.fb)=0 v(xdut.fa)=0 v(xdut.vx)=0

.param vdd_before=0
.param t_supply=1u
.param settle_level=vdd
.param t_settle=5m

Vcm_tone cm vcm_src dc 0 sin(0 25m 50)
Vdm_p sp fast_p dc 0 sin(0 0.5m 10)
Vdm_n sn fast_n dc 0 sin(0 -0.5m 10)
Vfast_p fast_p cm dc 0 sin(0 0.05m 2k)
Vfast_n fast_n cm dc 0 sin(0 -0.05m 2k)

.options method=gear
.control
set num_threads=1
set prefix = settled
let pass = 0
while pass < 2
  tran 10u 0.35 0.15 10u uic
  linearize v(out) v(xdut.ap) v(xdut.vx) v(vdd) v(xdut.xota.tail)
  let out_ac = v(out) - mean(v(out))
  let slow_in_phase = 2*mean(out_ac*sin(2*pi*10*time))
  let slow_quadrature = 2*mean(out_ac*cos(2*pi*10*time))
  let fast_in_phase = 2*mean(out_ac*sin(2*pi*2k*time))
  let fast_quadrature = 2*mean(out_ac*cos(2*pi*2k*time))
  let gain_db = 20*log10(sqrt(slow_in_phase^2 + slow_quadrature^2)/1m)
  let gain_2k_db = 20*log10(sqrt(fast_in_phase^2 + fast_quadrature^2)/0.1m)
  let tail_vsd_mv = mean(v(vdd) - v(xdut.xota.tail))*1e3
  let ap_above_vx_mv = (mean(v(xdut.ap)) - mean(v(xdut.vx)))*1e3
  echo "{$prefix}_gain_db = $&gain_db"
  echo "{$prefix}_gain_2k_db = $&gain_2k_db"
  echo "{$prefix}_tail_vsd_mv = $&tail_vsd_mv"
  echo "{$prefix}_ap_above_vx_mv = $&ap_above_vx_mv"

  * again with settle left low
  alter @vsettle[pwl] = [ 0 0 1 0 ]
  set prefix = no_settle
  let pass = pass + 1
end
.endc
.end
