* Wilrot bias reference
.subckt wilrot_bias VDD VSS IBN IBP
* ---- core: nfet pair (L = 4 um: low lambda, so the current barely moves with VDD) ----
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MN2 = 4 separate instances of MN1 (K = 4: dVGS = n VT ln 4 in weak inversion)
XMN2a PG NG NR VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2b PG NG NR VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2c PG NG NR VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2d PG NG NR VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* RB sets the current (~4 uA at tt); res_high_po (325 ohm/sq), the same type as the OTA's trim resistor
XRB NR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=26
* ---- pfet mirror (L = 2 um; MP2 diode) ----
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- outputs ----
* IBP: 1:1 copy of the core current, sourced to the OTA
XMP3 IBP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IBN: half of the core current, sunk (spare)
XMN3 IBN NG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- start-up ----
* MS1a/b: always-on weak pull-up, two W/L = 0.42/8 in series (~0.5 uA); one L = 20 device is
* outside the kit's pfet bins at ss (BSIM4 fatal: Pclm < 0)
XMS1a SU VSS SM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS1b SM VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MS2: pulls SU low once NG is up (strong against MS1)
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MS3: injects current PG -> NG while SU is high; off (VGS < 0) in operation
XMS3 PG SU NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PG holds the mirror gates: a small kit capacitor to VDD keeps the loop quiet during start-up
XCPG VDD PG sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends wilrot_bias
