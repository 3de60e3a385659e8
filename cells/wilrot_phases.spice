* wilrot_phases: non-overlap phase generator of Wilrot (docs/interfaces.md, "Modes").
* Ports: VDD VSS          core supply, ground
*        CLK              100 kHz clock (high = phi1)
*        PTR0..PTR7       one-hot feedback-unit pointer from the controller (changes after CLK rise)
*        MODE0 MODE1      mode from the controller: 00 OFF, 01 TRIM, 10 RUN (11 treated as OFF)
*        TPH              trim phase: 0 = RST cycle, 1 = integrate-and-compare cycle
*        SP0..7 SN0..7 SO0..7  unit switch enables to the core's level shifters (high = closed):
*                         bottom plate to VINP, to VINN, to OUT
*        RST TRM          reset cell gates (OUT-VG, VG-VREF)
*        CMPCLK           comparator clock (high = evaluate): CLK low of a TPH = 1 trim cycle
*        VALID            high in RUN's phi2, falls at CLK rise (the sampling instant)
* Timing skeleton: CLK -> C0 -> D1 (about 55 ns) -> C1 -> D2 (about 170 ns) -> C2, both edges
* delayed alike. At CLK rise: VALID falls at once; every SN and SO enable falls at C1 (D1 after
* VALID, >= 20 ns); PTR, MODE and TPH are latched in a window that opens about 8 ns after C1 (all
* unit enables of RUN already low, R-1) and closes at C2; RST and the new SP, SO close at C2 (gap
* D2). At CLK fall: RST opens at once, the SP open at C1 (D1 later), the SN (and the TRM of a
* TPH = 0 cycle) close at C2 (gap D2) and VALID rises with them. SO stays closed.
* In TRIM every SP stays closed throughout, and TRM stays closed from C2 after the CLK fall of a
* TPH = 0 cycle to C2 after the CLK rise that ends the following TPH = 1 cycle (see TRM below).
*   SNE = !C1 & !C2   phi2 enables         SPE = C1 & C2   phi1 SP of RUN
*   WEN = !(C1 & !C2) low only in the break (SO of RUN)
*   RSE = C0 & C2     RST
* The delays are nfet-starved inverters charging MIM capacitors: two series nfets of L = 15 um
* with their gates on VDD sink ~1.8 uA, within 20% at every corner (the higher VDD and lower Vth
* of ff, hot meet the lower mobility), so the gaps spread only 1.6x over the corners (with the
* followers' thresholds and the MIM corners); a rising and a falling edge each pass one starved
* nfet stage, so no pfet current (2.7x spread over the corners) sets a delay.
* The live mode (MODE0 | MODE1) gates every enable, so an asynchronous reset of the controller
* (OFF) opens every switch at once without waiting for a clock (R-7); it can only open switches.
* Kit standard cells for the logic; delays of own transistors (about 520 transistors in all).
* No static current but leakage; 0.25 uA average at tt with the core's loads.
* MIM capacitors: c0 on VSS, c1 on the slow node.

* ---- nfet-starved inverter: fast pull-up, pull-down through 2 x (0.42/15) nfets (~1.8 uA) ----
.subckt wilrot_phases_sdn A X VDD VSS
XMP X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN X A N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* starving pair: L = 15 um (a single L = 20 um device hits a kit bin that fails at ss: Pclm < 0)
XMS1 N1 VDD N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 N2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_sdn

* ---- follower on a slow ramp: L = 1 um limits the crowbar current to a few uA ----
.subckt wilrot_phases_fol X Y VDD VSS
XMP Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wilrot_phases_fol

* ---- D1: both edges of A delayed by about 50 ns: 6.8 x 6.8 um MIM (~95 fF) on each slow node,
*      ~1.8 uA; sets VALID fall to SN/SO fall and RST fall to SP fall (55 ns at tt) ----
.subckt wilrot_phases_d1 A Y VDD VSS
XS1 A X1 VDD VSS wilrot_phases_sdn
XC1 VSS X1 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XF1 X1 R1 VDD VSS wilrot_phases_fol
XI1 R1 VSS VSS VDD VDD Z1 sky130_fd_sc_hd__inv_1
XS2 Z1 X2 VDD VSS wilrot_phases_sdn
XC2 VSS X2 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XF2 X2 R2 VDD VSS wilrot_phases_fol
XI2 R2 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends wilrot_phases_d1

* ---- D2: both edges delayed by about 170 ns: 11.7 x 11.7 um MIM (~280 fF) on each slow node;
*      the break-before-make gaps (171 ns tt, 246 ns ss -40 C, 151 ns ff 125 C) ----
.subckt wilrot_phases_d2 A Y VDD VSS
XS1 A X1 VDD VSS wilrot_phases_sdn
XC1 VSS X1 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
XF1 X1 R1 VDD VSS wilrot_phases_fol
XI1 R1 VSS VSS VDD VDD Z1 sky130_fd_sc_hd__inv_1
XS2 Z1 X2 VDD VSS wilrot_phases_sdn
XC2 VSS X2 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
XF2 X2 R2 VDD VSS wilrot_phases_fol
XI2 R2 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends wilrot_phases_d2

* ---- DG: rising edge delayed by about 8 ns (3.2 x 3.2 um MIM, ~20 fF), falling edge fast: the
*      latch window opens 8 ns after the enables fall, so a new PTR never races a falling enable ----
.subckt wilrot_phases_dg A Y VDD VSS
XS1 A X1 VDD VSS wilrot_phases_sdn
XC1 VSS X1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XF1 X1 R1 VDD VSS wilrot_phases_fol
XI1 R1 VSS VSS VDD VDD Z1 sky130_fd_sc_hd__inv_1
XI2 Z1 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends wilrot_phases_dg

.subckt wilrot_phases VDD VSS CLK PTR0 PTR1 PTR2 PTR3 PTR4 PTR5 PTR6 PTR7 MODE0 MODE1 TPH SP0
+ SP1 SP2 SP3 SP4 SP5 SP6 SP7 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ RST TRM CMPCLK VALID

* ---- clock and delay chain ----
* CLK through two kit inverters: CKB for VALID and CMPCLK (they follow CLK at once), C0 for the chain
XCK1 CLK VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_1
XCK2 CKB VSS VSS VDD VDD C0 sky130_fd_sc_hd__inv_1
XD1 C0 C1 VDD VSS wilrot_phases_d1
XD2 C1 C2 VDD VSS wilrot_phases_d2
XC2B C2 VSS VSS VDD VDD C2B sky130_fd_sc_hd__inv_1
XSNE C1 C2 VSS VSS VDD VDD SNE sky130_fd_sc_hd__nor2_1
XWEN C1 C2B VSS VSS VDD VDD WEN sky130_fd_sc_hd__nand2_1
XSPE C1 C2 VSS VSS VDD VDD SPE sky130_fd_sc_hd__and2_1
XRSE C0 C2 VSS VSS VDD VDD RSE sky130_fd_sc_hd__and2_1

* ---- latch of PTR, MODE, TPH (R-1): transparent from C1 + ~10 ns to C2, when WEN, SNE, SPE are low
XDG C1 C1D VDD VSS wilrot_phases_dg
XG C1D C2B VSS VSS VDD VDD G sky130_fd_sc_hd__and2_1
XLP0 PTR0 G VSS VSS VDD VDD L0 sky130_fd_sc_hd__dlxtp_1
XLP1 PTR1 G VSS VSS VDD VDD L1 sky130_fd_sc_hd__dlxtp_1
XLP2 PTR2 G VSS VSS VDD VDD L2 sky130_fd_sc_hd__dlxtp_1
XLP3 PTR3 G VSS VSS VDD VDD L3 sky130_fd_sc_hd__dlxtp_1
XLP4 PTR4 G VSS VSS VDD VDD L4 sky130_fd_sc_hd__dlxtp_1
XLP5 PTR5 G VSS VSS VDD VDD L5 sky130_fd_sc_hd__dlxtp_1
XLP6 PTR6 G VSS VSS VDD VDD L6 sky130_fd_sc_hd__dlxtp_1
XLP7 PTR7 G VSS VSS VDD VDD L7 sky130_fd_sc_hd__dlxtp_1
XLM0 MODE0 G VSS VSS VDD VDD M0L sky130_fd_sc_hd__dlxtp_1
XLM1 MODE1 G VSS VSS VDD VDD M1L sky130_fd_sc_hd__dlxtp_1
XLT TPH G VSS VSS VDD VDD TPHL TPHLN sky130_fd_sc_hd__dlxbp_1

* ---- mode decode, gated by the live mode (OFF acts at once, R-7) ----
XON MODE0 MODE1 VSS VSS VDD VDD ON sky130_fd_sc_hd__or2_1
XRUNL M0L M1L VSS VSS VDD VDD RUNL sky130_fd_sc_hd__nor2b_1
XTRML M1L M0L VSS VSS VDD VDD TRIML sky130_fd_sc_hd__nor2b_1
XRUNG RUNL ON VSS VSS VDD VDD RUNG sky130_fd_sc_hd__and2_1
XTRMG TRIML ON VSS VSS VDD VDD TRIMG sky130_fd_sc_hd__and2_1

* ---- shared unit enables (each drives one gate input in each of the 8 units) ----
XSOR WEN RUNG VSS VSS VDD VDD SOR sky130_fd_sc_hd__and2_1
XNSNR SNE RUNG VSS VSS VDD VDD NSNR sky130_fd_sc_hd__nand2_1
XNSPR SPE RUNG VSS VSS VDD VDD NSPR sky130_fd_sc_hd__nand2_1
* TRIM: every SP stays closed through the whole trim, breaks included: no plate changes connection
* within TRIM, and an SP opening in a break would kick VG while the OTA integrates open loop.
XNSPT TRIMG VSS VSS VDD VDD NSPT sky130_fd_sc_hd__inv_1

* ---- per unit j (Lj = latched PTRj): SOj = SOR & Lj; SNj = SNE & RUN & !Lj;
*      SPj = (SPE & RUN & !Lj) | TRIM. Each output drives one shifter input (~15 fF).
XSO0 SOR L0 VSS VSS VDD VDD SO0 sky130_fd_sc_hd__and2_1
XSN0 NSNR L0 VSS VSS VDD VDD SN0 sky130_fd_sc_hd__nor2_1
XSP0 NSPR L0 NSPT VSS VSS VDD VDD SP0 sky130_fd_sc_hd__o21ai_1
XSO1 SOR L1 VSS VSS VDD VDD SO1 sky130_fd_sc_hd__and2_1
XSN1 NSNR L1 VSS VSS VDD VDD SN1 sky130_fd_sc_hd__nor2_1
XSP1 NSPR L1 NSPT VSS VSS VDD VDD SP1 sky130_fd_sc_hd__o21ai_1
XSO2 SOR L2 VSS VSS VDD VDD SO2 sky130_fd_sc_hd__and2_1
XSN2 NSNR L2 VSS VSS VDD VDD SN2 sky130_fd_sc_hd__nor2_1
XSP2 NSPR L2 NSPT VSS VSS VDD VDD SP2 sky130_fd_sc_hd__o21ai_1
XSO3 SOR L3 VSS VSS VDD VDD SO3 sky130_fd_sc_hd__and2_1
XSN3 NSNR L3 VSS VSS VDD VDD SN3 sky130_fd_sc_hd__nor2_1
XSP3 NSPR L3 NSPT VSS VSS VDD VDD SP3 sky130_fd_sc_hd__o21ai_1
XSO4 SOR L4 VSS VSS VDD VDD SO4 sky130_fd_sc_hd__and2_1
XSN4 NSNR L4 VSS VSS VDD VDD SN4 sky130_fd_sc_hd__nor2_1
XSP4 NSPR L4 NSPT VSS VSS VDD VDD SP4 sky130_fd_sc_hd__o21ai_1
XSO5 SOR L5 VSS VSS VDD VDD SO5 sky130_fd_sc_hd__and2_1
XSN5 NSNR L5 VSS VSS VDD VDD SN5 sky130_fd_sc_hd__nor2_1
XSP5 NSPR L5 NSPT VSS VSS VDD VDD SP5 sky130_fd_sc_hd__o21ai_1
XSO6 SOR L6 VSS VSS VDD VDD SO6 sky130_fd_sc_hd__and2_1
XSN6 NSNR L6 VSS VSS VDD VDD SN6 sky130_fd_sc_hd__nor2_1
XSP6 NSPR L6 NSPT VSS VSS VDD VDD SP6 sky130_fd_sc_hd__o21ai_1
XSO7 SOR L7 VSS VSS VDD VDD SO7 sky130_fd_sc_hd__and2_1
XSN7 NSNR L7 VSS VSS VDD VDD SN7 sky130_fd_sc_hd__nor2_1
XSP7 NSPR L7 NSPT VSS VSS VDD VDD SP7 sky130_fd_sc_hd__o21ai_1

* ---- reset cell gates: buf_2 for their tens of fF ----
* RST: RUN, or TRIM in a TPH = 0 cycle, with the RSE timing
XRSEL TRIMG TPHLN RUNG VSS VSS VDD VDD RSEL sky130_fd_sc_hd__a21o_1
XRSTI RSE RSEL VSS VSS VDD VDD RSTI sky130_fd_sc_hd__and2_1
XRSTB RSTI VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
* TRM: TRIM only, TRM = TPHL | !C2. In a TPH = 0 cycle it closes at C2 after CLK fall (a gap after
* RST opens) and stays closed through the break into the TPH = 1 cycle, whatever the latch does
* meanwhile (!C2 holds it until C2, TPHL from the latch on): the open-loop integration from RST
* opening to the compare runs undisturbed over the whole 10 us (R-5). At the next bit's CLK rise
* TPHL falls in the window and TRM opens at C2, as RST closes; the decision was latched 5 us before.
XTSEL TPHL C2B VSS VSS VDD VDD TSEL sky130_fd_sc_hd__or2_1
XTRMI TSEL TRIMG VSS VSS VDD VDD TRMI sky130_fd_sc_hd__and2_1
XTRMB TRMI VSS VSS VDD VDD TRM sky130_fd_sc_hd__buf_2

* ---- comparator clock and VALID (both fall at CLK rise through CKB) ----
XCMP CKB TRIMG TPHL VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__and3_1
XVAL CKB SNE RUNG VSS VSS VDD VDD VALI sky130_fd_sc_hd__and3_1
XVALB VALI VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
.ends wilrot_phases
