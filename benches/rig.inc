* Wilrot whole-circuit rig
* supplies through 1 ohm
vdd   vdd_s  0 {vdd}
rdd   vdd_s  vdd 1
vddh  vddh_s 0 {vddh}
rddh  vddh_s vddh 1
* VREF: 1 kohm, 100 nF; vrefpin reads the pin's current
vref  vref_s 0 0.5
rref  vref_s vref 1k
cref  vref 0 100n
vrefpin vref vrefp 0
* inputs through 1 kohm
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k
* CLK: 100 kHz, 5 ns edges, rises at 1 us + n x 10 us
vclk  clk_s 0 pulse(0 {vdd} 1u 5n 5n 4.995u 10u)
rclk  clk_s clk 50
* a breakpoint 20 ns ahead of each CLK edge keeps the step onto the edge short: one step of 863 ns
* onto the ramp's start gave a false state in the enable path (C-5, mismatch sample 24)
vbp   bp 0 pulse(0 1 0.98u 1n 1n 4.999u 10u)
rbp   bp 0 1meg
rrst  rst_s rst_n 1k
rtl   tl_s tl 1k
* next stage: 2 pF
xcl   out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
