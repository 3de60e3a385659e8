* Wilrot trim-search bench

.param vdd=1.8 vddh=5.0
.param vcm=2.5 vos=6m tstop=182u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
* planted offset at the OTA input
vos   vrefa vrefp {vos}
xdut vdd vddh 0 vinp vinn vrefp vrefa out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot_amp

vinp  vinp_s 0 {vcm}
vinn  vinn_s 0 {vcm}
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd})
vtl   tl_s 0 0
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.include probe_trim.inc
.end
