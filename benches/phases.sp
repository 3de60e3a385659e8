* Wilrot phases bench
.param vdd=1.8 vddh=5.0

vsup vdds 0 {vdd}
rsup vdds vdd 1
vsul vdls 0 {vdd}
rsul vdls vddl 1
vsuh vdhs 0 {vddh}
rsuh vdhs vddh 1
vss vss 0 0
voff off 0 0
vhalf half 0 0.5
vcin cin 0 0.51

* CLK 100 kHz, 5 ns edges, rises at 2, 12, ... 242 us; the controller's lines 1 ns after each rise
vclk clks 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
rclk clks clk 1k

* ---- controller: OFF, TRIM (one bit), RUN PTR0..PTR3 to 54 us, then three resets (E-2) ----
* RST_N low forces MODE to OFF and clears PTR and TPH at once (1 ns edges, from RST_N's half);
* the mode leaves OFF at the third CLK rise after release: one TRIM bit cycle (TPH 1), the last
* TRIM cycle (TPH 0), then RUN from PTR0. Bits 3 to 0 are left out: the block sees every bit alike.
* A: 54.5 us, CLK high (phi1 of PTR3), release 59.5 us, TRIM at 82 us, RUN at 102 us
* B: 119.5 us, CLK low (phi2 of PTR1), release 124.5 us, TRIM at 152 us, RUN at 172 us
* C: inside the latch window after the CLK rise at 182 us (PTR1), release 189.5 us, TRIM at
*    212 us, RUN at 232 us
vm0 mode0s 0 pwl(0 0 2.0035u 0 2.0045u {vdd} 22.0035u {vdd} 22.0045u 0
+ 82.0035u 0 82.0045u {vdd} 102.0035u {vdd} 102.0045u 0 152.0035u 0 152.0045u {vdd} 172.0035u {vdd}
+ 172.0045u 0 212.0035u 0 212.0045u {vdd} 232.0035u {vdd} 232.0045u 0)
rm0 mode0s mode0 1k
vm1 m1p 0 pwl(0 0 22.0035u 0 22.0045u {vdd} 54.5u {vdd} 54.501u 0 102.0035u 0 102.0045u {vdd}
+ 119.5u {vdd} 119.501u 0 172.0035u 0 172.0045u {vdd} 189.5u {vdd} 189.501u 0 232.0035u 0
+ 232.0045u {vdd})
rm1p m1p mode1s 1
rm1 mode1s mode1 1k
vtph tphs 0 pwl(0 0 2.0035u 0 2.0045u {vdd} 12.0035u {vdd} 12.0045u 0
+ 82.0035u 0 82.0045u {vdd} 92.0035u {vdd} 92.0045u 0 152.0035u 0 152.0045u {vdd} 162.0035u {vdd}
+ 162.0045u 0 212.0035u 0 212.0045u {vdd} 222.0035u {vdd} 222.0045u 0)
rtph tphs tph 1k
vp0 ptr0s 0 pwl(0 0 22.0035u 0 22.0045u {vdd} 32.0035u {vdd} 32.0045u 0
+ 102.0035u 0 102.0045u {vdd} 112.0035u {vdd} 112.0045u 0 172.0035u 0 172.0045u {vdd} 182.0035u {vdd}
+ 182.0045u 0 232.0035u 0 232.0045u {vdd} 242.0035u {vdd} 242.0045u 0)
rp0 ptr0s ptr0 1k
vp1 p1p 0 pwl(0 0 32.0035u 0 32.0045u {vdd} 42.0035u {vdd} 42.0045u 0
+ 112.0035u 0 112.0045u {vdd} 119.5u {vdd} 119.501u 0 182.0035u 0 182.0045u {vdd} 189.5u {vdd}
+ 189.501u 0 242.0035u 0 242.0045u {vdd})
rp1p p1p ptr1s 1
rp1 ptr1s ptr1 1k
vp2 ptr2s 0 pwl(0 0 42.0035u 0 42.0045u {vdd} 52.0035u {vdd} 52.0045u 0)
rp2 ptr2s ptr2 1k
vp3 ptr3s 0 pwl(0 0 52.0035u 0 52.0045u {vdd} 54.5u {vdd} 54.501u 0)
rp3 ptr3s ptr3 1k
* RST_N, read by the measurement only: the reset instant is its fall through VDD/2
vrn rnp 0 pwl(0 {vdd} 54.4995u {vdd} 54.5005u 0 59.5u 0 59.501u {vdd} 119.4995u {vdd} 119.5005u 0
+ 124.5u 0 124.501u {vdd})
rrn rnp rst_n 1k
* reset C follows the circuit: the window's timing moves 2x over the corners, so no fixed instant
* lies inside it everywhere. Switches, not behavioural sources: a set-reset latch QRC, armed by CW
* after 182.1 us, set by the window (GD) through 10 kohm into 1 pF and held by itself until CW falls
* at 189.5 us; QRC pulls MODE1, PTR1 and the RST_N marker to VSS through 10 ohm (against their
* 1 kohm) about 9 ns after GD's rise, inside a window of 39 to 64 ns.
vcw cw 0 pwl(0 0 182.1u 0 182.1001u 1 189.5u 1 189.501u 0)
vqh qh 0 8
scwa qh qa cw 0 swarm
scgd qa qrc xdut.gd 0 swwin
scho qa qrc qrc 0 swhold
rq qrc 0 100k
cq qrc 0 1p
sfm1 mode1 0 qrc 0 swforce
sfp1 ptr1 0 qrc 0 swforce
sfrn rst_n 0 qrc 0 swforce
.model swarm sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model swwin sw vt={0.5*vdd} vh=0.05 ron=10k roff=1e12
.model swhold sw vt=4.5 vh=0.5 ron=10k roff=1e12
.model swforce sw vt=4 vh=0.5 ron=10 roff=1e12
vp4 ptr4 0 0
vp5 ptr5 0 0
vp6 ptr6 0 0
vp7 ptr7 0 0

* latches from OFF, as the controller's reset leaves them: the bench enters TRIM at the first CLK
* rise, before any window could latch OFF (in the product OFF lasts three rises)
.ic v(xdut.m0l)=0 v(xdut.m0b)={vdd} v(xdut.m1l)=0 v(xdut.m1b)={vdd} v(xdut.tpl)=0 v(xdut.tpb)={vdd}
+ v(xdut.l0)=0 v(xdut.lb0)={vdd} v(xdut.l1)=0 v(xdut.lb1)={vdd} v(xdut.l2)=0 v(xdut.lb2)={vdd}
+ v(xdut.l3)=0 v(xdut.lb3)={vdd} v(xdut.l4)=0 v(xdut.lb4)={vdd} v(xdut.l5)=0 v(xdut.lb5)={vdd}
+ v(xdut.l6)=0 v(xdut.lb6)={vdd} v(xdut.l7)=0 v(xdut.lb7)={vdd}

xdut vdd vss clk ptr0 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 mode0 mode1 tph
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ so0 so1 so2 so3 so4 so5 so6 so7 rst trm cmpclk valid
+ wilrot_phases

* loads: the core's shifters, the reset cell, the comparator (own VDD source, so vsup is the block's)
xlsp0 vddl vddh vss sp0 off gp0 gpb0 wilrot_ls
xlsp1 vddl vddh vss sp1 off gp1 gpb1 wilrot_ls
xlsp2 vddl vddh vss sp2 off gp2 gpb2 wilrot_ls
xlsp3 vddl vddh vss sp3 off gp3 gpb3 wilrot_ls
xlsp4 vddl vddh vss sp4 off gp4 gpb4 wilrot_ls
xlsp5 vddl vddh vss sp5 off gp5 gpb5 wilrot_ls
xlsp6 vddl vddh vss sp6 off gp6 gpb6 wilrot_ls
xlsp7 vddl vddh vss sp7 off gp7 gpb7 wilrot_ls
xlsn0 vddl vddh vss sn0 off gn0 gnb0 wilrot_ls
xlsn1 vddl vddh vss sn1 off gn1 gnb1 wilrot_ls
xlsn2 vddl vddh vss sn2 off gn2 gnb2 wilrot_ls
xlsn3 vddl vddh vss sn3 off gn3 gnb3 wilrot_ls
xlsn4 vddl vddh vss sn4 off gn4 gnb4 wilrot_ls
xlsn5 vddl vddh vss sn5 off gn5 gnb5 wilrot_ls
xlsn6 vddl vddh vss sn6 off gn6 gnb6 wilrot_ls
xlsn7 vddl vddh vss sn7 off gn7 gnb7 wilrot_ls
xlso0 vddl vddh vss so0 off go0 gob0 wilrot_ls
xlso1 vddl vddh vss so1 off go1 gob1 wilrot_ls
xlso2 vddl vddh vss so2 off go2 gob2 wilrot_ls
xlso3 vddl vddh vss so3 off go3 gob3 wilrot_ls
xlso4 vddl vddh vss so4 off go4 gob4 wilrot_ls
xlso5 vddl vddh vss so5 off go5 gob5 wilrot_ls
xlso6 vddl vddh vss so6 off go6 gob6 wilrot_ls
xlso7 vddl vddh vss so7 off go7 gob7 wilrot_ls
xrst vddl vss half half half rst trm wilrot_reset
xcmp vddl vss cin half cmpclk q wilrot_comp
cval valid 0 10f

