* Wilrot common-mode bench, one common mode a run: the whole circuit with TRIM_LOAD (code 16),
* Vx = 4.088 mV. benches/cm_sweep.py runs this deck once for each common mode, 0 to 4.5 V in 0.5 V
* steps, each run stepping from the previous common mode (cm_from) to its own (cm), four at a time,
* and takes the spread of the ten gains (second review, case 3).
* Cycle n starts at t = 1 us + n x 10 us; RST_N rises at 3 us, RUN from cycle 3 at cm_from.
*   cycle 4 (41 us): the common-mode step; cycles 4..5 recovery
*   cycles 6..13 Vx = 0;  cycles 14..21 Vx = 4.088 mV (from 141 us); paired by the unit read from the gates
.param vdd=1.8 vddh=5.0
.param vx=4.088m cm_from=2.0 cm=2.5 tstop=222u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vref out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

vinp vinp_s 0 pwl(0 {cm_from} 41u {cm_from} 41.005u {cm} 141u {cm} 141.005u {cm+vx/2})
vinn vinn_s 0 pwl(0 {cm_from} 41u {cm_from} 41.005u {cm} 141u {cm} 141.005u {cm-vx/2})
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd})
vtl   tl_s 0 {vdd}
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.include probe.inc
.end
