* Wilrot model: OTA gain, GBW and VG capacitance in the amplify state
* Unit 0 closes the feedback, units 1..7 sit on VINN; RST and TRM open; OUT carries the next stage,
* the comparator and the top level's wire loads.

.param vdd=1.8 vddh=5.0
vdd   vdd_s 0 {vdd}
rdd   vdd_s vdd 1
vddh  vddh_s 0 {vddh}
rddh  vddh_s vddh 1
vref  vref_s 0 0.5
vinp  vinp_s 0 2.5
vinn  vinn_s 0 2.5
vhi   hi 0 {vdd}
vlo   lo 0 0

* ---- a: OTA gain, loop broken at its inverting input ----
xba   vdd 0 0 iba wilrot_bias
xoa   vdd 0 refa inna outa iba lo lo lo lo hi wilrot_ota
rrefa vref_s refa 1k
crefa refa 0 100n
xra   vdd 0 outa ga refa lo lo wilrot_reset
xca   vdd 0 outa refa lo qa wilrot_comp
xka   vdd vddh 0 vpa vna outa ga lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo wilrot_core
rpa   vinp_s vpa 1k
rna   vinn_s vna 1k
xcla  outa 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cwoa  outa 0 12f
cwga  ga 0 5f
* DC: OUT follows VG, shifted by VSH (A0 over the output range, VG stays at VREF); an inductor,
* not a large resistor, so that the leakage into VG at ff_hot does not shift OUT as well
lfba  outa sha 1e9
vsha  sha ga dc 0
* break: L closes DC, C drives AC
lbra  ga inna 1e9
cina  inna aca 1
vaca  aca 0 dc 0 ac 1

* ---- c: capacitance on VG, OUT held at AC ground ----
xbc   vdd 0 0 ibc wilrot_bias
xoc   vdd 0 refc gc outc ibc lo lo lo lo hi wilrot_ota
rrefc vref_s refc 1k
crefc refc 0 100n
xrc   vdd 0 outc gc refc lo lo wilrot_reset
xcc   vdd 0 outc refc lo qc wilrot_comp
xkc   vdd vddh 0 vpc vnc outc gc lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo wilrot_core
rpc   vinp_s vpc 1k
rnc   vinn_s vnc 1k
xclc  outc 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cwoc  outc 0 12f
cwgc  gc 0 5f
lfbc  outc gc 1e9
cacc  outc 0 1
cinc  gc acc 1
vacc  acc 0 dc 0 ac 1

.control
set num_threads=1
op
let vg_op = v(gc)
let out_op = v(outc)
echo "vg_op = $&vg_op"
echo "out_op = $&out_op"
let u_0 = v(outa) - v(refa)
echo "u_0_v = $&u_0"
ac lin 1 1k 1k
let icvg = imag(i(vacc))
echo "icvg = $&icvg"
ac lin 1 0.1 0.1
let a0 = db(-v(outa)/v(inna))
echo "a0_db = $&a0"
ac dec 20 1e4 1e9
let mag = db(-v(outa)/v(inna))
meas ac gbw when mag=0 fall=last
echo "gbw_hz = $&gbw"
* A0 over the output range: OUT - VREF from -0.2 to +0.2 V
alter vsha dc = -0.2
op
let u_m20 = v(outa) - v(refa)
echo "u_m20_v = $&u_m20"
ac lin 1 0.1 0.1
let a_m20 = db(-v(outa)/v(inna))
echo "a0_m20_db = $&a_m20"
alter vsha dc = -0.1
op
let u_m10 = v(outa) - v(refa)
echo "u_m10_v = $&u_m10"
ac lin 1 0.1 0.1
let a_m10 = db(-v(outa)/v(inna))
echo "a0_m10_db = $&a_m10"
alter vsha dc = -0.05
op
let u_m05 = v(outa) - v(refa)
echo "u_m05_v = $&u_m05"
ac lin 1 0.1 0.1
let a_m05 = db(-v(outa)/v(inna))
echo "a0_m05_db = $&a_m05"
alter vsha dc = 0.05
op
let u_p05 = v(outa) - v(refa)
echo "u_p05_v = $&u_p05"
ac lin 1 0.1 0.1
let a_p05 = db(-v(outa)/v(inna))
echo "a0_p05_db = $&a_p05"
alter vsha dc = 0.1
op
let u_p10 = v(outa) - v(refa)
echo "u_p10_v = $&u_p10"
ac lin 1 0.1 0.1
let a_p10 = db(-v(outa)/v(inna))
echo "a0_p10_db = $&a_p10"
alter vsha dc = 0.2
op
let u_p20 = v(outa) - v(refa)
echo "u_p20_v = $&u_p20"
ac lin 1 0.1 0.1
let a_p20 = db(-v(outa)/v(inna))
echo "a0_p20_db = $&a_p20"
.endc
.end
