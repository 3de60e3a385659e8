* Wilrot level shifter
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