* measurement helpers: each unit's three gates after the shifters, summed and counted (on above half
* of VDDH); logic sums of SN, SP, SN and SO
bu0 u0 0 v=v(gp0)+v(gn0)+v(go0)
bu1 u1 0 v=v(gp1)+v(gn1)+v(go1)
bu2 u2 0 v=v(gp2)+v(gn2)+v(go2)
bu3 u3 0 v=v(gp3)+v(gn3)+v(go3)
bu4 u4 0 v=v(gp4)+v(gn4)+v(go4)
bu5 u5 0 v=v(gp5)+v(gn5)+v(go5)
bu6 u6 0 v=v(gp6)+v(gn6)+v(go6)
bu7 u7 0 v=v(gp7)+v(gn7)+v(go7)
bc0 c0 0 v=(v(gp0)>0.5*{vddh} ? 1 : 0)+(v(gn0)>0.5*{vddh} ? 1 : 0)+(v(go0)>0.5*{vddh} ? 1 : 0)
bc1 c1 0 v=(v(gp1)>0.5*{vddh} ? 1 : 0)+(v(gn1)>0.5*{vddh} ? 1 : 0)+(v(go1)>0.5*{vddh} ? 1 : 0)
bc2 c2 0 v=(v(gp2)>0.5*{vddh} ? 1 : 0)+(v(gn2)>0.5*{vddh} ? 1 : 0)+(v(go2)>0.5*{vddh} ? 1 : 0)
bc3 c3 0 v=(v(gp3)>0.5*{vddh} ? 1 : 0)+(v(gn3)>0.5*{vddh} ? 1 : 0)+(v(go3)>0.5*{vddh} ? 1 : 0)
bc4 c4 0 v=(v(gp4)>0.5*{vddh} ? 1 : 0)+(v(gn4)>0.5*{vddh} ? 1 : 0)+(v(go4)>0.5*{vddh} ? 1 : 0)
bc5 c5 0 v=(v(gp5)>0.5*{vddh} ? 1 : 0)+(v(gn5)>0.5*{vddh} ? 1 : 0)+(v(go5)>0.5*{vddh} ? 1 : 0)
bc6 c6 0 v=(v(gp6)>0.5*{vddh} ? 1 : 0)+(v(gn6)>0.5*{vddh} ? 1 : 0)+(v(go6)>0.5*{vddh} ? 1 : 0)
bc7 c7 0 v=(v(gp7)>0.5*{vddh} ? 1 : 0)+(v(gn7)>0.5*{vddh} ? 1 : 0)+(v(go7)>0.5*{vddh} ? 1 : 0)
bsn sn 0 v=v(sn0)+v(sn1)+v(sn2)+v(sn3)+v(sn4)+v(sn5)+v(sn6)+v(sn7)
bsp sp 0 v=v(sp0)+v(sp1)+v(sp2)+v(sp3)+v(sp4)+v(sp5)+v(sp6)+v(sp7)
bsno sno 0 v=v(sn)+v(so0)+v(so1)+v(so2)+v(so3)+v(so4)+v(so5)+v(so6)+v(so7)
bsoc soc 0 v=(v(so0)+v(so1)+v(so2)+v(so3)+v(so4)+v(so5)+v(so6)+v(so7))/{vdd}
bsoi soi 0 v=(1*v(so1)+2*v(so2)+3*v(so3)+4*v(so4)+5*v(so5)+6*v(so6)+7*v(so7))/{vdd}
bgo gos 0 v=v(go0)+v(go1)+v(go2)+v(go3)+v(go4)+v(go5)+v(go6)+v(go7)
* the OTA's loop open: RST off and no OUT switch on
blop lop 0 v=(v(rst)<0.5*{vdd} && v(gos)<0.5*{vddh}) ? 1 : 0
bov ov 0 v=min(v(rst),v(trm))

