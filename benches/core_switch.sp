* Wilrot core switch bench
.param vdd=1.8 vddh=5.0
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VDDH vddhs 0 {vddh}
RVDDH vddhs vddh 1
VINP vinps 0 3.0
RINP vinps vinp 1k
VINN vinns 0 2.0
RINN vinns vinn 1k
VOUT outs 0 0.5
ROUT outs out 1k
COUT out 0 2p
VVG vgs 0 0.5
RVG vgs vg 1k
VSP esp 0 PWL(0 0 100n 0 105n {vdd} 1000n {vdd} 1005n 0)
RSP0 esp sp0 1k
RSP1 esp sp1 1k
RSP2 esp sp2 1k
RSP3 esp sp3 1k
RSP4 esp sp4 1k
RSP5 esp sp5 1k
RSP6 esp sp6 1k
RSP7 esp sp7 1k
VSN esn 0 PWL(0 0 1100n 0 1105n {vdd} 2000n {vdd} 2005n 0)
RSN0 esn sn0 1k
RSN1 esn sn1 1k
RSN2 esn sn2 1k
RSN3 esn sn3 1k
RSN4 esn sn4 1k
RSN5 esn sn5 1k
RSN6 esn sn6 1k
RSN7 esn sn7 1k
VSO eso 0 PWL(0 0 2100n 0 2105n {vdd} 3000n {vdd} 3005n 0)
RSO0 eso so0 1k
RSO1 eso so1 1k
RSO2 eso so2 1k
RSO3 eso so3 1k
RSO4 eso so4 1k
RSO5 eso so5 1k
RSO6 eso so6 1k
RSO7 eso so7 1k
xcore vdd vddh 0 vinp vinn out vg
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ so0 so1 so2 so3 so4 so5 so6 so7
+ wilrot_core

* TG on-resistance: three separate wilrot_tg instances, on (EN at vddh, ENB at VSS), 1 mV across
VEN en 0 {vddh}
VT0A ta0 0 0
VT0B tb0 0 0.001
xtg0 ta0 tb0 en 0 vddh 0 wilrot_tg
VT1A ta1 0 2.5
VT1B tb1 0 2.501
xtg1 ta1 tb1 en 0 vddh 0 wilrot_tg
VT2A ta2 0 {vddh-0.5}
VT2B tb2 0 {vddh-0.499}
xtg2 ta2 tb2 en 0 vddh 0 wilrot_tg
.tran 0.5n 4u
.save i(VT0B) i(VT1B) i(VT2B) v(vdds) v(vddhs) v(sp0) v(sn0) v(so0) v(sp7) v(sn7) v(so7) v(out) v(vg) i(VDD) i(VDDH)
.save v(xcore.gp0) v(xcore.gp1) v(xcore.gp2) v(xcore.gp3) v(xcore.gp4) v(xcore.gp5) v(xcore.gp6) v(xcore.gp7) v(xcore.gn0) v(xcore.gn1) v(xcore.gn2) v(xcore.gn3) v(xcore.gn4) v(xcore.gn5) v(xcore.gn6) v(xcore.gn7) v(xcore.go0) v(xcore.go1) v(xcore.go2) v(xcore.go3) v(xcore.go4) v(xcore.go5) v(xcore.go6) v(xcore.go7)

