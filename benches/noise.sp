* Wilrot noise bench

.param vdd=1.8 vddh=5.0
.param ron_tg=600 ron_so=400

vdd  vdd_s 0 {vdd}
rdd  vdd_s vdd 1
vref vref_s 0 0.5
rref vref_s vref 1k
cref vref 0 100n
vcm  cm_s 0 2.5 ac 1
vrst_on  rst_on 0 {vdd}
vrst_off rst_off 0 0
vt1 thi 0 {vdd}
vt0 tlo 0 0

* ---- phi1: reset, the OTA in unity gain through RST, 7 units on VINP, unit j on OUT -------------
xb1   vdd 0 0 ibp1 wilrot_bias
xota1 vdd 0 vref vg1 out1 ibp1 tlo tlo tlo tlo thi wilrot_ota
xrst1 vdd 0 out1 vg1 vref rst_on rst_off wilrot_reset
rin1  cm_s in1 1k
xc10 vg1 b10 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc11 vg1 b11 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc12 vg1 b12 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc13 vg1 b13 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc14 vg1 b14 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc15 vg1 b15 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc16 vg1 b16 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc17 vg1 b17 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rs10 b10 in1 {ron_tg}
rs11 b11 in1 {ron_tg}
rs12 b12 in1 {ron_tg}
rs13 b13 in1 {ron_tg}
rs14 b14 in1 {ron_tg}
rs15 b15 in1 {ron_tg}
rs16 b16 in1 {ron_tg}
rs17 b17 out1 {ron_so}
xcl1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ---- phi2: amplify, unit j from OUT to VG, 7 units on VINN, RST and TRM off --------------------
* The 1 Tohm resistor, noiseless, only fixes the DC point of VG (no DC path in phi2).
xb2   vdd 0 0 ibp2 wilrot_bias
xota2 vdd 0 vref vg2 out2 ibp2 tlo tlo tlo tlo thi wilrot_ota
xrst2 vdd 0 out2 vg2 vref rst_off rst_off wilrot_reset
rdc2  out2 vg2 1e12 noisy=0
rin2  cm_s in2 1k
xc20 vg2 b20 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc21 vg2 b21 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc22 vg2 b22 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc23 vg2 b23 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc24 vg2 b24 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc25 vg2 b25 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc26 vg2 b26 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc27 vg2 b27 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rs20 b20 in2 {ron_tg}
rs21 b21 in2 {ron_tg}
rs22 b22 in2 {ron_tg}
rs23 b23 in2 {ron_tg}
rs24 b24 in2 {ron_tg}
rs25 b25 in2 {ron_tg}
rs26 b26 in2 {ron_tg}
rs27 b27 out2 {ron_so}
xcl2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.options sparse
.control
noise v(in1, vg1) vcm dec 20 10 1g
noise v(out2) vcm dec 20 10 1g
setplot const
let vn1 = noise2.onoise_total * 1e6
let vn2 = noise4.onoise_total / 7 * 1e6
let vn = sqrt(vn1^2 + vn2^2) / sqrt(4000)
echo "vn_phi1_uv = $&vn1"
echo "vn_phi2_uv = $&vn2"
echo "vn_40ms_uv = $&vn"
.endc
.end
