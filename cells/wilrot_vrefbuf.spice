* Wilrot VREF well buffer
.subckt wilrot_vrefbuf VDD VSS VREF VREFB PB
* ---- tail: 8 units of the clamp's 1/2 bias pfet, about 5 uA at tt ----
XMT TS PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* ---- input pair: lvt for headroom at 0.5 V ----
* W L = 256 um2: the offset adds to every VG-side junction's bias; at 8/2 it was 5.4 mV sigma and
* vg_leak reached 221 pA at ff_hot over 40 samples (limit 50); bandwidth is not needed, since
* VREFB only biases wells and the reservoir below takes each kick
* M1 on the VREF pin: its gate is all the pin sees of this cell
XM1 DA VREF TS TS sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* M2 closes unity feedback: gate on its own drain, the output
XM2 VREFB VREFB TS TS sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* ---- nfet mirror load: W L = 128 um2 against its share of the offset ----
XMN1 DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 VREFB DA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- output reservoir: about 4 pF, the dominant pole above the mirror's (about 1.5 pF at DA) ----
XCB VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends wilrot_vrefbuf
