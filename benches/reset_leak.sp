Wilrot reset cell: RST off-leakage against OUT - VG, RST on-resistance, clamp leakage and clamp voltage
* Five copies of wilrot_reset, each set up for one figure (R-6, R-9, R-13):
*  x1: RST off (gate at VSS), VG = VREF = 0.5 V, OUT swept 0.5 to 0.675 V (OUT - VG = 7 Vx
*      for Vx 0 to 25 mV): i_leak_pa = the largest change of the current into VG over the sweep
*  x2: RST on (gate at vdd), VG = 0.5 V, OUT = 0.501 V: ron_rst_ohm
*  x3: RST, TRM off, VG - VREF swept -0.6 to 0.6 V: clamp_leak_pa at +-0.2 V (and at +-20 mV)
*  x4, x5: +1 mA and -1 mA forced into VG, VREF held: clamp_v = the larger |VG - VREF|
* Logic inputs and signal nodes through 1 kohm; VDD through 1 ohm. VREF of x4, x5 is held through
* 1 ohm: in the circuit its 100 nF holds it over an overload that lasts ns to us.
.param vdd=1.8 vddh=5.0
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VLO lo 0 0
VHI hi 0 {vdd}
VREF vrefs 0 0.5

* x1: off-leakage against OUT
VOUT1 out1s 0 0.5
ROUT1 out1s out1 1k
VVG1 vg1s 0 0.5
RVG1 vg1s vg1 1k
RVR1 vrefs vref1 1k
RR1 lo rst1 1k
RT1 lo trm1 1k
x1 vdd 0 out1 vg1 vref1 rst1 trm1 wilrot_reset

* x2: on-resistance at 0.5 V (1 mV across; the meter's 1 kohm is taken out below)
VOUT2 out2 0 0.501
VVG2 vg2 0 0.5
RVR2 vrefs vref2 1k
RR2 hi rst2 1k
RT2 lo trm2 1k
x2 vdd 0 out2 vg2 vref2 rst2 trm2 wilrot_reset

* x3: clamp current against VG - VREF (OUT at VREF, RST and TRM off)
VC vc 0 0
EVG3 vg3 0 vc 0 1
VR3 vref3 0 0.5
VOUT3 vrefs out3 0
RR3 lo rst3 1k
RT3 lo trm3 1k
x3 vdd 0 out3 vg3x vref3 rst3 trm3 wilrot_reset
* VG3 = 0.5 + vc through the ammeter VM3
VOFS vg3 vg3o -0.5
VM3 vg3o vg3x 0

* x4, x5: +-1 mA into VG
I4 0 vg4 1m
VR4 vr4s 0 0.5
RR4s vr4s vref4 1
RR4 lo rst4 1k
RT4 lo trm4 1k
VOUT4 vrefs out4 0
x4 vdd 0 out4 vg4 vref4 rst4 trm4 wilrot_reset
I5 vg5 0 1m
VR5 vr5s 0 0.5
RR5s vr5s vref5 1
RR5 lo rst5 1k
RT5 lo trm5 1k
VOUT5 vrefs out5 0
x5 vdd 0 out5 vg5 vref5 rst5 trm5 wilrot_reset

.options abstol=1e-18
.control
set num_threads=1
op
let ron_rst_ohm = 1e-3/abs(i(VOUT2))
let clamp_v = max(v(vg4)-v(vref4), v(vref5)-v(vg5))
print ron_rst_ohm clamp_v
dc VOUT1 0.5 0.675 0.0025
let ivg = i(VVG1)
let dil = abs(ivg - ivg[0])
let i_leak_pa = vecmax(dil)*1e12
print i_leak_pa
dc VC -0.6 0.6 0.02
* vc index: -0.2 V is 20, -0.02 V is 29, +0.02 V is 31, +0.2 V is 40
let ic = i(VM3)
* the clamp's part: the change from VG = VREF (index 30), which leaves out the constant
* junction leakage of the RST and TRM drains on VG
let clamp_leak_pa = max(abs(ic[20]-ic[30]), abs(ic[40]-ic[30]))*1e12
let clamp_leak20_pa = max(abs(ic[29]-ic[30]), abs(ic[31]-ic[30]))*1e12
print clamp_leak_pa clamp_leak20_pa
.endc
.end
