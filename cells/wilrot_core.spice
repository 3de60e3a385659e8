* Wilrot switched-capacitor core
.subckt wilrot_core VDD VDDH VSS VINP VINN OUT VG SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7

* ---- VDD-presence detector (VDDH domain) ------------------------------------------
* Pull-up of DA to VDDH: one pfet 0.42/20 with its gate at VSS, about 4 uA at tt. Its |Vgs| = VDDH
* with no body effect, so even in weak inversion at a few tenths of a volt of VDDH it beats the
* off sensing nfet (Vgs = 0) and DA follows VDDH while VDD = 0 (a stack of three 0.42/20 pfets,
* 1.4 uA, lost to the nfet below 0.9 V of VDDH on a 1 ms ramp).
XMDP DA VSS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Sensing nfet, gate on VDD: 2/4 runs at a few tenths of a volt of overdrive at the pull-up
* current, which puts the release at VDD ~ 1.15 V (ff_hot) to 1.31 V (ss, -40 C, VDDH 5.5 V):
* above where the 1.8 V logic works, below the 1.62 V minimum supply.
XMDN DA VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Start-up caps for fast VDDH ramps (1 us), where the 4 uA pull-up and the inverters are too slow
* at low VDDH: DA is coupled up to VDDH, DB held to VSS, OFF coupled up to VDDH (200 fF against
* ~170 fF of OFF wiring and shifter gates), so each node starts in its hold state.
XCDA DA VDDH sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCDB DB VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCOFF OFF VDDH sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Two VDDH inverters: DA -> DB -> OFF (high = hold every switch open). The second one drives the
* OFF gates of 24 shifters (about 0.15 pF with wiring), in a few ns.
XMDI1P DB DA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMDI1N DB DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMDI2P OFF DB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDI2N OFF DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ---- unit 0 ----
* two half units, point-symmetric about the array's centre
XC0A VG BOT0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC0B VG BOT0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP0 VDD VDDH VSS SP0 OFF GP0 GPB0 wilrot_ls
XLSN0 VDD VDDH VSS SN0 OFF GN0 GNB0 wilrot_ls
XLSO0 VDD VDDH VSS SO0 OFF GO0 GOB0 wilrot_ls
XTP0 VINP BOT0 GP0 GPB0 VDDH VSS wilrot_tg
XTN0 VINN BOT0 GN0 GNB0 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO0 OUT GO0 BOT0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- unit 1 ----
* two half units, point-symmetric about the array's centre
XC1A VG BOT1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1B VG BOT1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP1 VDD VDDH VSS SP1 OFF GP1 GPB1 wilrot_ls
XLSN1 VDD VDDH VSS SN1 OFF GN1 GNB1 wilrot_ls
XLSO1 VDD VDDH VSS SO1 OFF GO1 GOB1 wilrot_ls
XTP1 VINP BOT1 GP1 GPB1 VDDH VSS wilrot_tg
XTN1 VINN BOT1 GN1 GNB1 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO1 OUT GO1 BOT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- unit 2 ----
* two half units, point-symmetric about the array's centre
XC2A VG BOT2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2B VG BOT2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP2 VDD VDDH VSS SP2 OFF GP2 GPB2 wilrot_ls
XLSN2 VDD VDDH VSS SN2 OFF GN2 GNB2 wilrot_ls
XLSO2 VDD VDDH VSS SO2 OFF GO2 GOB2 wilrot_ls
XTP2 VINP BOT2 GP2 GPB2 VDDH VSS wilrot_tg
XTN2 VINN BOT2 GN2 GNB2 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO2 OUT GO2 BOT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- unit 3 ----
* two half units, point-symmetric about the array's centre
XC3A VG BOT3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC3B VG BOT3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP3 VDD VDDH VSS SP3 OFF GP3 GPB3 wilrot_ls
XLSN3 VDD VDDH VSS SN3 OFF GN3 GNB3 wilrot_ls
XLSO3 VDD VDDH VSS SO3 OFF GO3 GOB3 wilrot_ls
XTP3 VINP BOT3 GP3 GPB3 VDDH VSS wilrot_tg
XTN3 VINN BOT3 GN3 GNB3 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO3 OUT GO3 BOT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- unit 4 ----
* two half units, point-symmetric about the array's centre
XC4A VG BOT4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC4B VG BOT4 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP4 VDD VDDH VSS SP4 OFF GP4 GPB4 wilrot_ls
XLSN4 VDD VDDH VSS SN4 OFF GN4 GNB4 wilrot_ls
XLSO4 VDD VDDH VSS SO4 OFF GO4 GOB4 wilrot_ls
XTP4 VINP BOT4 GP4 GPB4 VDDH VSS wilrot_tg
XTN4 VINN BOT4 GN4 GNB4 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO4 OUT GO4 BOT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- unit 5 ----
* two half units, point-symmetric about the array's centre
XC5A VG BOT5 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC5B VG BOT5 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP5 VDD VDDH VSS SP5 OFF GP5 GPB5 wilrot_ls
XLSN5 VDD VDDH VSS SN5 OFF GN5 GNB5 wilrot_ls
XLSO5 VDD VDDH VSS SO5 OFF GO5 GOB5 wilrot_ls
XTP5 VINP BOT5 GP5 GPB5 VDDH VSS wilrot_tg
XTN5 VINN BOT5 GN5 GNB5 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO5 OUT GO5 BOT5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- unit 6 ----
* two half units, point-symmetric about the array's centre
XC6A VG BOT6 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC6B VG BOT6 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP6 VDD VDDH VSS SP6 OFF GP6 GPB6 wilrot_ls
XLSN6 VDD VDDH VSS SN6 OFF GN6 GNB6 wilrot_ls
XLSO6 VDD VDDH VSS SO6 OFF GO6 GOB6 wilrot_ls
XTP6 VINP BOT6 GP6 GPB6 VDDH VSS wilrot_tg
XTN6 VINN BOT6 GN6 GNB6 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO6 OUT GO6 BOT6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- unit 7 ----
* two half units, point-symmetric about the array's centre
XC7A VG BOT7 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC7B VG BOT7 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XLSP7 VDD VDDH VSS SP7 OFF GP7 GPB7 wilrot_ls
XLSN7 VDD VDDH VSS SN7 OFF GN7 GNB7 wilrot_ls
XLSO7 VDD VDDH VSS SO7 OFF GO7 GOB7 wilrot_ls
XTP7 VINP BOT7 GP7 GPB7 VDDH VSS wilrot_tg
XTN7 VINN BOT7 GN7 GNB7 VDDH VSS wilrot_tg
* OUT switch: OUT sits near 0.5 V, so a 5 V gate gives ~4 V of overdrive; 5/0.5 gives ~150 ohm
XMO7 OUT GO7 BOT7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends wilrot_core
