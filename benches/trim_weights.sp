CLAIR trim array: bit weights, step and monotonicity from inp to ap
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
let input_cap = 20e-12

* Code 0, the eight one-bit codes and 255
let codes = vector(10)
let codes[0] = 0
let bit = 0
while bit < 8
  let codes[bit + 1] = 2^bit
  let bit = bit + 1
end
let codes[9] = 255
let cap = vector(10)
let replica = 0

let index = 0
while index < 10
  let code = codes[index]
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
  let index = index + 1
end

* Weights against the mean step
let step = (cap[9] - cap[0])/255
let weight = vector(8)
let error = vector(8)
let bit = 0
while bit < 8
  let weight[bit] = (cap[bit + 1] - cap[0])/step
  let error[bit] = abs(weight[bit] - 2^bit)
  let bit = bit + 1
end
let trim_bit_error_steps = vecmax(error)

* A step from code c to c + 1 clears the trailing ones below bit t and sets bit t,
* so the 255 code-to-code steps take only these eight values
let below = 0
let trim_min_step_steps = weight[0]
let bit = 0
while bit < 8
  let rise = weight[bit] - below
  if rise < trim_min_step_steps
    let trim_min_step_steps = rise
  end
  let below = below + weight[bit]
  let bit = bit + 1
end

let step_ff = step*1e15
let step_pct = step/input_cap*100
let span_up_pct = (cap[9] - cap[8])/input_cap*100
let span_down_pct = (cap[8] - cap[0])/input_cap*100
let code0_ff = cap[0]*1e15
let code255_ff = cap[9]*1e15
let replica_error_steps = abs(replica - cap[8])/step
let w0_steps = weight[0]
let w1_steps = weight[1]
let w2_steps = weight[2]
let w3_steps = weight[3]
let w4_steps = weight[4]
let w5_steps = weight[5]
let w6_steps = weight[6]
let w7_steps = weight[7]
print trim_bit_error_steps
print trim_min_step_steps
print step_ff
print step_pct
print span_up_pct
print span_down_pct
print code0_ff
print code255_ff
print replica_error_steps
print w0_steps
print w1_steps
print w2_steps
print w3_steps
print w4_steps
print w5_steps
print w6_steps
print w7_steps
.endc
.end
