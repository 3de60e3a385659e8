Wilrot loop bench: OTA loop gain in the reset, amplify and trim-hold configurations
* Three copies of bias + OTA, one a loop, each with its own loads (docs/interfaces.md, R-13).
* Each loop is broken at the OTA's INN gate (a high-impedance node, so the loads stay where they
* are): a 1 GH inductor keeps the DC path closed, and a 1 F capacitor from an AC source drives INN.
* Loop gain T = -v(return) / v(INN); pm = 180 + phase(T) at |T| = 1.
* The array and switches are modelled here by kit MIM units and resistors standing for the
* switches' on-resistance (RST 300 ohm limit, TG ~350 ohm, N5 SO switch ~500 ohm), to be replaced
* by the reset and core cells when they land.
*   reset:     OUT - RST - VG; VG carries 8 units: 7 with bottom plates through their TGs to VINP
*              (1 kohm source), 1 (the feedback unit) with its bottom plate on OUT; C_VG 0.3 pF
*   amplify:   OUT - SO - C_j (1 pF) - VG; 7 units from VG through their TGs to VINN (1 kohm);
*              VG has a 10 Gohm DC path to OUT (stands for the charge that reset left; its pole
*              is at ~2 Hz, far below the crossover)
*   trim hold: OUT tied to INN (unity follower), OUT with the comparator and 2 pF
* Every copy: INP = VREF through 1 kohm with 100 nF, OUT with 2 pF (next stage) and 20 fF
* (comparator input, estimate), supplies through 1 ohm, code 16 (T4 high).
* Figures: pm_deg (three times: reset, amplify, hold), pm_reset_deg, pm_amp_deg, pm_hold_deg,
*   ugf_reset_mhz, ugf_amp_mhz, ugf_hold_mhz, gbw_mhz (OTA gain crossing in the amplify load),
*   a0_db (least of OUT = 0.45, 0.5, 0.75 V), a0_045_db, a0_050_db, a0_075_db, i_biasota_ua (bias + OTA from VDD).
.param vdd=1.8 vddh=5.0
vdd vddin 0 {vdd}
rvdd vddin vdd 1
vref vrefin 0 0.5
vinp vinpin 0 2.5
vinn vinnin 0 2.5
vt4 tt4 0 {vdd}
vt0 tt0 0 0
* ---------------- reset loop ----------------
vddr vdd vddr 0
xbr vddr 0 vddr ibr wilrot_bias
xor vddr 0 inpr innr outr ibr tt0 tt0 tt0 tt0 tt4 wilrot_ota
rrefr vrefin inpr 1k
crefr inpr 0 100n
clr outr 0 2p
ccmpr outr 0 20f
rrst outr gr 300
ccvgr gr 0 0.3p
xcfr gr bor sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rsor bor outr 500
xc1r gr bpr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2r gr bpr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc3r gr bpr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc4r gr bpr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc5r gr bpr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc6r gr bpr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc7r gr bpr sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rtgr bpr vinpr 50
rsrcr vinpr vinpin 1k
* break: VSH shifts OUT (A0 over the output range); L closes DC, C drives AC
lbrr gr gxr 1e9
vshr gxr innr 0
cinr innr acr 1
vacr acr 0 dc 0 ac 1
* ---------------- amplify loop ----------------
vdda vdd vdda 0
xba vdda 0 vdda iba wilrot_bias
xoa vdda 0 inpa inna outa iba tt0 tt0 tt0 tt0 tt4 wilrot_ota
rrefa vrefin inpa 1k
crefa inpa 0 100n
cla outa 0 2p
ccmpa outa 0 20f
rsoa outa boa 500
xcfa boa ga sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
ccvga ga 0 0.3p
xc1a ga bna sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2a ga bna sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc3a ga bna sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc4a ga bna sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc5a ga bna sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc6a ga bna sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc7a ga bna sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rtga bna vinna 50
rsrca vinna vinnin 1k
rdca outa ga 10g
lbra ga inna 1e9
cina inna aca 1
vaca aca 0 dc 0 ac 1
* ---------------- trim-hold loop (unity follower, light load) ----------------
vddh vdd vddhh 0
xbh vddhh 0 vddhh ibh wilrot_bias
xoh vddhh 0 inph innh outh ibh tt0 tt0 tt0 tt0 tt4 wilrot_ota
rrefh vrefin inph 1k
crefh inph 0 100n
clh outh 0 2p
ccmph outh 0 20f
lbrh outh innh 1e9
cinh innh ach 1
vach ach 0 dc 0 ac 1
.save v(gr) v(innr) v(ga) v(inna) v(outa) v(outh) v(innh) i(vdda)
.control
set num_threads=1
op
let i_biasota_ua = i(vdda)*1e6
echo "i_biasota_ua = $&i_biasota_ua"
ac dec 40 1 1e9
let tr = -v(gr)/v(innr)
let ta = -v(ga)/v(inna)
let th = -v(outh)/v(innh)
let aa = -v(outa)/v(inna)
let mr = db(tr)
let ma = db(ta)
let mh = db(th)
let mga = db(aa)
let pr = 180 + 180/pi*cph(tr)
let pa = 180 + 180/pi*cph(ta)
let ph = 180 + 180/pi*cph(th)
meas ac ugf_r when mr=0 fall=last
meas ac ugf_a when ma=0 fall=last
meas ac ugf_h when mh=0 fall=last
meas ac gbw when mga=0 fall=last
meas ac pm_r find pr at=ugf_r
meas ac pm_a find pa at=ugf_a
meas ac pm_h find ph at=ugf_h
meas ac a0_050 find mr at=1
set a050 = "$&a0_050"
let ugfr = ugf_r/1e6
let ugfa = ugf_a/1e6
let ugfh = ugf_h/1e6
let gbwm = gbw/1e6
echo "pm_deg = $&pm_r"
echo "pm_deg = $&pm_a"
echo "pm_deg = $&pm_h"
echo "pm_reset_deg = $&pm_r"
echo "pm_amp_deg = $&pm_a"
echo "pm_hold_deg = $&pm_h"
echo "ugf_reset_mhz = $&ugfr"
echo "ugf_amp_mhz = $&ugfa"
echo "ugf_hold_mhz = $&ugfh"
echo "gbw_mhz = $&gbwm"
* A0 with OUT at 0.45 and 0.75 V: shift OUT against INN in the reset loop (beta = 1 at DC)
alter vshr dc = -0.05
ac lin 3 1 3
let m45 = db(-v(gr)/v(innr))
let a0_045 = m45[0]
set a045 = "$&a0_045"
alter vshr dc = 0.25
ac lin 3 1 3
let m75 = db(-v(gr)/v(innr))
let a0_075 = m75[0]
let a0min = $a050
if $a045 < a0min
  let a0min = $a045
end
if a0_075 < a0min
  let a0min = a0_075
end
echo "a0_050_db = $a050"
echo "a0_045_db = $a045"
echo "a0_075_db = $&a0_075"
echo "a0_db = $&a0min"
.endc
.end
