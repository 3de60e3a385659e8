* wilrot_tg: 5 V transmission gate of the input switches (one per unit and input).
* Ports: A B       the two switched terminals (A the input side, B the unit's bottom plate)
*        EN ENB   gate drive at VDDH levels: EN high (VDDH) = on, ENB its complement
*        VDDH VSS the n-well of the pfet (VDDH) and the p-substrate (VSS)
* It passes 0 V to VDDH (input common mode 0 to 5.5 V) into one 1 pF unit. The per-unit time
* constant is Ron x 1 pF, a few ns, beside the source's 1 kohm x 7 pF = 7 ns; the worst Ron,
* near mid-supply at ss_cold (VDDH 4.5 V), is kept near 1 kohm. The unit is sampled on its
* bottom plate (RST opens first), so the TG's own injection is not stored; n and p are still
* sized to near-equal gate area x overdrive so that what is injected changes little with input.
.subckt wilrot_tg A B EN ENB VDDH VSS
* nfet: strongest near 0 V input; 6 um sets Ron ~ 0.4 kohm at 0-1 V, L = 0.5 um minimum for 5 V
XMN A EN B VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pfet: strongest near VDDH; 15 um (2.5 x the nfet, for its lower mobility) balances the
* conductance at mid-supply and roughly balances the injected charge at the two ends
XMP A ENB B VDDH sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends wilrot_tg
