* Wilrot trim bench
.param vdd=1.8 vddh=5.0
vdd vddin 0 {vdd}
rvdd vddin vdd 1
vref vrefin 0 0.5
rref vrefin inp 1k
cref inp 0 100n
xbias vdd 0 vdd ib wilrot_bias
xota vdd 0 inp out out ib t0 t1 t2 t3 t4 wilrot_ota
* next stage
cl out 0 2p
* trim code: CODE swept 0..31; bits decoded at logic levels
vcode code 0 0
b0 t0s 0 v = {vdd}*(floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
b1 t1s 0 v = {vdd}*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
b2 t2s 0 v = {vdd}*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
b3 t3s 0 v = {vdd}*(floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))
b4 t4s 0 v = {vdd}*(floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
.save v(out) v(inp)
.control
set num_threads=1
dc vcode 0 31 1
let vos = (v(out) - v(inp))*1000
let zero = (vos[15] + vos[16])/2
let v0 = vos[0]
let v31 = vos[31]
* span from 0 V, not from the mid code's offset
let span_hi = -v31
echo "span_mv = $&v0"
echo "span_mv = $&span_hi"
let k = 0
while k < 31
  let st = vos[k] - vos[k+1]
  echo "step_mv = $&st"
  let k = k + 1
end
echo "vos0_mv = $&v0"
echo "vos31_mv = $&v31"
echo "zero_mv = $&zero"
.endc
.end
