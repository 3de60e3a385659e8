* Wilrot gain bench: the whole circuit, reset -> leading rotation at code 16 -> reset -> trim -> rotation
* Vx = 4.088 mV at 2.5 V common mode. Cycle n starts at the n-th CLK rise, t = 1 us + n x 10 us.
*   cycles 3..10   RUN with TRIM_LOAD, code 16, Vx = 0: the leading rotation (R-15)
*   114 us         RST_N falls in phi1 of cycle 11 (OFF) with TRIM_LOAD; 119 us RST_N rises
*   cycles 14..23  TRIM (two cycles a bit); DONE rises at the CLK rise of cycle 24
*   cycles 24..31  RUN at Vx = 0;  cycles 32..39  RUN at Vx = 4.088 mV
* OUT is sampled at each fall of VALID (the CLK rise that ends the cycle), where the measurement code
* also reads which unit's OUT switch is on from the gates after the level shifters (R-2, R-4).
* Figures (post: measure/wilrot.py on run.raw): gain_avg, feedback_units, trim_cycles,
* offset_before_mv, offset_after_mv, out_offset_after_mv, supply_ma, gap_min_ns.

.param vdd=1.8 vddh=5.0
.param vcm=2.5 vx=4.088m tstep=321u tstop=402u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vref out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

* Inputs: Vx steps at the start of cycle 32, away from any sampling edge
vinp  vinp_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep+5n} {vcm+vx/2})
vinn  vinn_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep+5n} {vcm-vx/2})
* RST_N: released at 3 us (TRIM_LOAD high: code 16), asserted at 114 us, released at 119 us (trim)
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd} 114u {vdd} 114.005u 0 119u 0 119.005u {vdd})
vtl   tl_s 0 pwl(0 {vdd} 114u {vdd} 114.005u 0)
* TRIM_IN = 16: TRIM_IN4 high
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.include probe.inc
.end
