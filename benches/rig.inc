* Wilrot whole-circuit rig, shared by the gain, linearity and cm benches: the sources and loads of the
* plan (supplies through 1 ohm, VREF through 1 kohm with 100 nF, inputs through 1 kohm, CLK with 5 ns
* edges, OUT loaded by 2 pF of MIM), and the device under test. A bench that includes it defines the
* sources vinp_s, vinn_s (input levels), rst_s and tl_s (RST_N, TRIM_LOAD), ti_hi and ti_lo, and the
* device under test xdut on these nets.
vdd   vdd_s  0 {vdd}
rdd   vdd_s  vdd 1
vddh  vddh_s 0 {vddh}
rddh  vddh_s vddh 1
vref  vref_s 0 0.5
rref  vref_s vref 1k
cref  vref 0 100n
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k
* Clock, 100 kHz, 5 ns edges, high (phi1) first, rising at 1 us + n x 10 us
vclk  clk_s 0 pulse(0 {vdd} 1u 5n 5n 4.995u 10u)
rclk  clk_s clk 50
rrst  rst_s rst_n 1k
rtl   tl_s tl 1k
xcl   out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