.tran 10n 245u
.save v(clk) v(rst) v(trm) v(valid) v(cmpclk) v(sn) v(sp) v(sno) v(soc) v(soi) i(vsup) v(lop) v(ov)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(xdut.c0) v(xdut.c1) v(xdut.c2)
* reset and restart (benches/phases_restart.py reads run.raw)
.save v(rst_n) v(mode0) v(xdut.gn)
+ v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7)
+ v(gn0) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7)
+ v(go0) v(go1) v(go2) v(go3) v(go4) v(go5) v(go6) v(go7)

* bottom-plate gaps after the shifters (10% of VDDH, as the gain bench reads them): every unit at
* each CLK rise, every unit but the feedback one at each CLK fall of RUN
.meas tran g0_r22f when v(u0)='0.1*vddh' fall=1 td=22u
.meas tran g0_r22r when v(u0)='0.1*vddh' rise=1 td=22u
.meas tran g0_r22 param='g0_r22r-g0_r22f'
.meas tran g1_r22f when v(u1)='0.1*vddh' fall=1 td=22u
.meas tran g1_r22r when v(u1)='0.1*vddh' rise=1 td=22u
.meas tran g1_r22 param='g1_r22r-g1_r22f'
.meas tran g2_r22f when v(u2)='0.1*vddh' fall=1 td=22u
.meas tran g2_r22r when v(u2)='0.1*vddh' rise=1 td=22u
.meas tran g2_r22 param='g2_r22r-g2_r22f'
.meas tran g3_r22f when v(u3)='0.1*vddh' fall=1 td=22u
.meas tran g3_r22r when v(u3)='0.1*vddh' rise=1 td=22u
.meas tran g3_r22 param='g3_r22r-g3_r22f'
.meas tran g4_r22f when v(u4)='0.1*vddh' fall=1 td=22u
.meas tran g4_r22r when v(u4)='0.1*vddh' rise=1 td=22u
.meas tran g4_r22 param='g4_r22r-g4_r22f'
.meas tran g5_r22f when v(u5)='0.1*vddh' fall=1 td=22u
.meas tran g5_r22r when v(u5)='0.1*vddh' rise=1 td=22u
.meas tran g5_r22 param='g5_r22r-g5_r22f'
.meas tran g6_r22f when v(u6)='0.1*vddh' fall=1 td=22u
.meas tran g6_r22r when v(u6)='0.1*vddh' rise=1 td=22u
.meas tran g6_r22 param='g6_r22r-g6_r22f'
.meas tran g7_r22f when v(u7)='0.1*vddh' fall=1 td=22u
.meas tran g7_r22r when v(u7)='0.1*vddh' rise=1 td=22u
.meas tran g7_r22 param='g7_r22r-g7_r22f'
.meas tran g0_r32f when v(u0)='0.1*vddh' fall=1 td=32u
.meas tran g0_r32r when v(u0)='0.1*vddh' rise=1 td=32u
.meas tran g0_r32 param='g0_r32r-g0_r32f'
.meas tran g1_r32f when v(u1)='0.1*vddh' fall=1 td=32u
.meas tran g1_r32r when v(u1)='0.1*vddh' rise=1 td=32u
.meas tran g1_r32 param='g1_r32r-g1_r32f'
.meas tran g2_r32f when v(u2)='0.1*vddh' fall=1 td=32u
.meas tran g2_r32r when v(u2)='0.1*vddh' rise=1 td=32u
.meas tran g2_r32 param='g2_r32r-g2_r32f'
.meas tran g3_r32f when v(u3)='0.1*vddh' fall=1 td=32u
.meas tran g3_r32r when v(u3)='0.1*vddh' rise=1 td=32u
.meas tran g3_r32 param='g3_r32r-g3_r32f'
.meas tran g4_r32f when v(u4)='0.1*vddh' fall=1 td=32u
.meas tran g4_r32r when v(u4)='0.1*vddh' rise=1 td=32u
.meas tran g4_r32 param='g4_r32r-g4_r32f'
.meas tran g5_r32f when v(u5)='0.1*vddh' fall=1 td=32u
.meas tran g5_r32r when v(u5)='0.1*vddh' rise=1 td=32u
.meas tran g5_r32 param='g5_r32r-g5_r32f'
.meas tran g6_r32f when v(u6)='0.1*vddh' fall=1 td=32u
.meas tran g6_r32r when v(u6)='0.1*vddh' rise=1 td=32u
.meas tran g6_r32 param='g6_r32r-g6_r32f'
.meas tran g7_r32f when v(u7)='0.1*vddh' fall=1 td=32u
.meas tran g7_r32r when v(u7)='0.1*vddh' rise=1 td=32u
.meas tran g7_r32 param='g7_r32r-g7_r32f'
.meas tran g0_r42f when v(u0)='0.1*vddh' fall=1 td=42u
.meas tran g0_r42r when v(u0)='0.1*vddh' rise=1 td=42u
.meas tran g0_r42 param='g0_r42r-g0_r42f'
.meas tran g1_r42f when v(u1)='0.1*vddh' fall=1 td=42u
.meas tran g1_r42r when v(u1)='0.1*vddh' rise=1 td=42u
.meas tran g1_r42 param='g1_r42r-g1_r42f'
.meas tran g2_r42f when v(u2)='0.1*vddh' fall=1 td=42u
.meas tran g2_r42r when v(u2)='0.1*vddh' rise=1 td=42u
.meas tran g2_r42 param='g2_r42r-g2_r42f'
.meas tran g3_r42f when v(u3)='0.1*vddh' fall=1 td=42u
.meas tran g3_r42r when v(u3)='0.1*vddh' rise=1 td=42u
.meas tran g3_r42 param='g3_r42r-g3_r42f'
.meas tran g4_r42f when v(u4)='0.1*vddh' fall=1 td=42u
.meas tran g4_r42r when v(u4)='0.1*vddh' rise=1 td=42u
.meas tran g4_r42 param='g4_r42r-g4_r42f'
.meas tran g5_r42f when v(u5)='0.1*vddh' fall=1 td=42u
.meas tran g5_r42r when v(u5)='0.1*vddh' rise=1 td=42u
.meas tran g5_r42 param='g5_r42r-g5_r42f'
.meas tran g6_r42f when v(u6)='0.1*vddh' fall=1 td=42u
.meas tran g6_r42r when v(u6)='0.1*vddh' rise=1 td=42u
.meas tran g6_r42 param='g6_r42r-g6_r42f'
.meas tran g7_r42f when v(u7)='0.1*vddh' fall=1 td=42u
.meas tran g7_r42r when v(u7)='0.1*vddh' rise=1 td=42u
.meas tran g7_r42 param='g7_r42r-g7_r42f'
.meas tran g0_r52f when v(u0)='0.1*vddh' fall=1 td=52u
.meas tran g0_r52r when v(u0)='0.1*vddh' rise=1 td=52u
.meas tran g0_r52 param='g0_r52r-g0_r52f'
.meas tran g1_r52f when v(u1)='0.1*vddh' fall=1 td=52u
.meas tran g1_r52r when v(u1)='0.1*vddh' rise=1 td=52u
.meas tran g1_r52 param='g1_r52r-g1_r52f'
.meas tran g2_r52f when v(u2)='0.1*vddh' fall=1 td=52u
.meas tran g2_r52r when v(u2)='0.1*vddh' rise=1 td=52u
.meas tran g2_r52 param='g2_r52r-g2_r52f'
.meas tran g3_r52f when v(u3)='0.1*vddh' fall=1 td=52u
.meas tran g3_r52r when v(u3)='0.1*vddh' rise=1 td=52u
.meas tran g3_r52 param='g3_r52r-g3_r52f'
.meas tran g4_r52f when v(u4)='0.1*vddh' fall=1 td=52u
.meas tran g4_r52r when v(u4)='0.1*vddh' rise=1 td=52u
.meas tran g4_r52 param='g4_r52r-g4_r52f'
.meas tran g5_r52f when v(u5)='0.1*vddh' fall=1 td=52u
.meas tran g5_r52r when v(u5)='0.1*vddh' rise=1 td=52u
.meas tran g5_r52 param='g5_r52r-g5_r52f'
.meas tran g6_r52f when v(u6)='0.1*vddh' fall=1 td=52u
.meas tran g6_r52r when v(u6)='0.1*vddh' rise=1 td=52u
.meas tran g6_r52 param='g6_r52r-g6_r52f'
.meas tran g7_r52f when v(u7)='0.1*vddh' fall=1 td=52u
.meas tran g7_r52r when v(u7)='0.1*vddh' rise=1 td=52u
.meas tran g7_r52 param='g7_r52r-g7_r52f'
.meas tran g1_f27f when v(u1)='0.1*vddh' fall=1 td=27u
.meas tran g1_f27r when v(u1)='0.1*vddh' rise=1 td=27u
.meas tran g1_f27 param='g1_f27r-g1_f27f'
.meas tran g2_f27f when v(u2)='0.1*vddh' fall=1 td=27u
.meas tran g2_f27r when v(u2)='0.1*vddh' rise=1 td=27u
.meas tran g2_f27 param='g2_f27r-g2_f27f'
.meas tran g3_f27f when v(u3)='0.1*vddh' fall=1 td=27u
.meas tran g3_f27r when v(u3)='0.1*vddh' rise=1 td=27u
.meas tran g3_f27 param='g3_f27r-g3_f27f'
.meas tran g4_f27f when v(u4)='0.1*vddh' fall=1 td=27u
.meas tran g4_f27r when v(u4)='0.1*vddh' rise=1 td=27u
.meas tran g4_f27 param='g4_f27r-g4_f27f'
.meas tran g5_f27f when v(u5)='0.1*vddh' fall=1 td=27u
.meas tran g5_f27r when v(u5)='0.1*vddh' rise=1 td=27u
.meas tran g5_f27 param='g5_f27r-g5_f27f'
.meas tran g6_f27f when v(u6)='0.1*vddh' fall=1 td=27u
.meas tran g6_f27r when v(u6)='0.1*vddh' rise=1 td=27u
.meas tran g6_f27 param='g6_f27r-g6_f27f'
.meas tran g7_f27f when v(u7)='0.1*vddh' fall=1 td=27u
.meas tran g7_f27r when v(u7)='0.1*vddh' rise=1 td=27u
.meas tran g7_f27 param='g7_f27r-g7_f27f'
.meas tran g0_f37f when v(u0)='0.1*vddh' fall=1 td=37u
.meas tran g0_f37r when v(u0)='0.1*vddh' rise=1 td=37u
.meas tran g0_f37 param='g0_f37r-g0_f37f'
.meas tran g2_f37f when v(u2)='0.1*vddh' fall=1 td=37u
.meas tran g2_f37r when v(u2)='0.1*vddh' rise=1 td=37u
.meas tran g2_f37 param='g2_f37r-g2_f37f'
.meas tran g3_f37f when v(u3)='0.1*vddh' fall=1 td=37u
.meas tran g3_f37r when v(u3)='0.1*vddh' rise=1 td=37u
.meas tran g3_f37 param='g3_f37r-g3_f37f'
.meas tran g4_f37f when v(u4)='0.1*vddh' fall=1 td=37u
.meas tran g4_f37r when v(u4)='0.1*vddh' rise=1 td=37u
.meas tran g4_f37 param='g4_f37r-g4_f37f'
.meas tran g5_f37f when v(u5)='0.1*vddh' fall=1 td=37u
.meas tran g5_f37r when v(u5)='0.1*vddh' rise=1 td=37u
.meas tran g5_f37 param='g5_f37r-g5_f37f'
.meas tran g6_f37f when v(u6)='0.1*vddh' fall=1 td=37u
.meas tran g6_f37r when v(u6)='0.1*vddh' rise=1 td=37u
.meas tran g6_f37 param='g6_f37r-g6_f37f'
.meas tran g7_f37f when v(u7)='0.1*vddh' fall=1 td=37u
.meas tran g7_f37r when v(u7)='0.1*vddh' rise=1 td=37u
.meas tran g7_f37 param='g7_f37r-g7_f37f'
.meas tran g0_f47f when v(u0)='0.1*vddh' fall=1 td=47u
.meas tran g0_f47r when v(u0)='0.1*vddh' rise=1 td=47u
.meas tran g0_f47 param='g0_f47r-g0_f47f'
.meas tran g1_f47f when v(u1)='0.1*vddh' fall=1 td=47u
.meas tran g1_f47r when v(u1)='0.1*vddh' rise=1 td=47u
.meas tran g1_f47 param='g1_f47r-g1_f47f'
.meas tran g3_f47f when v(u3)='0.1*vddh' fall=1 td=47u
.meas tran g3_f47r when v(u3)='0.1*vddh' rise=1 td=47u
.meas tran g3_f47 param='g3_f47r-g3_f47f'
.meas tran g4_f47f when v(u4)='0.1*vddh' fall=1 td=47u
.meas tran g4_f47r when v(u4)='0.1*vddh' rise=1 td=47u
.meas tran g4_f47 param='g4_f47r-g4_f47f'
.meas tran g5_f47f when v(u5)='0.1*vddh' fall=1 td=47u
.meas tran g5_f47r when v(u5)='0.1*vddh' rise=1 td=47u
.meas tran g5_f47 param='g5_f47r-g5_f47f'
.meas tran g6_f47f when v(u6)='0.1*vddh' fall=1 td=47u
.meas tran g6_f47r when v(u6)='0.1*vddh' rise=1 td=47u
.meas tran g6_f47 param='g6_f47r-g6_f47f'
.meas tran g7_f47f when v(u7)='0.1*vddh' fall=1 td=47u
.meas tran g7_f47r when v(u7)='0.1*vddh' rise=1 td=47u
.meas tran g7_f47 param='g7_f47r-g7_f47f'
.meas tran gmin0 param='min(min(min(min(min(min(min(g0_r22,g1_r22),g2_r22),g3_r22),g4_r22),g5_r22),g6_r22),g7_r22)'
.meas tran gmin1 param='min(min(min(min(min(min(min(g0_r32,g1_r32),g2_r32),g3_r32),g4_r32),g5_r32),g6_r32),g7_r32)'
.meas tran gmin2 param='min(min(min(min(min(min(min(g0_r42,g1_r42),g2_r42),g3_r42),g4_r42),g5_r42),g6_r42),g7_r42)'
.meas tran gmin3 param='min(min(min(min(min(min(min(g0_r52,g1_r52),g2_r52),g3_r52),g4_r52),g5_r52),g6_r52),g7_r52)'
.meas tran gmin4 param='min(min(min(min(min(min(g1_f27,g2_f27),g3_f27),g4_f27),g5_f27),g6_f27),g7_f27)'
.meas tran gmin5 param='min(min(min(min(min(min(g0_f37,g2_f37),g3_f37),g4_f37),g5_f37),g6_f37),g7_f37)'
.meas tran gmin6 param='min(min(min(min(min(min(g0_f47,g1_f47),g3_f47),g4_f47),g5_f47),g6_f47),g7_f47)'
.meas tran gap_min_ns param='1e9*min(min(min(min(min(min(gmin0,gmin1),gmin2),gmin3),gmin4),gmin5),gmin6)'

