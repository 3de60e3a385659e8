* Wilrot reset cell bench
.param vdd=1.8 vddh=5.0
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VLO lo 0 0
VHI hi 0 {vdd}
VREF vrefs 0 0.5

* x1: RST off, VG = VREF, OUT 0.5 to 0.675 V (OUT - VG = 7 Vx, Vx 0 to 25 mV)
VOUT1 out1s 0 0.5
ROUT1 out1s out1 1k
* VG held by an ideal source: through a resistor vntol (1 uV) would limit the reading to nA
VVG1 vg1 0 0.5
RVR1 vrefs vref1 1k
RR1 lo rst1 1k
RT1 lo trm1 1k
x1 vdd 0 out1 vg1 vref1 rst1 trm1 wilrot_reset

* x2: RST on, 1 mV across at 0.5 V
VOUT2 out2 0 0.501
VVG2 vg2 0 0.5
RVR2 vrefs vref2 1k
RR2 hi rst2 1k
RT2 lo trm2 1k
x2 vdd 0 out2 vg2 vref2 rst2 trm2 wilrot_reset

* x3: VG - VREF swept, OUT at VREF, RST and TRM off
VR3 vref3 0 0.5
VC vg3o vref3 0
VM3 vg3o vg3x 0
VOUT3 vrefs out3 0
RR3 lo rst3 1k
RT3 lo trm3 1k
x3 vdd 0 out3 vg3x vref3 rst3 trm3 wilrot_reset

* x4, x5: 0 to 1 mA into and out of VG, walked up in steps; VREF held through 1 ohm (100 nF outside
* over an overload); 8 pF for the array's top plates; 1 Gohm defines VG at zero current; a supply
* of their own (an ideal one), so that the load moves no other copy
I4 0 vg4 0
RH4 vg4 vref4 1g
CA4 vg4 0 8p
VDD45 vdd45 0 {vdd}
VR4 vr4s 0 0.5
RR4s vr4s vref4 1
RR4 lo rst4 1k
RT4 lo trm4 1k
VOUT4 vrefs out4 0
x4 vdd45 0 out4 vg4 vref4 rst4 trm4 wilrot_reset
I5 vg5 0 0
RH5 vg5 vref5 1g
CA5 vg5 0 8p
VR5 vr5s 0 0.5
RR5s vr5s vref5 1
RR5 lo rst5 1k
RT5 lo trm5 1k
VOUT5 vrefs out5 0
x5 vdd45 0 out5 vg5 vref5 rst5 trm5 wilrot_reset

* x6: everything into VG at full-scale OUT, VG - VREF -1, 0, +1 mV (one trim step);
* its own VDD meter for the clamp's quiescent current
VD6 vdd vdd6 0
VR6 vref6 0 0.5
VOUT6 out6 0 0.675
VD6C vg6 vref6 0
VM6 vg6 vg6x 0
x6 vdd6 0 out6 vg6x vref6 lo lo wilrot_reset

* x7: OUT at VSS with RST off: RST's OUT side forward into the p-well at VREF
VR7 vref7 0 0.5
VOUT7 out7 0 0
VVG7 vg7 0 0.5
x7 vdd 0 out7 vg7 vref7 lo lo wilrot_reset

* x8: the VREFB buffer; VG kicked +0.6 V and -0.4 V about VREF for 300 ns each (RST closing onto a
* railed OUT); VREF through 1 kohm with 100 nF, VPIN8 reads the pin's current
VR8 vr8s 0 0.5
RR8 vr8s vr8 1k
CR8 vr8 0 100n
VPIN8 vr8 vref8 0
VVG8 vg8 0 pwl(0 0.5 1u 0.5 1.002u 1.1 1.3u 1.1 1.302u 0.5 3u 0.5 3.002u 0.1 3.3u 0.1 3.302u 0.5 6u 0.5)
VOUT8 out8 0 0.5
x8 vdd 0 out8 vg8 vref8 lo lo wilrot_reset

* x9: the buffer's response, AC on an ideal VREF with VG held
VR9 vref9 0 0.5 ac 1
VVG9 vg9 0 0.5
VOUT9 out9 0 0.5
x9 vdd 0 out9 vg9 vref9 lo lo wilrot_reset

* abstol 1 fA: at 1e-18 no sweep point converged in its 50 iterations; gmin stepping then left
* one point at ff_hot in a false state (MID 15 mV off VREF), read as 3.5 pA of leakage
.options abstol=1e-15
.control
set num_threads=1
op
let ron_rst_ohm = 1e-3/abs(i(VOUT2))
let clamp_iq_ua = i(VD6)*1e6
let out_fwd_na = abs(i(VOUT7))*1e9
let vrefb_off_mv = (v(x6.vrefb) - v(vref6))*1e3
print ron_rst_ohm clamp_iq_ua out_fwd_na vrefb_off_mv
dc VOUT1 0.5 0.675 0.0025
let ivg = i(VVG1)
let dil = abs(ivg - ivg[0])
let i_leak_pa = vecmax(dil)*1e12
print i_leak_pa
dc VD6C -1m 1m 1m
let vg_leak_pa = vecmax(abs(i(VM6)))*1e12
print vg_leak_pa
dc VC -0.2 0.2 0.02
* index: -0.2 V is 0, -0.02 V is 9, 0 is 10, +0.02 V is 11, +0.2 V is 20 (inside the window: no trip)
let ic = i(VM3)
let clamp_leak_pa = max(abs(ic[0]-ic[10]), abs(ic[20]-ic[10]))*1e12
let clamp_leak20_pa = max(abs(ic[9]-ic[10]), abs(ic[11]-ic[10]))*1e12
print clamp_leak_pa clamp_leak20_pa
* walked up from zero, not one op: the comparator's gain can leave an op in another state
dc I4 0 1m 20u
let d4 = v(vg4) - v(vref4)
let clamp_in_v = d4[length(d4)-1]
set cin = "$&clamp_in_v"
dc I5 0 1m 20u
let d5 = v(vref5) - v(vg5)
let clamp_out_v = d5[length(d5)-1]
let clamp_v = clamp_out_v
if $cin > clamp_out_v
  let clamp_v = $cin
end
echo "clamp_in_v = $cin"
print clamp_out_v clamp_v
* the buffer: VREF pin to VREFB, largest gain over frequency (peaking) and -3 dB point
ac dec 20 1k 1g
let vbg = db(v(x9.vrefb))
let vrefb_peak_db = vecmax(vbg)
meas ac vrefb_f3db_hz when vbg=-3
print vrefb_peak_db
* the kicks: VREFB's excursion and recovery, charge into the pin
* the kick's transient at 1e-15 A took steps of 0.04 to 0.25 ns in a quiet circuit with the
* followers' 256 um2 pair (tt, and sample 34 at ff_hot: no end in 10 minutes); 1e-12 bounds its
* pin charge's error at about 0.006 fC over the 6 us; the DC sweeps above keep 1e-15
option abstol=1e-12
tran 1n 6u
let qpin = integ(i(VPIN8))
let kick_pin_fc = abs(qpin[length(qpin)-1])*1e15
meas tran vrefb_hi max v(x8.vrefb) from=1u to=3u
meas tran vrefb_lo min v(x8.vrefb) from=3u to=6u
meas tran vrefb_end find v(x8.vrefb) at=5.9u
let kick_up_mv = (vrefb_hi - 0.5)*1e3
let kick_dn_mv = (vrefb_lo - 0.5)*1e3
print kick_pin_fc kick_up_mv kick_dn_mv
.endc
.end
