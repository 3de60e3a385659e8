* Wilrot loop bench
.param vdd=1.8 vddh=5.0
vdd vddin 0 {vdd}
rvdd vddin vdd 1
vddh vddhin 0 {vddh}
rvddh vddhin vddh 1
vref vrefin 0 0.5
vinp vinpin 0 2.5
vinn vinnin 0 2.5
vhi hi 0 {vdd}
vlo lo 0 0

* ---------------- reset loop ----------------
vddr vdd vddr 0
xbr vddr 0 vddr ibr wilrot_bias
xor vddr 0 inpr innr outr ibr lo lo lo lo hi wilrot_ota
rrefr vrefin inpr 1k
crefr inpr 0 100n
clr outr 0 2p
cwor outr 0 12f
cwgr gr 0 5f
xrr vddr 0 outr gr inpr hi lo wilrot_reset
xcr vddr 0 outr inpr lo qr wilrot_comp
xkr vddr vddh 0 vpr vnr outr gr lo hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo wilrot_core
rpr vinpin vpr 1k
rnr vinnin vnr 1k
* break: L closes DC, C drives AC
lbrr gr innr 1e9
cinr innr acr 1
vacr acr 0 dc 0 ac 1

* ---------------- amplify loop ----------------
vdda vdd vdda 0
xba vdda 0 vdda iba wilrot_bias
xoa vdda 0 inpa inna outa iba lo lo lo lo hi wilrot_ota
rrefa vrefin inpa 1k
crefa inpa 0 100n
cla outa 0 2p
cwoa outa 0 12f
cwga ga 0 5f
xra vdd 0 outa ga inpa lo lo wilrot_reset
xca vdd 0 outa inpa lo qa wilrot_comp
xka vdd vddh 0 vpa vna outa ga lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo wilrot_core
rpa vinpin vpa 1k
rna vinnin vna 1k
rdca outa ga 10g
lbra ga inna 1e9
cina inna aca 1
vaca aca 0 dc 0 ac 1

* ---------------- trim loop (RST on, every unit on VINP) ----------------
vddt vdd vddt 0
xbt vddt 0 vddt ibt wilrot_bias
xot vddt 0 inpt innt outt ibt lo lo lo lo hi wilrot_ota
rreft vrefin inpt 1k
creft inpt 0 100n
clt outt 0 2p
cwot outt 0 12f
cwgt gtm 0 5f
xrt vddt 0 outt gtm inpt hi lo wilrot_reset
xct vddt 0 outt inpt lo qt wilrot_comp
xkt vddt vddh 0 vpt vnt outt gtm hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo wilrot_core
rpt vinpin vpt 1k
rnt vinnin vnt 1k
lbrt gtm innt 1e9
cint innt act 1
vact act 0 dc 0 ac 1

* ---------------- trim-hold loop (unity follower; VG held at VREF by TRM) ----------------
* VSHH shifts OUT against INN for A0 over the output range while VG stays at VREF (a shift of
* VG would walk into the clamp's window)
vddh2 vdd vddhh 0
xbh vddhh 0 vddhh ibh wilrot_bias
xoh vddhh 0 inph innh outh ibh lo lo lo lo hi wilrot_ota
rrefh vrefin inph 1k
crefh inph 0 100n
clh outh 0 2p
cwoh outh 0 12f
cwgh gh 0 5f
xrh vddhh 0 outh gh inph lo hi wilrot_reset
xch vddhh 0 outh inph lo qh wilrot_comp
xkh vddhh vddh 0 vph vnh outh gh hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo wilrot_core
rph vinpin vph 1k
rnh vinnin vnh 1k
lbrh outh gxh 1e9
vshh gxh innh 0
cinh innh ach 1
vach ach 0 dc 0 ac 1

.save v(gr) v(innr) v(ga) v(inna) v(outa) v(gtm) v(innt) v(outh) v(innh) i(vdda)
.control
set num_threads=1
op
let i_biasota_ua = i(vdda)*1e6
echo "i_biasota_ua = $&i_biasota_ua"
ac dec 40 1 1e9
let tr = -v(gr)/v(innr)
let ta = -v(ga)/v(inna)
let tm = -v(gtm)/v(innt)
let th = -v(outh)/v(innh)
let aa = -v(outa)/v(inna)
let mr = db(tr)
let ma = db(ta)
let mt = db(tm)
let mh = db(th)
let mga = db(aa)
let pr = 180 + 180/pi*cph(tr)
let pa = 180 + 180/pi*cph(ta)
let pt = 180 + 180/pi*cph(tm)
let ph = 180 + 180/pi*cph(th)
meas ac ugf_r when mr=0 fall=last
meas ac ugf_a when ma=0 fall=last
meas ac ugf_t when mt=0 fall=last
meas ac ugf_h when mh=0 fall=last
meas ac gbw when mga=0 fall=last
meas ac pm_r find pr at=ugf_r
meas ac pm_a find pa at=ugf_a
meas ac pm_t find pt at=ugf_t
meas ac pm_h find ph at=ugf_h
meas ac a0_050 find mh at=1
set a050 = "$&a0_050"
let ugfr = ugf_r/1e6
let ugfa = ugf_a/1e6
let ugft = ugf_t/1e6
let ugfh = ugf_h/1e6
let gbwm = gbw/1e6
echo "pm_deg = $&pm_r"
echo "pm_deg = $&pm_a"
echo "pm_deg = $&pm_t"
echo "pm_deg = $&pm_h"
echo "pm_reset_deg = $&pm_r"
echo "pm_amp_deg = $&pm_a"
echo "pm_trim_deg = $&pm_t"
echo "pm_hold_deg = $&pm_h"
echo "ugf_reset_mhz = $&ugfr"
echo "ugf_amp_mhz = $&ugfa"
echo "ugf_trim_mhz = $&ugft"
echo "ugf_hold_mhz = $&ugfh"
echo "gbw_mhz = $&gbwm"
* A0 with OUT at 0.45 and 0.75 V: shift OUT against INN in the hold loop (beta = 1 at DC)
alter vshh dc = -0.05
ac lin 3 1 3
let m45 = db(-v(outh)/v(innh))
let a0_045 = m45[0]
set a045 = "$&a0_045"
alter vshh dc = 0.25
ac lin 3 1 3
let m75 = db(-v(outh)/v(innh))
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