* delays of the chain at CLK rise (32 us): C0 to C1, C1 to C2
.meas tran t_c0 when v(xdut.c0)='0.5*vdd' rise=1 td=32u
.meas tran t_c1 when v(xdut.c1)='0.5*vdd' rise=1 td=32u
.meas tran t_c2 when v(xdut.c2)='0.5*vdd' rise=1 td=32u
.meas tran d1_ns param='1e9*(t_c1-t_c0)'
.meas tran d2_ns param='1e9*(t_c2-t_c1)'

* VALID fall to the first SN/SO fall at CLK rise (8 enables high in phi2)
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
* RST closes with the enables' fall at CLK rise in RUN (C-1): RST rise less the last SN/SO fall
.meas tran t_ol32 when v(sno)='0.5*vdd' fall=1 td=32u
.meas tran t_rr32 when v(rst)='0.5*vdd' rise=1 td=32u
.meas tran rc32 param='abs(t_rr32-t_ol32)'
.meas tran t_ol42 when v(sno)='0.5*vdd' fall=1 td=42u
.meas tran t_rr42 when v(rst)='0.5*vdd' rise=1 td=42u
.meas tran rc42 param='abs(t_rr42-t_ol42)'
.meas tran t_ol52 when v(sno)='0.5*vdd' fall=1 td=52u
.meas tran t_rr52 when v(rst)='0.5*vdd' rise=1 td=52u
.meas tran rc52 param='abs(t_rr52-t_ol52)'
.meas tran rst_close_ns param='1e9*max(max(rc32,rc42),rc52)'
* longest time the OTA's loop is open in a break of RUN (RST off, no OUT switch on)
.meas tran lo27 integ v(lop) from=26.9u to=28.5u
.meas tran lo32 integ v(lop) from=31.9u to=33.5u
.meas tran lo37 integ v(lop) from=36.9u to=38.5u
.meas tran lo42 integ v(lop) from=41.9u to=43.5u
.meas tran lo47 integ v(lop) from=46.9u to=48.5u
.meas tran lo52 integ v(lop) from=51.9u to=53.5u
.meas tran loop_open_ns param='1e9*max(max(max(max(max(lo27,lo32),lo37),lo42),lo47),lo52)'
* RST fall to the first SP fall at CLK fall (7 SP high in phi1); RST fall to the first SN rise
.meas tran t_rstf27 when v(rst)='0.5*vdd' fall=1 td=27u
.meas tran t_spf27 when v(sp)='6.5*vdd' fall=1 td=27u
.meas tran t_snr27 when v(sn)='0.5*vdd' rise=1 td=27u
.meas tran rf27 param='t_spf27-t_rstf27'
.meas tran rs27 param='t_snr27-t_rstf27'
.meas tran t_rstf37 when v(rst)='0.5*vdd' fall=1 td=37u
.meas tran t_spf37 when v(sp)='6.5*vdd' fall=1 td=37u
.meas tran t_snr37 when v(sn)='0.5*vdd' rise=1 td=37u
.meas tran rf37 param='t_spf37-t_rstf37'
.meas tran rs37 param='t_snr37-t_rstf37'
.meas tran t_rstf47 when v(rst)='0.5*vdd' fall=1 td=47u
.meas tran t_spf47 when v(sp)='6.5*vdd' fall=1 td=47u
.meas tran t_snr47 when v(sn)='0.5*vdd' rise=1 td=47u
.meas tran rf47 param='t_spf47-t_rstf47'
.meas tran rs47 param='t_snr47-t_rstf47'
.meas tran rst_first_ns param='1e9*min(min(rf27,rf37),rf47)'
.meas tran rst_to_sn_ns param='1e9*min(min(rs27,rs37),rs47)'
* reset cell: RST fall to TRM rise at 7 us, TRM fall to RST rise at 12 us (the bit's end) and at
* 22 us (TRIM to RUN), and the largest min(RST, TRM) over the run, resets included (both never on:
* well under VREF + Vth)
.meas tran t_rst7 when v(rst)='0.5*vdd' fall=1 td=7u
.meas tran t_trm7 when v(trm)='0.5*vdd' rise=1 td=7u
.meas tran rst_to_trm_ns param='1e9*(t_trm7-t_rst7)'
.meas tran t_trf12 when v(trm)='0.5*vdd' fall=1 td=12u
.meas tran t_rsr12 when v(rst)='0.5*vdd' rise=1 td=12u
.meas tran trm_to_rst_bit_ns param='1e9*(t_rsr12-t_trf12)'
.meas tran t_trf22 when v(trm)='0.5*vdd' fall=1 td=22u
.meas tran t_rsr22 when v(rst)='0.5*vdd' rise=1 td=22u
.meas tran trm_to_rst_ns param='1e9*(t_rsr22-t_trf22)'
.meas tran rst_trm_overlap_v max v(ov) from=1u to=245u
* TRM open at each entry into TRIM until RST has closed and opened (D-3): 2, 82, 152, 212 us
.meas tran trm_e2 max v(trm) from=2u to=6.99u
.meas tran trm_e82 max v(trm) from=82u to=86.99u
.meas tran trm_e152 max v(trm) from=152u to=156.99u
.meas tran trm_e212 max v(trm) from=212u to=216.99u
.meas tran trm_entry_v param='max(max(trm_e2,trm_e82),max(trm_e152,trm_e212))'
* TRM closed through phi2 of the bit cycle; every SP closed through the break after it (12 us)
.meas tran trm_on_v min v(trm) from=7.3u to=11.99u
.meas tran sp_hold_v min v(u0) from=11.9u to=12.5u
* comparator clock: high from the CLK rise at 12 us through phi1 to D1 after its fall (the
* controller reads Q at the fall), low in phi2 and in RUN
.meas tran t_cmr12 when v(cmpclk)='0.5*vdd' rise=1 td=11.9u
.meas tran t_clk12 when v(clk)='0.5*vdd' rise=1 td=11.9u
.meas tran cmpclk_delay_ns param='1e9*(t_cmr12-t_clk12)'
.meas tran cmpclk_on_v min v(cmpclk) from=12.01u to=17u
.meas tran t_cmf17 when v(cmpclk)='0.5*vdd' fall=1 td=16.9u
.meas tran t_clkf17 when v(clk)='0.5*vdd' fall=1 td=16.9u
.meas tran cmpclk_after_fall_ns param='1e9*(t_cmf17-t_clkf17)'
.meas tran t_trf12c when v(trm)='0.5*vdd' fall=1 td=11.9u
.meas tran cmp_before_trm_ns param='1e9*(t_trf12c-t_cmr12)'
.meas tran cmp_off_a max v(cmpclk) from=17.3u to=21.99u
.meas tran cmp_off_b max v(cmpclk) from=22.3u to=54u
.meas tran cmpclk_off_v param='max(cmp_off_a,cmp_off_b)'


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
* at most one switch on in any unit, over the whole run, resets included (1 = no overlap)
.meas tran umax0 max v(c0) from=1u to=245u
.meas tran umax1 max v(c1) from=1u to=245u
.meas tran umax2 max v(c2) from=1u to=245u
.meas tran umax3 max v(c3) from=1u to=245u
.meas tran umax4 max v(c4) from=1u to=245u
.meas tran umax5 max v(c5) from=1u to=245u
.meas tran umax6 max v(c6) from=1u to=245u
.meas tran umax7 max v(c7) from=1u to=245u
.meas tran en_max param='max(max(max(umax0,umax1),max(umax2,umax3)),max(max(umax4,umax5),max(umax6,umax7)))'

* average current of the block over five whole cycles (vsup's current is negative when it supplies)
.meas tran i_avg avg i(vsup) from=2u to=52u
.meas tran i_phases_ua param='-1e6*i_avg'
* quit after the write: in batch mode ngspice would run the analysis a second time
.control
run
* the window opens as its NOR (GN) rises: the latches pass from GB's fall, before GD's rise
let win = v(xdut.gn)
let c2d = v(xdut.c2)
set filetype=binary
write run.raw clk rst_n mode0 rst trm win c2d gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 go0 go1 go2 go3 go4 go5 go6 go7
quit
.endc
.end
