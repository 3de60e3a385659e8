* wilrot_reset: reset and trim switches of the virtual ground, with the overload clamp.
* Ports: VDD VSS  core supply (for the dummy's inverter), ground
*        OUT VG   OTA output and virtual ground (RST joins them in phi1)
*        VREF     0.5 V reference (TRM joins VG to it in the trim hold)
*        RST TRM  1.8 V logic from the phases block, high = switch on
* RST: nfet_01v8 OUT-VG, <= 300 ohm at VG = OUT = 0.5 V at every corner (R-13). Off, its gate is
* at VSS and Vgs = -0.5 V: the channel current that follows OUT - VG (7 Vx, 0 to 175 mV) is
* below 1e-15 A at ff_hot, far under the 0.7 pA budget (R-6); its junction leakage to the
* substrate on the VG side does not depend on OUT (offset only).
* A half-size dummy on the VG side, source and drain on VG, gate on the inverse of RST, takes
* back the VG half of the channel charge when RST opens.
* TRM: nfet_01v8 VG-VREF, off with Vgs = -0.5 V like RST; VG - VREF is the offset only.
* Clamp: back-to-back diode-connected nfets VG-VREF (R-9): off within +-0.2 V, they take the
* current of an overload into VG.
.subckt wilrot_reset VDD VSS OUT VG VREF RST TRM
* RST switch: 20/0.5 gives ~210 ohm at ss_cold (Vgs 1.12 V) and ~190 ohm at ff_hot; L = 0.5
* (not 0.15) keeps the off channel current at Vgs = -0.5 V in the 1e-16 A range at 125 C
XMR OUT RST VG VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* half-size dummy on the VG side (same L, half W), shorted, gate on RSTB
XMRD VG RSTB VG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* RSTB inverter (VDD domain), sized to switch the dummy within ~100 ps of RST's edge
XMIP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRM switch: 4/0.5, ~1 kohm, holds VG at VREF in the trim hold (8.3 pF on VG: 10 ns)
XMT VG TRM VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Clamp: two diode-connected nfets, anti-parallel between VG and VREF
XMC1 VG VG VREF VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 VREF VREF VG VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends wilrot_reset
