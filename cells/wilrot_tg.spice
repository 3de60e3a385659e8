* Wilrot 5 V transmission gate
.subckt wilrot_tg A B EN ENB VDDH VSS
* nfet: strongest near 0 V input; 6 um sets Ron ~ 0.4 kohm at 0-1 V, L = 0.5 um minimum for 5 V
XMN A EN B VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pfet: strongest near VDDH; 15 um (2.5 x the nfet, for its lower mobility) balances the
* conductance at mid-supply and roughly balances the injected charge at the two ends
XMP A ENB B VDDH sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends wilrot_tg
