* phases: wilrot_phases through OFF, two TRIM cycles (TPH 0, 1) and three RUN cycles (units 0, 1, 2)
* Bench sources stand for the controller: MODE, TPH and the one-hot PTR change 1 ns after CLK's
* rise (its 50% point), with 1 ns edges, through 1 kohm. CLK 100 kHz, 5 ns edges, rises at 2, 12,
* 22, 32, 42, 52 us. Loads: 15 fF on each of the 24 unit enables (a core shifter's input inverter
* and 5 V pull-down gate), 50 fF on RST and TRM (reset cell gates), 10 fF on CMPCLK and VALID.
* Figures: gap_min_ns, the least time on one unit between an enable falling and an enable rising
* (every break at CLK rise and fall; in TRIM there is none), and RST falling to SN rising, SN falling to RST rising, RST
* to TRM and TRM to RST; valid_to_open_ns (VALID fall to the first SN/SO fall), rst_first_ns (RST
* fall to the first SP fall), i_phases_ua (average over the five cycles), and the feedback-unit
* check at each sampling instant (CLK rise - 10 ns): exactly one SO high (so_count_min/max = 1),
* moving by one unit a cycle (so_moves = 1), and no unit with two enables high (en_max = 1);
* trm_hold_v and sp_hold_v, the least levels of TRM and of unit 0's enables across the 12 us break.
* The B sources below are measurement helpers of the bench only.
.param vdd=1.8 vddh=5.0

vsup vdds 0 {vdd}
rsup vdds vdd 1
vss vss 0 0

vclk clks 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
rclk clks clk 1k

vm0 mode0s 0 pwl(0 0 2.0035u 0 2.0045u {vdd} 22.0035u {vdd} 22.0045u 0)
rm0 mode0s mode0 1k
vm1 mode1s 0 pwl(0 0 22.0035u 0 22.0045u {vdd})
rm1 mode1s mode1 1k
vtph tphs 0 pwl(0 0 12.0035u 0 12.0045u {vdd} 22.0035u {vdd} 22.0045u 0)
rtph tphs tph 1k
vp0 ptr0s 0 pwl(0 0 22.0035u 0 22.0045u {vdd} 32.0035u {vdd} 32.0045u 0)
rp0 ptr0s ptr0 1k
vp1 ptr1s 0 pwl(0 0 32.0035u 0 32.0045u {vdd} 42.0035u {vdd} 42.0045u 0)
rp1 ptr1s ptr1 1k
vp2 ptr2s 0 pwl(0 0 42.0035u 0 42.0045u {vdd} 52.0035u {vdd} 52.0045u 0)
rp2 ptr2s ptr2 1k
vp3 ptr3s 0 pwl(0 0 52.0035u 0 52.0045u {vdd})
rp3 ptr3s ptr3 1k
vp4 ptr4 0 0
vp5 ptr5 0 0
vp6 ptr6 0 0
vp7 ptr7 0 0

xdut vdd vss clk ptr0 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 mode0 mode1 tph
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ so0 so1 so2 so3 so4 so5 so6 so7 rst trm cmpclk valid
+ wilrot_phases

* loads
csp0 sp0 0 15f
csp1 sp1 0 15f
csp2 sp2 0 15f
csp3 sp3 0 15f
csp4 sp4 0 15f
csp5 sp5 0 15f
csp6 sp6 0 15f
csp7 sp7 0 15f
csn0 sn0 0 15f
csn1 sn1 0 15f
csn2 sn2 0 15f
csn3 sn3 0 15f
csn4 sn4 0 15f
csn5 sn5 0 15f
csn6 sn6 0 15f
csn7 sn7 0 15f
cso0 so0 0 15f
cso1 so1 0 15f
cso2 so2 0 15f
cso3 so3 0 15f
cso4 so4 0 15f
cso5 so5 0 15f
cso6 so6 0 15f
cso7 so7 0 15f
crst rst 0 50f
ctrm trm 0 50f
ccmp cmpclk 0 10f
cval valid 0 10f

