* Wilrot model: trim step
* The OTA in unity gain with its next stage; .op at codes 0, 15, 16 and 31.

.param vdd=1.8 vddh=5.0
vdd   vdd_s 0 {vdd}
rdd   vdd_s vdd 1
vref  vref_s 0 0.5
rref  vref_s inp 1k
cref  inp 0 100n
xbias vdd 0 0 ib wilrot_bias
xota  vdd 0 inp out out ib t0 t1 t2 t3 t4 wilrot_ota
xcl   out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

.control
set num_threads=1
op
let hi = v(vdd_s)
set hi = "$&hi"
let v0 = (v(out) - v(inp))*1000
echo "vos_code0_mv = $&v0"
alter vt0 dc = $hi
alter vt1 dc = $hi
alter vt2 dc = $hi
alter vt3 dc = $hi
op
let v15 = (v(out) - v(inp))*1000
echo "vos_code15_mv = $&v15"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $hi
op
let v16 = (v(out) - v(inp))*1000
echo "vos_code16_mv = $&v16"
alter vt0 dc = $hi
alter vt1 dc = $hi
alter vt2 dc = $hi
alter vt3 dc = $hi
op
let v31 = (v(out) - v(inp))*1000
echo "vos_code31_mv = $&v31"
.endc
.end
