* Wilrot linearity bench: the whole circuit with TRIM_LOAD (code 16), 2.5 V common mode;
* offset-corrected averaged gain at Vx = 2.5, 5, 10, 15, 20 and 25 mV against one rotation at Vx = 0.
* Cycle n starts at t = 1 us + n x 10 us. RST_N rises at 3 us; RUN from cycle 3.
*   cycles 4..11 Vx = 0; then 8 cycles at each level: 12..19 2.5 mV, 20..27 5 mV, 28..35 10 mV,
*   36..43 15 mV, 44..51 20 mV, 52..59 25 mV. Each level starts at its first cycle's CLK rise.
* Figure (post: measure/wilrot.py on run.raw): nl_pct = (Gmax - Gmin)/Gavr over the six levels.

.param vdd=1.8 vddh=5.0
.param vcm=2.5 tstop=602u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vref out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

* Vx(t) = vinp - vinn, split evenly about the common mode; steps at 121, 201, 281, 361, 441, 521 us
.param t1=121u t2=201u t3=281u t4=361u t5=441u t6=521u e=5n
vinp  vinp_s 0 pwl(0 {vcm} {t1} {vcm} {t1+e} {vcm+1.25m} {t2} {vcm+1.25m} {t2+e} {vcm+2.5m}
+ {t3} {vcm+2.5m} {t3+e} {vcm+5m} {t4} {vcm+5m} {t4+e} {vcm+7.5m} {t5} {vcm+7.5m} {t5+e} {vcm+10m}
+ {t6} {vcm+10m} {t6+e} {vcm+12.5m})
vinn  vinn_s 0 pwl(0 {vcm} {t1} {vcm} {t1+e} {vcm-1.25m} {t2} {vcm-1.25m} {t2+e} {vcm-2.5m}
+ {t3} {vcm-2.5m} {t3+e} {vcm-5m} {t4} {vcm-5m} {t4+e} {vcm-7.5m} {t5} {vcm-7.5m} {t5+e} {vcm-10m}
+ {t6} {vcm-10m} {t6+e} {vcm-12.5m})
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd})
vtl   tl_s 0 {vdd}
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.include probe.inc
.end