* measurement helpers: enables of each unit summed, all SN, all SP, all SN and SO, SO count, SO index
bu0 u0 0 v=v(sp0)+v(sn0)+v(so0)
bu1 u1 0 v=v(sp1)+v(sn1)+v(so1)
bu2 u2 0 v=v(sp2)+v(sn2)+v(so2)
bu3 u3 0 v=v(sp3)+v(sn3)+v(so3)
bu4 u4 0 v=v(sp4)+v(sn4)+v(so4)
bu5 u5 0 v=v(sp5)+v(sn5)+v(so5)
bu6 u6 0 v=v(sp6)+v(sn6)+v(so6)
bu7 u7 0 v=v(sp7)+v(sn7)+v(so7)
bsn sn 0 v=v(sn0)+v(sn1)+v(sn2)+v(sn3)+v(sn4)+v(sn5)+v(sn6)+v(sn7)
bsp sp 0 v=v(sp0)+v(sp1)+v(sp2)+v(sp3)+v(sp4)+v(sp5)+v(sp6)+v(sp7)
bsno sno 0 v=v(sn)+v(so0)+v(so1)+v(so2)+v(so3)+v(so4)+v(so5)+v(so6)+v(so7)
bsoc soc 0 v=(v(so0)+v(so1)+v(so2)+v(so3)+v(so4)+v(so5)+v(so6)+v(so7))/{vdd}
bsoi soi 0 v=(1*v(so1)+2*v(so2)+3*v(so3)+4*v(so4)+5*v(so5)+6*v(so6)+7*v(so7))/{vdd}

.tran 10n 54u
.save v(clk) v(rst) v(trm) v(valid) v(sn) v(sp) v(sno) v(soc) v(soi) i(vsup) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7)

