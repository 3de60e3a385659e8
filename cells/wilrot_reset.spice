* Wilrot reset switches and VG clamp
.subckt wilrot_reset VDD VSS OUT VG VREF RST TRM
* Every diffusion on VG sits in a well at VREFB, a buffered copy of VREF (isolated p-well in deep
* n-well for the nfets, n-well for the clamp's pfet), so its junction is biased by the offset only,
* not by 0.5 V (C-3), and what a junction passes goes to the buffer, not to the VREF pin (D-3, E-4).
* On the pin: the OTA's INP and the comparator (top level), TRM's source and its dummy, the window's
* reference, the buffer's input.
* ---- RST: a T-switch, its dummy, TRM ----
* Split RST so that no diffusion on OUT sits in the VREFB well: OUT falls to VSS in OFF and in the
* trim, and one shared device forward-biased its OUT side into the well (16 uA from VREF at ff_hot).
* RST OUT side 40/0.3, p-substrate, on RSTD: most of RST's 240 ohm (ff, 125 C, 1.62 V); L 0.3
* keeps its off current near 1 nA with OUT at a rail
XMR2 OUT RSTD MID VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
* RST VG side 12/0.15, p-well at VREFB: off, it sees only VG - VREFB, so short L; small, since its
* charge is what reaches VG (0.3 to 0.5 mV at OUT, benches/model_inj.sp)
XMR1 MID RST VG VREFB sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* tie: MID held at VREFB while RST is off (the VG side then has no voltage across it, R-6);
* on VREFB: the OUT side's charge and off current leave through it (35 fC a RUN cycle on the pin)
XMRT MID RSTX VREFB VREFB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy of the VG side, gate on RSTB: 6.65, not half of 12, centres what RUN adds to the trimmed
* offset (-0.3 mV at OUT, half a trim step, where the search leaves 0 to +1 step): at 6 it added
* +0.36 to +1.03 mV once the SN edges stopped drawing charge through the junctions (D-2)
XMRD VG RSTB VG VREFB sky130_fd_pr__nfet_01v8 w=6.65 l=0.15 ad=1.93 as=1.93 pd=13.88 ps=13.88
XMIP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RSTD = RST or RST late: the OUT side closes with RST and opens some ns after the VG side, whose
* charge it would otherwise push onto VG; the tie (RSTX, the NOR) closes only after both are open
* long-L pair: the late copy
XMLP1 RL1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLN1 RL1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP2 RL2 RL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLN2 RL2 RL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR of RST and its late copy
XMOP1 NX RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP2 RSTX RL2 NX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON1 RSTX RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON2 RSTX RL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the OUT side's gate
XMDP RSTD RSTX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN RSTD RSTX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TRM: a T-switch, two 8/0.5 in series (~1 kohm, 10 ns on 8.3 pF), wells on VREFB. Split it so that
* VG below VSS pulls on the tie, not the pin: entering RUN from OFF at a low common mode, VG fell to
* -0.6 V and a single TRM with its gate at VSS passed 0.82 pC from the pin (ss_cold, D-3)
XMT1 VG TRM TM VREFB sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 TM TRM VREF VREFB sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tie: TM held at VREFB while TRM is off
XMTT TM TRMB VREFB VREFB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy on the pin, gate on TRMB: 7, not half of 8, since the VG side's share on the middle node
* also leaves through the pin side as TRM opens (entry into RUN: +1.73 fC a cycle at 4, -0.72 at 8)
XMTD VREF TRMB VREF VREFB sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMTIP TRMB TRM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTIN TRMB TRM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- clamp and buffer bias ----
* one unit pfet 1/2 for every ratio below (narrow-width effects cancel)
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* ~670 kohm: about 1 uA
XRB PB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
* ---- VREFB (p-well) and VREFN (the clamp pfet's n-well): followers of the pin ----
* two, not one: VG's p+ lifts the n-well when VG rises, and a shared node then forward-biased
* TRM's VREF-side n+ in the p-well into the pin (-5.6 pC at ff_hot, CM 2.5 V, TRIM entry)
XVB VDD VSS VREF VREFB PB wilrot_vrefbuf
XVBN VDD VSS VREF VREFN PB wilrot_vrefbuf
* tail: 4x the bias
XMPT T PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* ---- window comparator: VG against VREF ----
* Degeneration sets the window, about +-0.25 V at tt; pair body on T (no body effect at VG near 0)
XRS1 T S1 VSS sky130_fd_pr__res_high_po w=0.35 l=21
XRS2 T S2 VSS sky130_fd_pr__res_high_po w=0.35 l=21
XMP1 D1 VG S1 T sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 D2 VREF S2 T sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt loads: low drains leave the pair headroom with VG near VSS
XMN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* each side's current against 1/8 of the tail
XMN1o HX D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2o GL D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKL GL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high side: I1 turned into a pfet current (HX diode) against 1/8 of the tail sunk at GH
XMPD HX HX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG GH HX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKH GH NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- clamp outputs: their current runs to VDD and VSS, not to the VREF pin (C-1, R-9) ----
* low side, in the isolated p-well; off with its gate at VSS (Vgs = -0.5 V)
XMCL VDD GL VG VREFB sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* high side, in an n-well on VREFN; off with its gate at VDD
XMCH VSS GH VG VREFN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
* ---- wells (areas estimated until drawn) ----
* deep n-well on VDD over the substrate
XDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=750 perim=110
* p-well/deep n-well (kit pw2dn, about 300 um2, 70 um) left out: in ngspice 45 its anode current
* goes to ground and DC sweeps stop converging; its reverse leakage (about 0.3 nA at 125 C) and
* capacitance both run VDD to VREFB; the capacitance stands in here
CPW VDD VREFB 0.2p
.ends wilrot_reset
