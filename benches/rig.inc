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
* pacer: the time step bounded to about 5 ns for 150 ns after each CLK edge, where D1 ramps to C1
* with the unit enables live. A long step toward C1's switching was refused and ngspice retried a
* far shorter one from the refused solution, in which a closed PTR latch had flipped (E-1, mismatch
* sample 11: 1.94 ns after 12.3 ns). It does not suffice (notes/failures.md, sample 19 of the
* closing run of 4d130e5). The pacer's node is its own: a 1 pF load on an 8 MHz wave in a
* sin^2 window of 150 ns, whose truncation error sets the step; it draws no current from the circuit.
bpace pace 0 v = ((time-1u-5u*floor((time-1u)/5u)) < 150n) ? sin(pi*(time-1u-5u*floor((time-1u)/5u))/150n)^2*(1+0.5*sin(2*pi*8meg*time)) : 0
cpace pace 0 1p
rrst  rst_s rst_n 1k
rtl   tl_s tl 1k
* next stage: 2 pF
xcl   out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
