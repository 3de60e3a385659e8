* Wilrot comparator bench
.param vdd=1.8 vddh=5.0

* supplies through 1 ohm
vsup vdds 0 {vdd}
rsup vdds vdd 1
vss vss 0 0

* clock: rises at 10, 20, 30, 40, 50 us; high 5 us
vclk clks 0 pulse(0 {vdd} 10u 5n 5n 4.995u 10u)
rclk clks clk 1k

* inputs
vinn inns 0 0.5
rinn inns inn 1k
vinp inps 0 pwl(0 0.49 17.5u 0.49 17.502u 0.5001 27.5u 0.5001 27.502u 0.4999
+ 37.5u 0.4999 37.502u 0.51 47.5u 0.51 47.502u 0.49)
rinp inps inp 1k

xdut vdd vss inp inn clk q wilrot_comp
* the controller's input buffer as the load of Q
xld q vss vss vdd vdd qb sky130_fd_sc_hd__inv_1

* the same comparator on the real input nodes, for the kickback only
vsupk vddks 0 {vdd}
rsupk vddks vddk 1
vinpk inpks 0 0.5
rinpk inpks inpk 1k
cinpk inpk 0 2p
rinnk inns innk 1k
cinnk innk 0 100n
xk vddk vss inpk innk clk qk wilrot_comp
xldk qk vss vss vddk vddk qbk sky130_fd_sc_hd__inv_1

* A 0.1 mV decision is a 1e-4 imbalance of the pair's currents: at the project's reltol of 1e-4
* the integration error alone flipped it (both 0.1 mV decisions came out inverted while 1e-5 and
* 1e-6 agree), so this bench runs at 1e-6, the architecture's floor.
.option reltol=1e-6
.tran 2n 60u
.save v(clk) v(q) i(vsup) v(inpk)

* decisions: Q at the end of each precharge, just before the next evaluation (held by the latch)
.meas tran vq_pos find v(q) at=29.9u
.meas tran vq_neg find v(q) at=39.9u
.meas tran vq_pos_10mv find v(q) at=49.9u
.meas tran vq_neg_10mv find v(q) at=59.9u
.meas tran q_pos param='vq_pos > 0.5*vdd ? 1 : 0'
.meas tran q_neg param='vq_neg > 0.5*vdd ? 1 : 0'
.meas tran q_pos_10mv param='vq_pos_10mv > 0.5*vdd ? 1 : 0'
.meas tran q_neg_10mv param='vq_neg_10mv > 0.5*vdd ? 1 : 0'
* decision time at 0.1 mV: CLK 50% to Q 50%, for the rising and the falling decision
.meas tran td_rise trig v(clk) val='0.5*vdd' rise=1 td=19u targ v(q) val='0.5*vdd' rise=1 td=19u
.meas tran td_fall trig v(clk) val='0.5*vdd' rise=1 td=29u targ v(q) val='0.5*vdd' fall=1 td=29u
.meas tran t_dec_ns param='1e9*max(td_rise, td_fall)'
* average current over four whole cycles
* (vsup's current is negative when it supplies)
.meas tran i_avg avg i(vsup) from=10u to=50u
.meas tran i_comp_ua param='-1e6*i_avg'
* kickback on the OUT-like input during the evaluation that starts at 40 us (inputs at 0.5 V)
.meas tran vk_max max v(inpk) from=39.99u to=40.2u
.meas tran vk_min min v(inpk) from=39.99u to=40.2u
.meas tran kick_mv param='1e3*max(vk_max-0.5, 0.5-vk_min)'

* (the batch run does the .tran; signoff sets num_threads=1)
.end
