* Wilrot start-up bench
.param vdd=1.8 vddh=5.0 tramp=1u
vdd vddin 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rvdd vddin vdd 1
vref vrefin 0 0.5
rref vrefin inp 1k
cref inp 0 100n
xbias vdd 0 vdd ibs wilrot_bias
vib ibs ib 0
xota vdd 0 inp out out ib 0 0 0 0 t4 wilrot_ota
* code 16 (T4 follows VDD through 1 kohm)
rt4 vdd t4 1k
cl out 0 2p
ccmp out 0 20f
.save v(out) i(vib) v(vdd)
.control
set num_threads=1
tran 20n 60u 0 50n
let n = length(time)
let ibf = i(vib)[n-1]
let outf = v(out)[n-1]
let bi = abs(i(vib) - ibf) gt 0.02*abs(ibf)
let bo = abs(v(out) - outf) gt 0.02*abs(outf)
let bad = (bi + bo) gt 0.5
* the last time at which a quantity is outside its band (a product with time, then the maximum)
let t_ib = vecmax(bi*time)
let t_out = vecmax(bo*time)
let t_all = vecmax(bad*time)
let settle = (t_all - 1u)*1e6
let s_ib = (t_ib - 1u)*1e6
let s_out = (t_out - 1u)*1e6
let ibf_ua = ibf*1e6
echo "settle_us = $&settle"
echo "settle_ib_us = $&s_ib"
echo "settle_out_us = $&s_out"
echo "ib_final_ua = $&ibf_ua"
echo "out_final_v = $&outf"
alterparam tramp = 1m
reset
tran 100n 1.06m 0 200n
let n2 = length(time)
let ibf2 = i(vib)[n2-1]
let outf2 = v(out)[n2-1]
let bi2 = abs(i(vib) - ibf2) gt 0.02*abs(ibf2)
let bo2 = abs(v(out) - outf2) gt 0.02*abs(outf2)
let bad2 = (bi2 + bo2) gt 0.5
let t_all2 = vecmax(bad2*time)
let settle2 = (t_all2 - 1u)*1e6
echo "settle_slow_us = $&settle2"
.endc
.end