.control
set num_threads=1
op
let ron_tg_ohm_0 = 1e-3/abs(i(VT0B))
let ron_tg_ohm_2p5 = 1e-3/abs(i(VT1B))
let ron_tg_ohm_top = 1e-3/abs(i(VT2B))
print ron_tg_ohm_0 ron_tg_ohm_2p5 ron_tg_ohm_top
run
let hl = 0.5*v(vdds)[0]
let hh = 0.5*v(vddhs)[0]
let supply_vdd = v(vdds)[0]
let supply_vddh = v(vddhs)[0]
print supply_vdd supply_vddh
meas tran dr_sp0 TRIG v(sp0) VAL=$&hl RISE=1 TARG v(xcore.gp0) VAL=$&hh RISE=1
meas tran df_sp0 TRIG v(sp0) VAL=$&hl FALL=1 TARG v(xcore.gp0) VAL=$&hh FALL=1
meas tran dr_sn0 TRIG v(sn0) VAL=$&hl RISE=1 TARG v(xcore.gn0) VAL=$&hh RISE=1
meas tran df_sn0 TRIG v(sn0) VAL=$&hl FALL=1 TARG v(xcore.gn0) VAL=$&hh FALL=1
meas tran dr_so0 TRIG v(so0) VAL=$&hl RISE=1 TARG v(xcore.go0) VAL=$&hh RISE=1
meas tran df_so0 TRIG v(so0) VAL=$&hl FALL=1 TARG v(xcore.go0) VAL=$&hh FALL=1
meas tran dr_sp7 TRIG v(sp7) VAL=$&hl RISE=1 TARG v(xcore.gp7) VAL=$&hh RISE=1
meas tran df_sp7 TRIG v(sp7) VAL=$&hl FALL=1 TARG v(xcore.gp7) VAL=$&hh FALL=1
meas tran dr_sn7 TRIG v(sn7) VAL=$&hl RISE=1 TARG v(xcore.gn7) VAL=$&hh RISE=1
meas tran df_sn7 TRIG v(sn7) VAL=$&hl FALL=1 TARG v(xcore.gn7) VAL=$&hh FALL=1
meas tran dr_so7 TRIG v(so7) VAL=$&hl RISE=1 TARG v(xcore.go7) VAL=$&hh RISE=1
meas tran df_so7 TRIG v(so7) VAL=$&hl FALL=1 TARG v(xcore.go7) VAL=$&hh FALL=1
meas tran idd_avg AVG i(VDD) FROM=3.5u TO=4u
meas tran idh_avg AVG i(VDDH) FROM=3.5u TO=4u
let ls_rise_ns = 1e9*max(max(max(dr_sp0, dr_sn0), max(dr_so0, dr_sp7)), max(dr_sn7, dr_so7))
let ls_fall_ns = 1e9*max(max(max(df_sp0, df_sn0), max(df_so0, df_sp7)), max(df_sn7, df_so7))
let i_core_ua = -1e6*(idd_avg + idh_avg)
print ls_rise_ns ls_fall_ns i_core_ua
* each switch gate: high (> 0.9 vddh) in its own window, low (< 0.1 vddh) before and after it
let vh = v(vddhs)[0]
let switches_ok = 0
meas tran on_gp0 MIN v(xcore.gp0) FROM=0.5u TO=0.9u
meas tran of_gp0 MAX v(xcore.gp0) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp0 gt 0.9*vh)*(of_gp0 lt 0.1*vh)
meas tran on_gp1 MIN v(xcore.gp1) FROM=0.5u TO=0.9u
meas tran of_gp1 MAX v(xcore.gp1) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp1 gt 0.9*vh)*(of_gp1 lt 0.1*vh)
meas tran on_gp2 MIN v(xcore.gp2) FROM=0.5u TO=0.9u
meas tran of_gp2 MAX v(xcore.gp2) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp2 gt 0.9*vh)*(of_gp2 lt 0.1*vh)
meas tran on_gp3 MIN v(xcore.gp3) FROM=0.5u TO=0.9u
meas tran of_gp3 MAX v(xcore.gp3) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp3 gt 0.9*vh)*(of_gp3 lt 0.1*vh)
meas tran on_gp4 MIN v(xcore.gp4) FROM=0.5u TO=0.9u
meas tran of_gp4 MAX v(xcore.gp4) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp4 gt 0.9*vh)*(of_gp4 lt 0.1*vh)
meas tran on_gp5 MIN v(xcore.gp5) FROM=0.5u TO=0.9u
meas tran of_gp5 MAX v(xcore.gp5) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp5 gt 0.9*vh)*(of_gp5 lt 0.1*vh)
meas tran on_gp6 MIN v(xcore.gp6) FROM=0.5u TO=0.9u
meas tran of_gp6 MAX v(xcore.gp6) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp6 gt 0.9*vh)*(of_gp6 lt 0.1*vh)
meas tran on_gp7 MIN v(xcore.gp7) FROM=0.5u TO=0.9u
meas tran of_gp7 MAX v(xcore.gp7) FROM=1.2u TO=4u
let switches_ok = switches_ok + (on_gp7 gt 0.9*vh)*(of_gp7 lt 0.1*vh)
meas tran on_gn0 MIN v(xcore.gn0) FROM=1.5u TO=1.9u
meas tran of_gn0 MAX v(xcore.gn0) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn0 gt 0.9*vh)*(of_gn0 lt 0.1*vh)
meas tran on_gn1 MIN v(xcore.gn1) FROM=1.5u TO=1.9u
meas tran of_gn1 MAX v(xcore.gn1) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn1 gt 0.9*vh)*(of_gn1 lt 0.1*vh)
meas tran on_gn2 MIN v(xcore.gn2) FROM=1.5u TO=1.9u
meas tran of_gn2 MAX v(xcore.gn2) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn2 gt 0.9*vh)*(of_gn2 lt 0.1*vh)
meas tran on_gn3 MIN v(xcore.gn3) FROM=1.5u TO=1.9u
meas tran of_gn3 MAX v(xcore.gn3) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn3 gt 0.9*vh)*(of_gn3 lt 0.1*vh)
meas tran on_gn4 MIN v(xcore.gn4) FROM=1.5u TO=1.9u
meas tran of_gn4 MAX v(xcore.gn4) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn4 gt 0.9*vh)*(of_gn4 lt 0.1*vh)
meas tran on_gn5 MIN v(xcore.gn5) FROM=1.5u TO=1.9u
meas tran of_gn5 MAX v(xcore.gn5) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn5 gt 0.9*vh)*(of_gn5 lt 0.1*vh)
meas tran on_gn6 MIN v(xcore.gn6) FROM=1.5u TO=1.9u
meas tran of_gn6 MAX v(xcore.gn6) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn6 gt 0.9*vh)*(of_gn6 lt 0.1*vh)
meas tran on_gn7 MIN v(xcore.gn7) FROM=1.5u TO=1.9u
meas tran of_gn7 MAX v(xcore.gn7) FROM=2.2u TO=4u
let switches_ok = switches_ok + (on_gn7 gt 0.9*vh)*(of_gn7 lt 0.1*vh)
meas tran on_go0 MIN v(xcore.go0) FROM=2.5u TO=2.9u
meas tran of_go0 MAX v(xcore.go0) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go0 gt 0.9*vh)*(of_go0 lt 0.1*vh)
meas tran on_go1 MIN v(xcore.go1) FROM=2.5u TO=2.9u
meas tran of_go1 MAX v(xcore.go1) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go1 gt 0.9*vh)*(of_go1 lt 0.1*vh)
meas tran on_go2 MIN v(xcore.go2) FROM=2.5u TO=2.9u
meas tran of_go2 MAX v(xcore.go2) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go2 gt 0.9*vh)*(of_go2 lt 0.1*vh)
meas tran on_go3 MIN v(xcore.go3) FROM=2.5u TO=2.9u
meas tran of_go3 MAX v(xcore.go3) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go3 gt 0.9*vh)*(of_go3 lt 0.1*vh)
meas tran on_go4 MIN v(xcore.go4) FROM=2.5u TO=2.9u
meas tran of_go4 MAX v(xcore.go4) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go4 gt 0.9*vh)*(of_go4 lt 0.1*vh)
meas tran on_go5 MIN v(xcore.go5) FROM=2.5u TO=2.9u
meas tran of_go5 MAX v(xcore.go5) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go5 gt 0.9*vh)*(of_go5 lt 0.1*vh)
meas tran on_go6 MIN v(xcore.go6) FROM=2.5u TO=2.9u
meas tran of_go6 MAX v(xcore.go6) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go6 gt 0.9*vh)*(of_go6 lt 0.1*vh)
meas tran on_go7 MIN v(xcore.go7) FROM=2.5u TO=2.9u
meas tran of_go7 MAX v(xcore.go7) FROM=3.2u TO=4u
let switches_ok = switches_ok + (on_go7 gt 0.9*vh)*(of_go7 lt 0.1*vh)
print switches_ok
.endc
.end
