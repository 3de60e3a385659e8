* Wilrot trim-search bench (second review, case 2; R-5): the whole circuit (wilrot_amp, the top level
* less its one wire from VREF to the OTA's input) with a known offset of +6 mV, then -6 mV, in series
* with the OTA's non-inverting input, so that the search must meet a real offset at every corner
* (the row trim_residual runs the deck at vos = +6 mV and -6 mV).
* RST_N rises at 3 us with TRIM_LOAD low: TRIM in cycles 3..12, DONE at the CLK rise of cycle 13,
* RUN at Vx = 0 in cycles 14..21, sampled at VALID's fall.
* Figures (post: measure/wilrot.py trim): out_offset_mv = |mean(OUT - VREF)| over the rotation after
* the trim (the budget's 1.5 mV at OUT), and trim_code.

.param vdd=1.8 vddh=5.0
.param vcm=2.5 vos=6m tstop=222u
.csparam tstop={tstop}

.include ../cells/wilrot.spice
.include rig.inc
* The known offset: the OTA's non-inverting input sits vos above VREF
vos   vrefa vref {vos}
xdut vdd vddh 0 vinp vinn vref vrefa out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot_amp

vinp  vinp_s 0 {vcm}
vinn  vinn_s 0 {vcm}
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd})
vtl   tl_s 0 0
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.include probe_trim.inc
.end
