* Wilrot phase generator

* ---- gates: static CMOS, junctions of drawn minimum diffusions ----
.subckt wilrot_phases_inv A Y VDD VSS wn=0.42 wp=0.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends wilrot_phases_inv

.subckt wilrot_phases_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wilrot_phases_nand2

.subckt wilrot_phases_nand3 A B C Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends wilrot_phases_nand3

.subckt wilrot_phases_nor2 A B Y VDD VSS
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPB Y B P1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_nor2

.subckt wilrot_phases_nor3 A B C Y VDD VSS
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPB P2 B P1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPC Y C P2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_nor3

* Y = !((A1 | A2) & B)
.subckt wilrot_phases_oai21 A1 A2 B Y VDD VSS
XMPA P1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPB Y A2 P1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPC Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB Y A2 N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNC N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wilrot_phases_oai21

* Y = !((A1 | A2) & B & C)
.subckt wilrot_phases_oai211 A1 A2 B C Y VDD VSS
XMPA P1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPB Y A2 P1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMPC Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPD Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNB Y A2 N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNC N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMND N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends wilrot_phases_oai211

* Y = !(A | B | S): S trips at ~1.1 V (strong pfet, weak long nfet), for a slow ramp
.subckt wilrot_phases_norw A B S Y VDD VSS
* S next to Y: A and B fall at C1 while S is still high, and the stack's charge then stays off
* Y (with S on top it lifted Y by 0.19 V, enough for a Newton iterate to open the latches)
XMPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB P2 B P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS Y S P2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS Y S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_norw

* ---- latch, transparent while G is high: static in both states, no keeper to overpower ----
* Hold slews QB at most 1.8 uA into 150 fF: no solver step under ~75 ns can carry a closed latch
* across its threshold, so a refused step cannot hand a flipped state to its retry (E-1)
.subckt wilrot_phases_lat D G GB Q QB VDD VSS
* input clocked inverter onto QB: 150 fF in 4 to 10 ns at ss, in a 64 ns window
XMP1 P1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 QB GB P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 QB G N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 N1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* storage, 8.5 x 8.5 um MIM
XCS VSS QB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* Q
XMP3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold: clocked inverter from Q onto QB with long data devices, 1.1 uA up and 1.8 uA down at
* ff_hot, 12x the off input pfet's 145 nA there; two L = 15 um nfets for one of 30 (the kit bin
* of L = 20 um fails at ss, as in the starved inverter)
XMP4 P2 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 QB G P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN5 QB GB N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 N2 Q N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN6 N3 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_lat

* ---- starved inverter: both edges at one current, the pull-down through 2 x (0.42/15) nfets
*      (~1.8 uA) and the pull-up through a pfet mirror of the same nfet pair ----
* One slow ramp an edge where two stages had five fast transitions (doc/ci_budget.md); no pfet's own
* current (2.7x spread over the corners) sets a delay, only the mirrored nfet pair's.
.subckt wilrot_phases_sdm A X VDD VSS
* reference: the starving pair into a pfet diode
* L = 15 um pairs: a single L = 20 um device hits a kit bin that fails at ss (Pclm < 0)
XMR1 PD VDD NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 NR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2/4 mirror: low overdrive leaves the reference pair about the VDS that the pull-down pair sees
XMRD PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS P1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP X A P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN X A N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1 N1 VDD N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 N2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_sdm

* ---- follower on a slow ramp: L = 1 um limits the crowbar current to a few uA ----
* pfet 2x wide: threshold near VDD/2, so the ramp down and the ramp up take about as long
.subckt wilrot_phases_fol X Y VDD VSS
XMP Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_fol

* ---- D1: both edges of A delayed by about 55 ns and inverted (6.8 x 6.8 um MIM, ~95 fF) ----
.subckt wilrot_phases_d1 A Y VDD VSS
XS1 A X1 VDD VSS wilrot_phases_sdm
XC1 VSS X1 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XF1 X1 R1 VDD VSS wilrot_phases_fol
XI1 R1 Y VDD VSS wilrot_phases_inv wn=0.84 wp=1.68
.ends wilrot_phases_d1

* ---- D2: both edges delayed by about 170 ns and inverted (11.7 x 11.7 um MIM, ~280 fF on X1) ----
.subckt wilrot_phases_d2 A Y X1 VDD VSS
XS1 A X1 VDD VSS wilrot_phases_sdm
XC1 VSS X1 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
XF1 X1 R1 VDD VSS wilrot_phases_fol
XI1 R1 Y VDD VSS wilrot_phases_inv wn=0.84 wp=1.68
.ends wilrot_phases_d2

