* Wilrot common-mode bench

.param vdd=1.8 vddh=5.0
.param vx=4.088m cm_from=2.0 cm=2.5 tstop=222u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vrefp out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

* CM step mid-phi1 of cycle 4; Vx mid-phi1 of cycle 14 (C-2)
vinp vinp_s 0 pwl(0 {cm_from} 43.5u {cm_from} 43.505u {cm} 143.5u {cm} 143.505u {cm+vx/2})
vinn vinn_s 0 pwl(0 {cm_from} 43.5u {cm_from} 43.505u {cm} 143.5u {cm} 143.505u {cm-vx/2})
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd})
vtl   tl_s 0 {vdd}
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.include probe.inc
.end
