* Wilrot OTA
.subckt wilrot_ota VDD VSS INP INN OUT IB T0 T1 T2 T3 T4
* ================= bias distribution (L = 2 um mirrors) =================
* MB1: nfet diode that takes IB (~5.5 uA, 1.1 uA/um, gm/ID ~ 14)
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MB2 -> MB3: IB copied into the pfet reference PB
XMB2 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VBNC: gate of the nfet cascodes; MB5 a narrow long diode (VGS ~ 0.95 V) so that F1/F2 sit ~0.3 V
XMB4 VBNC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB5 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VBPC: gate of the pfet cascodes; MB7 a narrow long diode (VSG ~ 0.9 V) so MP7/MP8 keep ~0.4 V
XMB6 VBPC IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB7 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ================= stage 1 =================
* tail: 2 x IB = 11 uA (VSD ~ 0.6 V left at 1.62 V)
XMT TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input pair: 5.5 uA each, gm/ID ~ 16 (gm1 ~ 0.1 mS: GBW = gm1 / 2 pi CC ~ 8 MHz at tt, 5.6 at ss_cold); large area for
* low 1/f noise and offset; separate instances
XM1 F1 INP TS VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
XM2 F2 INN TS VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
* folding sinks: 9 uA (1.64 IB), gm/ID ~ 12 at L = 2 (low gm: little noise into the input)
XMN3 F1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8.2 l=2 ad=2.378 as=2.378 pd=16.98 ps=16.98
XMN4 F2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8.2 l=2 ad=2.378 as=2.378 pd=16.98 ps=16.98
* nfet cascodes: 3.5 uA each
XMN5 X1 VBNC F1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6 X2 VBNC F2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet low-voltage cascode mirror; X2 is the diode side (gates of MP7/MP8), X1 the output
XMP7 P1 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP8 P2 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP9 X1 VBPC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP10 X2 VBPC P2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* estimated wire load on the high-impedance stage-1 output
CX1 X1 VSS 20f
* ================= stage 2 =================
* MO: 100 uA, gm/ID ~ 13, gm2 ~ 1.3 mS (>= 0.66 mS: reset loop's phase margin with ~9 pF)
XMO OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58
* MPO: 17 x MB3 = ~95 uA, L = 2 for output resistance
XMPO OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=2 ad=49.3 as=49.3 pd=340.58 ps=340.58
* ================= Miller RC compensation =================
* CC: 1.75 pF (29.6 um square at ~2 fF/um2)
XCC X1 CZ sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
* RZ: ~3 kohm res_high_po (w = 1, 9 squares plus heads)
XRZ CZ OUT VSS sky130_fd_pr__res_high_po w=1 l=9
* ================= trim unit reference =================
* CTAT part: MC1, MC2 stacked diodes at IB/2; MC3 repeats VGS(MC2) so CR ~ VGS(MC1): I = VGS/RT
XMB8 C2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 C1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 C2 C2 C1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 PT C2 CR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RT: ~250 kohm res_high_po (VGS ~ 0.7 V -> ~2.7 uA)
XRT CR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=270
XMPT PT PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* DT: sum of the CTAT copy (~0.58 uA) and the PTAT copy (~0.38 uA), ~0.95 uA = 32 Iu
XMTC DT PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMTP DT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.635 l=2 ad=0.184 as=0.184 pd=1.85 ps=1.85
* DT diode: 8 instances of W = 4 (W/L total 8 = 32 units of W/L 0.25)
XMD0 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ================= trim DAC: unit sinks (W/L = 1/4, ~30 nA, weak inversion), one instance each =
XU0_0 U0 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_0 U1 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_1 U1 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_0 U2 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_1 U2 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2 U2 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3 U2 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_0 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_1 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7 U3 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_0 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_1 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_2 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_3 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_4 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_5 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_6 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_7 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_8 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_9 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15 U4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ================= steering switches (min nfets; bit high -> F2, low -> F1) =================
XSH0 U0 T0 F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0 U0 TB0 F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1 U1 T1 F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1 U1 TB1 F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2 U2 T2 F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2 U2 TB2 F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH3 U3 T3 F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL3 U3 TB3 F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH4 U4 T4 F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL4 U4 TB4 F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ================= code inverters (TBk = not Tk), min devices =================
XIP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wilrot_ota