.subckt wilrot_phases VDD VSS CLK PTR0 PTR1 PTR2 PTR3 PTR4 PTR5 PTR6 PTR7 MODE0 MODE1 TPH SP0
+ SP1 SP2 SP3 SP4 SP5 SP6 SP7 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ RST TRM CMPCLK VALID

* ---- clock and delays; the chain idles once the latches hold OFF, so reset draws no switching ----
* It runs on in OFF until a window has latched OFF: latches left holding RUN through a reset
* turned on stale SN and SO gates for 90 ns on leaving it (notes/failures.md).
XLOF M0L M1L LOFF VDD VSS wilrot_phases_nor2
XCKG ONB LOFF ONG VDD VSS wilrot_phases_nand2
XCK1 CLK ONG CKB VDD VSS wilrot_phases_nand2
XCK2 CKB C0 VDD VSS wilrot_phases_inv wn=0.84 wp=1.68
XD1 CKB C1 VDD VSS wilrot_phases_d1
XD2 C1 C2B C1S VDD VSS wilrot_phases_d2
XC2 C2B C2 VDD VSS wilrot_phases_inv wn=0.84 wp=1.68

* ---- shared enables: WEN low in the break at CLK rise ----
XWEN C1 C2B WEN VDD VSS wilrot_phases_nand2
XSNE C1 C2 SNE VDD VSS wilrot_phases_nor2
XSORB WEN RUNG SORB VDD VSS wilrot_phases_nand2
XNSNR SNE RUNG NSNR VDD VSS wilrot_phases_nand2
XNSPR C1 C2 RUNG NSPR VDD VSS wilrot_phases_nand3
* the live MODE0 ends TRIM's SP and TRM at once on leaving TRIM (1 ns after CLK rise): the SP
* break then spans D1 + D2, and RST takes over from TRM within a nanosecond
XNSPT TRIMG MODE0 NSPT VDD VSS wilrot_phases_nand2

* ---- latch window: opens once SORB, NSNR and NSPR hold every unit enable low (R-1) and D2's
*      first ramp C1S has fallen to ~1.1 V, closes at C2 ----
* C1S sits on 280 fF fed by 1.8 uA: no Newton iterate of a long step can open the window early
XGA SORB NSNR NSPR GA VDD VSS wilrot_phases_nand3
XGN WEN GA C1S GN VDD VSS wilrot_phases_norw
XGB GN GB VDD VSS wilrot_phases_inv wn=0.84 wp=1.68
XGD GB GD VDD VSS wilrot_phases_inv wn=0.84 wp=1.68

* ---- latches of PTR, MODE, TPH ----
XL0 PTR0 GD GB L0 LB0 VDD VSS wilrot_phases_lat
XL1 PTR1 GD GB L1 LB1 VDD VSS wilrot_phases_lat
XL2 PTR2 GD GB L2 LB2 VDD VSS wilrot_phases_lat
XL3 PTR3 GD GB L3 LB3 VDD VSS wilrot_phases_lat
XL4 PTR4 GD GB L4 LB4 VDD VSS wilrot_phases_lat
XL5 PTR5 GD GB L5 LB5 VDD VSS wilrot_phases_lat
XL6 PTR6 GD GB L6 LB6 VDD VSS wilrot_phases_lat
XL7 PTR7 GD GB L7 LB7 VDD VSS wilrot_phases_lat
XLM0 MODE0 GD GB M0L M0B VDD VSS wilrot_phases_lat
XLM1 MODE1 GD GB M1L M1B VDD VSS wilrot_phases_lat
XLT TPH GD GB TPL TPB VDD VSS wilrot_phases_lat

* ---- mode, gated by the live mode: OFF opens every switch at once (R-7) ----
XON MODE0 MODE1 ONB VDD VSS wilrot_phases_nor2
XRUN M1B M0L ONB RUNG VDD VSS wilrot_phases_nor3
XTRIM M0B M1L ONB TRIMG VDD VSS wilrot_phases_nor3

