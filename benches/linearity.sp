* Wilrot linearity bench

.param vdd=1.8 vddh=5.0
.param vcm=2.5 tstop=602u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vrefp out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

* Vx levels: each mid-phi1 of its first cycle (C-2)
.param t1=123.5u t2=203.5u t3=283.5u t4=363.5u t5=443.5u t6=523.5u e=5n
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
