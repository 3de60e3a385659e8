* Wilrot core start-up bench
.param vdd=1.8 vddh=5.0
VREFS r05 0 0.5

* ---- one core on its own supplies: VDDH and VDD step up at their own times, enables low or following VDD ----
.subckt wilrot_cs_harness vd vh out vg r05 vh_on=0.0001 vh_up=0.000101 vd_on=0.0015 vd_up=0.001501 follow=0
VH vhs 0 PWL(0 0 {vh_on} 0 {vh_up} {vddh})
RH vhs vh 1
VD vds 0 PWL(0 0 {vd_on} 0 {vd_up} {vdd})
RD vds vd 1
* inputs at 0.6 and 0.4 VDDH
EP ip 0 vhs 0 0.6
RP ip vinp 1k
EN in 0 vhs 0 0.4
RN in vinn 1k
* weak stand-ins: any switch that closes shows
RO r05 out 100k
CO out 0 2p
RG r05 vg 1Meg
* enables: 0 V, or VDD itself
EE en 0 vds 0 {follow}
REp0 en sp0 1k
REp1 en sp1 1k
REp2 en sp2 1k
REp3 en sp3 1k
REp4 en sp4 1k
REp5 en sp5 1k
REp6 en sp6 1k
REp7 en sp7 1k
REn0 en sn0 1k
REn1 en sn1 1k
REn2 en sn2 1k
REn3 en sn3 1k
REn4 en sn4 1k
REn5 en sn5 1k
REn6 en sn6 1k
REn7 en sn7 1k
REo0 en so0 1k
REo1 en so1 1k
REo2 en so2 1k
REo3 en so3 1k
REo4 en so4 1k
REo5 en so5 1k
REo6 en so6 1k
REo7 en so7 1k
xc vd vh 0 vinp vinn out vg
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ so0 so1 so2 so3 so4 so5 so6 so7
+ wilrot_core
.ends wilrot_cs_harness

* h: VDDH first, d: VDD first; u: 1 us ramps, m: 1 ms ramps; e: enables follow VDD
xh1u  vd_h1u  vh_h1u  out_h1u  vg_h1u  r05 wilrot_cs_harness vh_on=0.0001 vh_up=0.000101 vd_on=0.0015 vd_up=0.001501 follow=0
xh1m  vd_h1m  vh_h1m  out_h1m  vg_h1m  r05 wilrot_cs_harness vh_on=0.0001 vh_up=0.0011 vd_on=0.0015 vd_up=0.0025 follow=0
xd1u  vd_d1u  vh_d1u  out_d1u  vg_d1u  r05 wilrot_cs_harness vh_on=0.0015 vh_up=0.001501 vd_on=0.0001 vd_up=0.000101 follow=0
xd1m  vd_d1m  vh_d1m  out_d1m  vg_d1m  r05 wilrot_cs_harness vh_on=0.0015 vh_up=0.0025 vd_on=0.0001 vd_up=0.0011 follow=0
xh1ue vd_h1ue vh_h1ue out_h1ue vg_h1ue r05 wilrot_cs_harness vh_on=0.0001 vh_up=0.000101 vd_on=0.0015 vd_up=0.001501 follow=1
xh1me vd_h1me vh_h1me out_h1me vg_h1me r05 wilrot_cs_harness vh_on=0.0001 vh_up=0.0011 vd_on=0.0015 vd_up=0.0025 follow=1

.tran 0.1u 0.0028 0 2u

* {$c}, not $c: a dot after a variable's name is read as part of it
.control
set num_threads=1
foreach c h1u h1m d1u d1m h1ue h1me
  save v(vd_{$c}) v(vh_{$c}) v(out_{$c}) v(vg_{$c}) v(x{$c}.xc.off)
  foreach g gp gn go gpb gnb
    foreach j 0 1 2 3 4 5 6 7
      save v(x{$c}.xc.{$g}{$j})
    end
  end
end
run
let vh = vecmax(v(vh_h1u))
let vh2 = 0.5*vh
* highest gate and pfet drive while VDD < 1 V
foreach c h1u h1m d1u d1m h1ue h1me
  let w = v(vd_{$c}) lt 1.0
  let gm = 0*w
  let pm = 0*w
  foreach g gp gn go
    foreach j 0 1 2 3 4 5 6 7
      let gm = max(gm, v(x{$c}.xc.{$g}{$j}))
    end
  end
  foreach g gpb gnb
    foreach j 0 1 2 3 4 5 6 7
      let pm = max(pm, v(vh_{$c}) - v(x{$c}.xc.{$g}{$j}))
    end
  end
  let gate_peak_v_{$c} = vecmax(gm*w)
  let pgate_peak_v_{$c} = vecmax(pm*w)
end
* OUT and VG: over the whole run with the enables low, while VDD < 1 V where they follow it
foreach c h1u h1m d1u d1m
  let out_dev_mv_{$c} = 1e3*vecmax(abs(v(out_{$c}) - 0.5)*1)
  let vg_dev_mv_{$c} = 1e3*vecmax(abs(v(vg_{$c}) - 0.5)*1)
  print gate_peak_v_{$c} pgate_peak_v_{$c} out_dev_mv_{$c} vg_dev_mv_{$c}
end
foreach c h1ue h1me
  let w = v(vd_{$c}) lt 1.0
  let out_dev_mv_{$c} = 1e3*vecmax(abs(v(out_{$c}) - 0.5)*w)
  let vg_dev_mv_{$c} = 1e3*vecmax(abs(v(vg_{$c}) - 0.5)*w)
  print gate_peak_v_{$c} pgate_peak_v_{$c} out_dev_mv_{$c} vg_dev_mv_{$c}
end
* the lockout's release, VDDH first
foreach c h1u h1m h1ue h1me
  let w = v(vd_{$c}) lt 1.0
  let off_gap_v_{$c} = vecmax((v(vh_{$c}) - v(x{$c}.xc.off))*w)
  meas tran off_release_{$c} WHEN v(x{$c}.xc.off)=$&vh2 FALL=1
  let off_release_us_{$c} = 1e6*off_release_{$c}
  meas tran off_release_vdd_{$c} FIND v(vd_{$c}) WHEN v(x{$c}.xc.off)=$&vh2 FALL=1
  print off_gap_v_{$c} off_release_us_{$c} off_release_vdd_{$c}
end
let gate_peak_v = max(max(max(gate_peak_v_h1u, gate_peak_v_h1m), max(gate_peak_v_d1u, gate_peak_v_d1m)), max(gate_peak_v_h1ue, gate_peak_v_h1me))
print gate_peak_v
.endc
.end
