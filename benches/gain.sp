* Wilrot gain bench

.param vdd=1.8 vddh=5.0
.param vcm=2.5 vx=4.088m tstep=173.5u tstop=252u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vrefp out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

* Vx: mid-phi1 of cycle 17, away from sampling (C-2)
vinp  vinp_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep+5n} {vcm+vx/2})
vinn  vinn_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep+5n} {vcm-vx/2})
* release; the trim starts at code 16 in cycle 3
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd})
vtl   tl_s 0 0
* TRIM_IN, not loaded
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.include probe.inc
.end