* unit gaps at each break of CLK rise (every unit opens and closes)
.meas tran g0_r22f when v(u0)='0.5*vdd' fall=1 td=22u
.meas tran g0_r22r when v(u0)='0.5*vdd' rise=1 td=22u
.meas tran g0_r22 param='g0_r22r-g0_r22f'
.meas tran g1_r22f when v(u1)='0.5*vdd' fall=1 td=22u
.meas tran g1_r22r when v(u1)='0.5*vdd' rise=1 td=22u
.meas tran g1_r22 param='g1_r22r-g1_r22f'
.meas tran g2_r22f when v(u2)='0.5*vdd' fall=1 td=22u
.meas tran g2_r22r when v(u2)='0.5*vdd' rise=1 td=22u
.meas tran g2_r22 param='g2_r22r-g2_r22f'
.meas tran g3_r22f when v(u3)='0.5*vdd' fall=1 td=22u
.meas tran g3_r22r when v(u3)='0.5*vdd' rise=1 td=22u
.meas tran g3_r22 param='g3_r22r-g3_r22f'
.meas tran g4_r22f when v(u4)='0.5*vdd' fall=1 td=22u
.meas tran g4_r22r when v(u4)='0.5*vdd' rise=1 td=22u
.meas tran g4_r22 param='g4_r22r-g4_r22f'
.meas tran g5_r22f when v(u5)='0.5*vdd' fall=1 td=22u
.meas tran g5_r22r when v(u5)='0.5*vdd' rise=1 td=22u
.meas tran g5_r22 param='g5_r22r-g5_r22f'
.meas tran g6_r22f when v(u6)='0.5*vdd' fall=1 td=22u
.meas tran g6_r22r when v(u6)='0.5*vdd' rise=1 td=22u
.meas tran g6_r22 param='g6_r22r-g6_r22f'
.meas tran g7_r22f when v(u7)='0.5*vdd' fall=1 td=22u
.meas tran g7_r22r when v(u7)='0.5*vdd' rise=1 td=22u
.meas tran g7_r22 param='g7_r22r-g7_r22f'
.meas tran g0_r32f when v(u0)='0.5*vdd' fall=1 td=32u
.meas tran g0_r32r when v(u0)='0.5*vdd' rise=1 td=32u
.meas tran g0_r32 param='g0_r32r-g0_r32f'
.meas tran g1_r32f when v(u1)='0.5*vdd' fall=1 td=32u
.meas tran g1_r32r when v(u1)='0.5*vdd' rise=1 td=32u
.meas tran g1_r32 param='g1_r32r-g1_r32f'
.meas tran g2_r32f when v(u2)='0.5*vdd' fall=1 td=32u
.meas tran g2_r32r when v(u2)='0.5*vdd' rise=1 td=32u
.meas tran g2_r32 param='g2_r32r-g2_r32f'
.meas tran g3_r32f when v(u3)='0.5*vdd' fall=1 td=32u
.meas tran g3_r32r when v(u3)='0.5*vdd' rise=1 td=32u
.meas tran g3_r32 param='g3_r32r-g3_r32f'
.meas tran g4_r32f when v(u4)='0.5*vdd' fall=1 td=32u
.meas tran g4_r32r when v(u4)='0.5*vdd' rise=1 td=32u
.meas tran g4_r32 param='g4_r32r-g4_r32f'
.meas tran g5_r32f when v(u5)='0.5*vdd' fall=1 td=32u
.meas tran g5_r32r when v(u5)='0.5*vdd' rise=1 td=32u
.meas tran g5_r32 param='g5_r32r-g5_r32f'
.meas tran g6_r32f when v(u6)='0.5*vdd' fall=1 td=32u
.meas tran g6_r32r when v(u6)='0.5*vdd' rise=1 td=32u
.meas tran g6_r32 param='g6_r32r-g6_r32f'
.meas tran g7_r32f when v(u7)='0.5*vdd' fall=1 td=32u
.meas tran g7_r32r when v(u7)='0.5*vdd' rise=1 td=32u
.meas tran g7_r32 param='g7_r32r-g7_r32f'
.meas tran g0_r42f when v(u0)='0.5*vdd' fall=1 td=42u
.meas tran g0_r42r when v(u0)='0.5*vdd' rise=1 td=42u
.meas tran g0_r42 param='g0_r42r-g0_r42f'
.meas tran g1_r42f when v(u1)='0.5*vdd' fall=1 td=42u
.meas tran g1_r42r when v(u1)='0.5*vdd' rise=1 td=42u
.meas tran g1_r42 param='g1_r42r-g1_r42f'
.meas tran g2_r42f when v(u2)='0.5*vdd' fall=1 td=42u
.meas tran g2_r42r when v(u2)='0.5*vdd' rise=1 td=42u
.meas tran g2_r42 param='g2_r42r-g2_r42f'
.meas tran g3_r42f when v(u3)='0.5*vdd' fall=1 td=42u
.meas tran g3_r42r when v(u3)='0.5*vdd' rise=1 td=42u
.meas tran g3_r42 param='g3_r42r-g3_r42f'
.meas tran g4_r42f when v(u4)='0.5*vdd' fall=1 td=42u
.meas tran g4_r42r when v(u4)='0.5*vdd' rise=1 td=42u
.meas tran g4_r42 param='g4_r42r-g4_r42f'
.meas tran g5_r42f when v(u5)='0.5*vdd' fall=1 td=42u
.meas tran g5_r42r when v(u5)='0.5*vdd' rise=1 td=42u
.meas tran g5_r42 param='g5_r42r-g5_r42f'
.meas tran g6_r42f when v(u6)='0.5*vdd' fall=1 td=42u
.meas tran g6_r42r when v(u6)='0.5*vdd' rise=1 td=42u
.meas tran g6_r42 param='g6_r42r-g6_r42f'
.meas tran g7_r42f when v(u7)='0.5*vdd' fall=1 td=42u
.meas tran g7_r42r when v(u7)='0.5*vdd' rise=1 td=42u
.meas tran g7_r42 param='g7_r42r-g7_r42f'
.meas tran g0_r52f when v(u0)='0.5*vdd' fall=1 td=52u
.meas tran g0_r52r when v(u0)='0.5*vdd' rise=1 td=52u
.meas tran g0_r52 param='g0_r52r-g0_r52f'
.meas tran g1_r52f when v(u1)='0.5*vdd' fall=1 td=52u
.meas tran g1_r52r when v(u1)='0.5*vdd' rise=1 td=52u
.meas tran g1_r52 param='g1_r52r-g1_r52f'
.meas tran g2_r52f when v(u2)='0.5*vdd' fall=1 td=52u
.meas tran g2_r52r when v(u2)='0.5*vdd' rise=1 td=52u
.meas tran g2_r52 param='g2_r52r-g2_r52f'
.meas tran g3_r52f when v(u3)='0.5*vdd' fall=1 td=52u
.meas tran g3_r52r when v(u3)='0.5*vdd' rise=1 td=52u
.meas tran g3_r52 param='g3_r52r-g3_r52f'
.meas tran g4_r52f when v(u4)='0.5*vdd' fall=1 td=52u
.meas tran g4_r52r when v(u4)='0.5*vdd' rise=1 td=52u
.meas tran g4_r52 param='g4_r52r-g4_r52f'
.meas tran g5_r52f when v(u5)='0.5*vdd' fall=1 td=52u
.meas tran g5_r52r when v(u5)='0.5*vdd' rise=1 td=52u
.meas tran g5_r52 param='g5_r52r-g5_r52f'
.meas tran g6_r52f when v(u6)='0.5*vdd' fall=1 td=52u
.meas tran g6_r52r when v(u6)='0.5*vdd' rise=1 td=52u
.meas tran g6_r52 param='g6_r52r-g6_r52f'
.meas tran g7_r52f when v(u7)='0.5*vdd' fall=1 td=52u
.meas tran g7_r52r when v(u7)='0.5*vdd' rise=1 td=52u
.meas tran g7_r52 param='g7_r52r-g7_r52f'
* unit gaps at CLK fall in RUN (all but the feedback unit: SP opens, SN closes)
.meas tran g1_f27f when v(u1)='0.5*vdd' fall=1 td=27u
.meas tran g1_f27r when v(u1)='0.5*vdd' rise=1 td=27u
.meas tran g1_f27 param='g1_f27r-g1_f27f'
.meas tran g2_f27f when v(u2)='0.5*vdd' fall=1 td=27u
.meas tran g2_f27r when v(u2)='0.5*vdd' rise=1 td=27u
.meas tran g2_f27 param='g2_f27r-g2_f27f'
.meas tran g3_f27f when v(u3)='0.5*vdd' fall=1 td=27u
.meas tran g3_f27r when v(u3)='0.5*vdd' rise=1 td=27u
.meas tran g3_f27 param='g3_f27r-g3_f27f'
.meas tran g4_f27f when v(u4)='0.5*vdd' fall=1 td=27u
.meas tran g4_f27r when v(u4)='0.5*vdd' rise=1 td=27u
.meas tran g4_f27 param='g4_f27r-g4_f27f'
.meas tran g5_f27f when v(u5)='0.5*vdd' fall=1 td=27u
.meas tran g5_f27r when v(u5)='0.5*vdd' rise=1 td=27u
.meas tran g5_f27 param='g5_f27r-g5_f27f'
.meas tran g6_f27f when v(u6)='0.5*vdd' fall=1 td=27u
.meas tran g6_f27r when v(u6)='0.5*vdd' rise=1 td=27u
.meas tran g6_f27 param='g6_f27r-g6_f27f'
.meas tran g7_f27f when v(u7)='0.5*vdd' fall=1 td=27u
.meas tran g7_f27r when v(u7)='0.5*vdd' rise=1 td=27u
.meas tran g7_f27 param='g7_f27r-g7_f27f'
.meas tran g0_f37f when v(u0)='0.5*vdd' fall=1 td=37u
.meas tran g0_f37r when v(u0)='0.5*vdd' rise=1 td=37u
.meas tran g0_f37 param='g0_f37r-g0_f37f'
.meas tran g2_f37f when v(u2)='0.5*vdd' fall=1 td=37u
.meas tran g2_f37r when v(u2)='0.5*vdd' rise=1 td=37u
.meas tran g2_f37 param='g2_f37r-g2_f37f'
.meas tran g3_f37f when v(u3)='0.5*vdd' fall=1 td=37u
.meas tran g3_f37r when v(u3)='0.5*vdd' rise=1 td=37u
.meas tran g3_f37 param='g3_f37r-g3_f37f'
.meas tran g4_f37f when v(u4)='0.5*vdd' fall=1 td=37u
.meas tran g4_f37r when v(u4)='0.5*vdd' rise=1 td=37u
.meas tran g4_f37 param='g4_f37r-g4_f37f'
.meas tran g5_f37f when v(u5)='0.5*vdd' fall=1 td=37u
.meas tran g5_f37r when v(u5)='0.5*vdd' rise=1 td=37u
.meas tran g5_f37 param='g5_f37r-g5_f37f'
.meas tran g6_f37f when v(u6)='0.5*vdd' fall=1 td=37u
.meas tran g6_f37r when v(u6)='0.5*vdd' rise=1 td=37u
.meas tran g6_f37 param='g6_f37r-g6_f37f'
.meas tran g7_f37f when v(u7)='0.5*vdd' fall=1 td=37u
.meas tran g7_f37r when v(u7)='0.5*vdd' rise=1 td=37u
.meas tran g7_f37 param='g7_f37r-g7_f37f'
.meas tran g0_f47f when v(u0)='0.5*vdd' fall=1 td=47u
.meas tran g0_f47r when v(u0)='0.5*vdd' rise=1 td=47u
.meas tran g0_f47 param='g0_f47r-g0_f47f'
.meas tran g1_f47f when v(u1)='0.5*vdd' fall=1 td=47u
.meas tran g1_f47r when v(u1)='0.5*vdd' rise=1 td=47u
.meas tran g1_f47 param='g1_f47r-g1_f47f'
.meas tran g3_f47f when v(u3)='0.5*vdd' fall=1 td=47u
.meas tran g3_f47r when v(u3)='0.5*vdd' rise=1 td=47u
.meas tran g3_f47 param='g3_f47r-g3_f47f'
.meas tran g4_f47f when v(u4)='0.5*vdd' fall=1 td=47u
.meas tran g4_f47r when v(u4)='0.5*vdd' rise=1 td=47u
.meas tran g4_f47 param='g4_f47r-g4_f47f'
.meas tran g5_f47f when v(u5)='0.5*vdd' fall=1 td=47u
.meas tran g5_f47r when v(u5)='0.5*vdd' rise=1 td=47u
.meas tran g5_f47 param='g5_f47r-g5_f47f'
.meas tran g6_f47f when v(u6)='0.5*vdd' fall=1 td=47u
.meas tran g6_f47r when v(u6)='0.5*vdd' rise=1 td=47u
.meas tran g6_f47 param='g6_f47r-g6_f47f'
.meas tran g7_f47f when v(u7)='0.5*vdd' fall=1 td=47u
.meas tran g7_f47r when v(u7)='0.5*vdd' rise=1 td=47u
.meas tran g7_f47 param='g7_f47r-g7_f47f'
* reset cell: RST to TRM at 7 us (TPH 0), TRM to RST at 22 us (TRIM to RUN)
.meas tran t_rst7 when v(rst)='0.5*vdd' fall=1 td=7u
.meas tran t_trm7 when v(trm)='0.5*vdd' rise=1 td=7u
.meas tran g_rt7 param='t_trm7-t_rst7'
.meas tran t_trf22 when v(trm)='0.5*vdd' fall=1 td=22u
.meas tran t_rsr22 when v(rst)='0.5*vdd' rise=1 td=22u
.meas tran g_tr22 param='t_rsr22-t_trf22'
* RST falling to the first SN rising (CLK fall), the last SN falling to RST rising (CLK rise)
.meas tran t_rstf27 when v(rst)='0.5*vdd' fall=1 td=27u
.meas tran t_snr27 when v(sn)='0.5*vdd' rise=1 td=27u
.meas tran g_rs27 param='t_snr27-t_rstf27'
.meas tran t_rstf37 when v(rst)='0.5*vdd' fall=1 td=37u
.meas tran t_snr37 when v(sn)='0.5*vdd' rise=1 td=37u
.meas tran g_rs37 param='t_snr37-t_rstf37'
.meas tran t_rstf47 when v(rst)='0.5*vdd' fall=1 td=47u
.meas tran t_snr47 when v(sn)='0.5*vdd' rise=1 td=47u
.meas tran g_rs47 param='t_snr47-t_rstf47'
.meas tran t_snf32 when v(sn)='0.5*vdd' fall=1 td=32u
.meas tran t_rstr32 when v(rst)='0.5*vdd' rise=1 td=32u
.meas tran g_sr32 param='t_rstr32-t_snf32'
.meas tran t_snf42 when v(sn)='0.5*vdd' fall=1 td=42u
.meas tran t_rstr42 when v(rst)='0.5*vdd' rise=1 td=42u
.meas tran g_sr42 param='t_rstr42-t_snf42'
.meas tran t_snf52 when v(sn)='0.5*vdd' fall=1 td=52u
.meas tran t_rstr52 when v(rst)='0.5*vdd' rise=1 td=52u
.meas tran g_sr52 param='t_rstr52-t_snf52'
.meas tran gmin1 param='min(min(min(min(min(min(min(g0_r22,g1_r22),g2_r22),g3_r22),g4_r22),g5_r22),g6_r22),g7_r22)'
.meas tran gmin2 param='min(min(min(min(min(min(min(g0_r32,g1_r32),g2_r32),g3_r32),g4_r32),g5_r32),g6_r32),g7_r32)'
.meas tran gmin3 param='min(min(min(min(min(min(min(g0_r42,g1_r42),g2_r42),g3_r42),g4_r42),g5_r42),g6_r42),g7_r42)'
.meas tran gmin4 param='min(min(min(min(min(min(min(g0_r52,g1_r52),g2_r52),g3_r52),g4_r52),g5_r52),g6_r52),g7_r52)'
.meas tran gmin5 param='min(min(min(min(min(min(min(g1_f27,g2_f27),g3_f27),g4_f27),g5_f27),g6_f27),g7_f27),g0_f37)'
.meas tran gmin6 param='min(min(min(min(min(min(min(g2_f37,g3_f37),g4_f37),g5_f37),g6_f37),g7_f37),g0_f47),g1_f47)'
.meas tran gmin7 param='min(min(min(min(min(min(min(g3_f47,g4_f47),g5_f47),g6_f47),g7_f47),g_rt7),g_tr22),g_tr22)'
.meas tran gmin8 param='min(min(min(min(min(g_rs27,g_rs37),g_rs47),g_sr32),g_sr42),g_sr52)'
.meas tran gap_min_ns param='1e9*min(min(min(min(min(min(min(gmin1,gmin2),gmin3),gmin4),gmin5),gmin6),gmin7),gmin8)'
* TRIM holds every SP and TRM closed through the break between the two cycles of a bit (12 us):
* the least level of TRM and of unit 0's enable sum there, in V (about vdd when held)
.meas tran trm_hold_v min v(trm) from=11.9u to=12.5u
.meas tran sp_hold_v min v(u0) from=11.9u to=12.5u

