* Wilrot core charge-gain bench
.param vdd=1.8 vddh=5.0
.param tc=3u t0=0.5u vcm=2.5 vs=0.1 tr=5n
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* VG held at VREF; its charge integrated in the circuit: v(qvg) x 1 pF
* (INTEG of the sampled current misses up to 0.8% of a 1 ns switch spike)
VVG vg 0 0.5
FQ 0 qvg VVG 1
CQ qvg 0 1p
RQ qvg 0 1e15
* inputs: +vs/2 on VINP in phi1, -vs/2 on VINN in phi2
VINP vinp 0 PULSE({vcm} {vcm+vs/2} {t0+0.5u} {tr} {tr} 1.4u {tc})
VINN vinn 0 PULSE({vcm} {vcm-vs/2} {t0+2.2u} {tr} {tr} 1u {tc})
* OUT: +vs in phi1, back in phi2
VOUT out 0 PULSE(0.5 {0.5+vs} {t0+1.1u} {tr} {tr} 1.5u {tc})

* enables: a train for every unit, less the feedback unit's own cycle
VSPA spa 0 PULSE(0 {vdd} {t0} {tr} {tr} 1.5u {tc})
VSNA sna 0 PULSE(0 {vdd} {t0+1.7u} {tr} {tr} 1.2u {tc})
VSP0 sp0 spa PULSE(0 {-vdd} {t0+0*tc} {tr} {tr} 1.5u 1)
VSP1 sp1 spa PULSE(0 {-vdd} {t0+1*tc} {tr} {tr} 1.5u 1)
VSP2 sp2 spa PULSE(0 {-vdd} {t0+2*tc} {tr} {tr} 1.5u 1)
VSP3 sp3 spa PULSE(0 {-vdd} {t0+3*tc} {tr} {tr} 1.5u 1)
VSP4 sp4 spa PULSE(0 {-vdd} {t0+4*tc} {tr} {tr} 1.5u 1)
VSP5 sp5 spa PULSE(0 {-vdd} {t0+5*tc} {tr} {tr} 1.5u 1)
VSP6 sp6 spa PULSE(0 {-vdd} {t0+6*tc} {tr} {tr} 1.5u 1)
VSP7 sp7 spa PULSE(0 {-vdd} {t0+7*tc} {tr} {tr} 1.5u 1)
VSN0 sn0 sna PULSE(0 {-vdd} {t0+1.7u+0*tc} {tr} {tr} 1.2u 1)
VSN1 sn1 sna PULSE(0 {-vdd} {t0+1.7u+1*tc} {tr} {tr} 1.2u 1)
VSN2 sn2 sna PULSE(0 {-vdd} {t0+1.7u+2*tc} {tr} {tr} 1.2u 1)
VSN3 sn3 sna PULSE(0 {-vdd} {t0+1.7u+3*tc} {tr} {tr} 1.2u 1)
VSN4 sn4 sna PULSE(0 {-vdd} {t0+1.7u+4*tc} {tr} {tr} 1.2u 1)
VSN5 sn5 sna PULSE(0 {-vdd} {t0+1.7u+5*tc} {tr} {tr} 1.2u 1)
VSN6 sn6 sna PULSE(0 {-vdd} {t0+1.7u+6*tc} {tr} {tr} 1.2u 1)
VSN7 sn7 sna PULSE(0 {-vdd} {t0+1.7u+7*tc} {tr} {tr} 1.2u 1)
VSO0 so0 0 PULSE(0 {vdd} {t0+0*tc} {tr} {tr} 2.9u 1)
VSO1 so1 0 PULSE(0 {vdd} {t0+1*tc} {tr} {tr} 2.9u 1)
VSO2 so2 0 PULSE(0 {vdd} {t0+2*tc} {tr} {tr} 2.9u 1)
VSO3 so3 0 PULSE(0 {vdd} {t0+3*tc} {tr} {tr} 2.9u 1)
VSO4 so4 0 PULSE(0 {vdd} {t0+4*tc} {tr} {tr} 2.9u 1)
VSO5 so5 0 PULSE(0 {vdd} {t0+5*tc} {tr} {tr} 2.9u 1)
VSO6 so6 0 PULSE(0 {vdd} {t0+6*tc} {tr} {tr} 2.9u 1)
VSO7 so7 0 PULSE(0 {vdd} {t0+7*tc} {tr} {tr} 2.9u 1)

xcore vdd vddh 0 vinp vinn out vg
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ so0 so1 so2 so3 so4 so5 so6 so7
+ wilrot_core

.tran 5n 24.5u
.save v(qvg) v(vdd) v(vddh)
+ v(xcore.gp0) v(xcore.gp1) v(xcore.gp2) v(xcore.gp3) v(xcore.gp4) v(xcore.gp5) v(xcore.gp6) v(xcore.gp7)
+ v(xcore.gn0) v(xcore.gn1) v(xcore.gn2) v(xcore.gn3) v(xcore.gn4) v(xcore.gn5) v(xcore.gn6) v(xcore.gn7)
+ v(xcore.go0) v(xcore.go1) v(xcore.go2) v(xcore.go3) v(xcore.go4) v(xcore.go5) v(xcore.go6) v(xcore.go7)

.control
set num_threads=1
run
* cycle p: charge into VG in four windows, one step each
let vh = v(vddh)[0]
let gv = vector(8)*0
let feedback_units = 0
let p = 0
while p < 8
  let c0 = 0.5e-6 + p*3e-6
  let t1 = c0 + 0.3e-6
  let t2 = c0 + 0.9e-6
  let t3 = c0 + 1.4e-6
  let t4 = c0 + 2.0e-6
  let t5 = c0 + 2.45e-6
  let t6 = c0 + 2.85e-6
  meas tran q1 FIND v(qvg) AT=$&t1
  meas tran q2 FIND v(qvg) AT=$&t2
  meas tran q3 FIND v(qvg) AT=$&t3
  meas tran q4 FIND v(qvg) AT=$&t4
  meas tran q5 FIND v(qvg) AT=$&t5
  meas tran q6 FIND v(qvg) AT=$&t6
  let qp = q2 - q1
  let qo1 = q3 - q2
  let qn = q5 - q4
  let qo2 = q6 - q5
  let gv[p] = 2*(abs(qp) + abs(qn))/(abs(qo1) + abs(qo2))
* feedback unit: OUT gate on, input gates off, over all four windows
  meas tran go_lo MIN v(xcore.go$&p) FROM=$&t1 TO=$&t6
  meas tran gp_hi MAX v(xcore.gp$&p) FROM=$&t1 TO=$&t6
  meas tran gn_hi MAX v(xcore.gn$&p) FROM=$&t1 TO=$&t6
  let feedback_units = feedback_units + (go_lo gt 0.9*vh)*(gp_hi lt 0.1*vh)*(gn_hi lt 0.1*vh)
  let p = p + 1
end
let gain_ideal = mean(gv)
let gain_spread_pct = 100*(vecmax(gv) - vecmin(gv))/gain_ideal
print gv
print gain_ideal gain_spread_pct feedback_units
.endc
.end
