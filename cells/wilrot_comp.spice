* Wilrot trim comparator
.subckt wilrot_comp VDD VSS INP INN CLK Q

* clock inverter: drives the tail gate and four reset gates (about 6 fF), inv_2 for a fast edge
XCKI CLK VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_2

* tail: about 20 uA peak (10 uA a side, gm/ID about 7) for about 1 ns a decision at tt, 34 fC a
* decision with the clock inverter; it sets the speed (1.3 ns at tt, 12 ns at ss, -40 C), dynamic
XM0 T CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: W L = 1 um2 each gives about 5 mV offset sigma (divided by the OTA gain in the
* trim) and about 8 fF on OUT; L = 0.5 for matching, separate instances
XM1 P1 INP T VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 P2 INN T VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pfets (regeneration and cut-off of the losing side): half the pair's width
XM3 OA OB P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OB OA P2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled nfets: pull the losing output back to VSS; small, they only fight the pfets
XM5 OA OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 OB OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* resets to VSS while CLK is low: outputs and the pair's drains (no memory between decisions)
XMR1 OA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 OB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 P1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 P2 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Each output sees two kit inverters in series before the latch: the latch gates load their
* drivers by amounts that depend on the held Q, and through one inverter that still showed as a
* history-dependent offset of about +-0.1 mV; the first inverters of both sides are always in the
* same state during precharge, and so are the second ones.
XIA  OA  VSS VSS VDD VDD OAB sky130_fd_sc_hd__inv_1
XIB  OB  VSS VSS VDD VDD OBB sky130_fd_sc_hd__inv_1
XIA2 OAB VSS VSS VDD VDD RA  sky130_fd_sc_hd__inv_1
XIB2 OBB VSS VSS VDD VDD SB  sky130_fd_sc_hd__inv_1
* NOR SR latch: SB high sets Q, RA high resets it; both low (precharge) hold Q
XNQ  RA QB VSS VSS VDD VDD Q  sky130_fd_sc_hd__nor2_1
XNQB SB Q  VSS VSS VDD VDD QB sky130_fd_sc_hd__nor2_1
.ends wilrot_comp
