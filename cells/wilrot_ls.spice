* wilrot_ls: cross-coupled 1.8-to-5 V level shifter for one switch enable of the core.
* Ports: VDD VDDH VSS  core supply (for the input inverter), switch supply, ground
*        IN            VDD-domain logic enable (high = switch on)
*        OFF           VDDH-domain hold (high = off): forces OUT low and OUTB high whatever IN is,
*                      also with VDD = 0 (R-8); it comes from the core's VDD-presence detector
*        OUT OUTB      VDDH-level outputs: OUT follows IN, OUTB its complement
* The 5 V pull-downs see only VDD of gate drive (1.62 V at ss, -40 C, where a g5v0d10v5 nfet has
* about 0.6 V of overdrive), while the cross-coupled pfets see all of VDDH (5.5 V at the crossing,
* R-10): the pfets are long and narrow so that each pull-down wins by a wide margin and the shifter
* flips within a few tens of ns at every corner. No static current once flipped.
.subckt wilrot_ls VDD VDDH VSS IN OFF OUT OUTB
* VDD-domain input inverter: INB drives the OUT-side pull-down
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-downs: 5 um at L 0.5 um give ~10x the current of the 0.75/2 pfet at the crossing
XMN1 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 OUTB IN NX VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* OFF gate in series with the OUTB-side pull-down: with OFF high it cuts that pull-down, so IN
* cannot fight the hold; its gate sees VDDH, so 5 um adds little resistance
XMN5 NX OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cross-coupled pfets: weak (long, narrow) so that 1.62 V pull-downs win against 5.5 V
XMP1 OUT OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=2 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMP2 OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=2 ad=0.22 as=0.22 pd=2.08 ps=2.08
* OFF pull-down on OUT: holds OUT at VSS, so XMP2 pulls OUTB to VDDH (and XMP1 is off) from
* the first tenths of a volt of VDDH; 2 um beats XMP1 by far
XMN3 OUT OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VDDH-domain inverter for OFFB (minimum 5 V devices, no static current)
XMP4 OFFB OFF VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMN4 OFFB OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
.ends wilrot_ls