* ---- unit enables: SOj = SOR & Lj, SNj = SNR & !Lj, SPj = SPR & !Lj | TRIM ----
XSO0 SORB LB0 SO0 VDD VSS wilrot_phases_nor2
XSN0 NSNR L0 SN0 VDD VSS wilrot_phases_nor2
XSP0 NSPR L0 NSPT SP0 VDD VSS wilrot_phases_oai21
XSO1 SORB LB1 SO1 VDD VSS wilrot_phases_nor2
XSN1 NSNR L1 SN1 VDD VSS wilrot_phases_nor2
XSP1 NSPR L1 NSPT SP1 VDD VSS wilrot_phases_oai21
XSO2 SORB LB2 SO2 VDD VSS wilrot_phases_nor2
XSN2 NSNR L2 SN2 VDD VSS wilrot_phases_nor2
XSP2 NSPR L2 NSPT SP2 VDD VSS wilrot_phases_oai21
XSO3 SORB LB3 SO3 VDD VSS wilrot_phases_nor2
XSN3 NSNR L3 SN3 VDD VSS wilrot_phases_nor2
XSP3 NSPR L3 NSPT SP3 VDD VSS wilrot_phases_oai21
XSO4 SORB LB4 SO4 VDD VSS wilrot_phases_nor2
XSN4 NSNR L4 SN4 VDD VSS wilrot_phases_nor2
XSP4 NSPR L4 NSPT SP4 VDD VSS wilrot_phases_oai21
XSO5 SORB LB5 SO5 VDD VSS wilrot_phases_nor2
XSN5 NSNR L5 SN5 VDD VSS wilrot_phases_nor2
XSP5 NSPR L5 NSPT SP5 VDD VSS wilrot_phases_oai21
XSO6 SORB LB6 SO6 VDD VSS wilrot_phases_nor2
XSN6 NSNR L6 SN6 VDD VSS wilrot_phases_nor2
XSP6 NSPR L6 NSPT SP6 VDD VSS wilrot_phases_oai21
XSO7 SORB LB7 SO7 VDD VSS wilrot_phases_nor2
XSN7 NSNR L7 SN7 VDD VSS wilrot_phases_nor2
XSP7 NSPR L7 NSPT SP7 VDD VSS wilrot_phases_oai21

* ---- TRM = TRIM & !RST & (!C1 | !C2 & !GN): closes D1 after the CLK fall, opens as the window
*      opens after the rise ----
* RST's step on OUT then comes 94 ns or more after the comparator's decision at the rise, not
* with C1. At entry into TRIM the latched mode arrives in the window, after GN, with C1 high: TRM
* stays open until RST has closed and opened again (D-3); RST in the NOR holds it open until RST
* is off (E-5)
XTZ C2 GN C1 TZB VDD VSS wilrot_phases_oai21
XTZI TZB TZ VDD VSS wilrot_phases_inv
XTA NSPT RST TZ TA VDD VSS wilrot_phases_nor3
XTB TA TB VDD VSS wilrot_phases_inv
XTR TB TRM VDD VSS wilrot_phases_inv wn=0.84 wp=1.68
XTX TRM TRX VDD VSS wilrot_phases_inv

* ---- RST: RUN (live MODE1) from C1, or at once on entering RUN from TRIM (the loop stays closed
*      through the break, C-1); TRIM once TRM has opened in the window (at entry, as the latched
*      mode arrives); both open at once at CLK fall ----
* TRX: RST waits for TRM to open, on both paths
XR1 C1 TRIMG MODE1 TRX RN1 VDD VSS wilrot_phases_oai211
XR2 C1 TRIMG TRX RN2 VDD VSS wilrot_phases_nand3
XRX RN1 RN2 RX VDD VSS wilrot_phases_nand2
XRB C0 RX RSB VDD VSS wilrot_phases_nand2
XRS RSB RST VDD VSS wilrot_phases_inv wn=1.3 wp=2.6

* ---- comparator clock: TRIM & (C0 | C1), from the CLK rise to D1 after the CLK fall ----
* The comparator decides at the CLK rise and stays latched until the controller has read Q at
* the CLK fall: read 5 us after a precharge, Q came out wrong with OUT hundreds of mV from VREF
* (52 ns pulses, notes/failures.md); a precharge after the read changes nothing
XCT C0 C1 TRIMG CTB VDD VSS wilrot_phases_oai21
XCMP CTB CMPCLK VDD VSS wilrot_phases_inv wn=0.84 wp=1.68
* ---- VALID (falls at CLK rise) ----
XVAL C0 NSNR VALID VDD VSS wilrot_phases_nor2
.ends wilrot_phases
