CLAIR trim array: capacitance from inp to ap against code, and the replica on an
.include ../ip/clair_trim.sp

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vref vcm 0 {vcm}

* Inputs at vcm with the AC drive
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 dc {vcm} ac 1

* Top plates held at AC ground, their currents sensed
Vsap ap vcm dc 0 ac 0
Vsan an vcm dc 0 ac 0

* Code pins through 1 kohm
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 0
Rc0 c0 code0 1k
Rc1 c1 code1 1k
Rc2 c2 code2 1k
Rc3 c3 code3 1k
Rc4 c4 code4 1k
Rc5 c5 code5 1k
Rc6 c6 code6 1k
Rc7 c7 code7 1k

Xtrim vdd vss inp inn vcm ap an code0 code1 code2 code3 code4 code5 code6 code7 clair_trim

.control
set num_threads=1
let vd = @vsup[dc]
let omega = 2*pi*50
let codes = vector(7)
let cap = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 80
let codes[3] = 127
let codes[4] = 128
let codes[5] = 176
let codes[6] = 255
let replica = 0
let total_full = 0
let tangent = 0
let total_empty = 0

* Coupling from inp to ap at each code
let index = 0
while index < 7
  let code = codes[index]

  * Code bits
  alter vc0 dc = vd*(floor(code/1) - 2*floor(code/2))
  alter vc1 dc = vd*(floor(code/2) - 2*floor(code/4))
  alter vc2 dc = vd*(floor(code/4) - 2*floor(code/8))
  alter vc3 dc = vd*(floor(code/8) - 2*floor(code/16))
  alter vc4 dc = vd*(floor(code/16) - 2*floor(code/32))
  alter vc5 dc = vd*(floor(code/32) - 2*floor(code/64))
  alter vc6 dc = vd*(floor(code/64) - 2*floor(code/128))
  alter vc7 dc = vd*(floor(code/128) - 2*floor(code/256))
  ac lin 1 50 50
  let cap[index] = imag(i(vsap))/omega
  let replica = imag(i(vsan))/omega
  let tangent = real(i(vsap))/imag(i(vsap))
  let index = index + 1
end

* Total capacitance on ap at codes 255 and 0
alter vinp acmag = 0
alter vinn acmag = 0
alter vsap acmag = 1
ac lin 1 50 50
let total_full = abs(imag(i(vsap)))/omega
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = 0
ac lin 1 50 50
let total_empty = abs(imag(i(vsap)))/omega

* Figures
let step = (cap[6] - cap[0])/255
let cu_ff = step*1e15
let first_step_ff = (cap[1] - cap[0])*1e15
let span_up_pct = (cap[6] - cap[4])/20e-12*100
let span_down_pct = (cap[4] - cap[0])/20e-12*100
let span_pct = span_up_pct
if span_down_pct < span_up_pct
  let span_pct = span_down_pct
end
let step_pct = step/20e-12*100
let inl = abs(cap - cap[0] - step*codes)/step
let inl_lsb = vecmax(inl)
let dnl_mid_lsb = abs((cap[4] - cap[3])/step - 1)
let replica_error_steps = abs(replica - cap[4])/step
let switch_phase_urad = abs(tangent)*1e6
let ap_total_ff = total_full*1e15
let ap_total_change_ff = abs(total_full - total_empty)*1e15
let code0_ff = cap[0]*1e15
let code1_ff = cap[1]*1e15
let code80_ff = cap[2]*1e15
let code127_ff = cap[3]*1e15
let code128_ff = cap[4]*1e15
let code176_ff = cap[5]*1e15
let code255_ff = cap[6]*1e15
let replica_ff = replica*1e15
print code0_ff
print code1_ff
print code80_ff
print code127_ff
print code128_ff
print code176_ff
print code255_ff
print replica_ff
print cu_ff
print first_step_ff
print span_pct
print span_up_pct
print span_down_pct
print step_pct
print inl_lsb
print dnl_mid_lsb
print replica_error_steps
print switch_phase_urad
print ap_total_ff
print ap_total_change_ff
.endc
.end