* VALID fall to the first SN/SO fall (8 enables high in phi2)
.meas tran t_vf32 when v(valid)='0.5*vdd' fall=1 td=32u
.meas tran t_of32 when v(sno)='7.5*vdd' fall=1 td=32u
.meas tran vo32 param='t_of32-t_vf32'
.meas tran t_vf42 when v(valid)='0.5*vdd' fall=1 td=42u
.meas tran t_of42 when v(sno)='7.5*vdd' fall=1 td=42u
.meas tran vo42 param='t_of42-t_vf42'
.meas tran t_vf52 when v(valid)='0.5*vdd' fall=1 td=52u
.meas tran t_of52 when v(sno)='7.5*vdd' fall=1 td=52u
.meas tran vo52 param='t_of52-t_vf52'
.meas tran valid_to_open_ns param='1e9*min(min(vo32,vo42),vo52)'
* RST fall to the first SP fall at CLK fall (7 SP high in phi1)
.meas tran t_spf27 when v(sp)='6.5*vdd' fall=1 td=27u
.meas tran rf27 param='t_spf27-t_rstf27'
.meas tran t_spf37 when v(sp)='6.5*vdd' fall=1 td=37u
.meas tran rf37 param='t_spf37-t_rstf37'
.meas tran t_spf47 when v(sp)='6.5*vdd' fall=1 td=47u
.meas tran rf47 param='t_spf47-t_rstf47'
.meas tran rst_first_ns param='1e9*min(min(rf27,rf37),rf47)'

* feedback unit at each sampling instant (CLK rise - 10 ns): one SO, index 0, 1, 2; VALID high
.meas tran soc32 find v(soc) at=31992.5n
.meas tran soi32 find v(soi) at=31992.5n
.meas tran val32 find v(valid) at=31992.5n
.meas tran soc42 find v(soc) at=41992.5n
.meas tran soi42 find v(soi) at=41992.5n
.meas tran val42 find v(valid) at=41992.5n
.meas tran soc52 find v(soc) at=51992.5n
.meas tran soi52 find v(soi) at=51992.5n
.meas tran val52 find v(valid) at=51992.5n
.meas tran so_count_min param='min(min(soc32,soc42),soc52)'
.meas tran so_count_max param='max(max(soc32,soc42),soc52)'
.meas tran so_moves param='(abs(soi32)<0.05 && abs(soi42-1)<0.05 && abs(soi52-2)<0.05) ? 1 : 0'
.meas tran valid_at_sample param='min(min(val32,val42),val52)/vdd'
* at most one enable high on any unit, over the whole run (1 = no overlap)
.meas tran umax0 max v(u0) from=1u to=54u
.meas tran umax1 max v(u1) from=1u to=54u
.meas tran umax2 max v(u2) from=1u to=54u
.meas tran umax3 max v(u3) from=1u to=54u
.meas tran umax4 max v(u4) from=1u to=54u
.meas tran umax5 max v(u5) from=1u to=54u
.meas tran umax6 max v(u6) from=1u to=54u
.meas tran umax7 max v(u7) from=1u to=54u
.meas tran en_max param='max(max(max(umax0,umax1),max(umax2,umax3)),max(max(umax4,umax5),max(umax6,umax7)))/vdd'

* average current over five whole cycles (vsup's current is negative when it supplies)
.meas tran i_avg avg i(vsup) from=2u to=52u
.meas tran i_phases_ua param='-1e6*i_avg'
.end
