* Wilrot R-7 reset run
.param vdd=1.8 vddh=5.0
.param vx=4.088m
.csparam tstop=150u

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vrefp out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

vinp  vinp_s 0 {vddh+vx/2-vx}
vinn  vinn_s 0 {vddh-vx/2-vx}
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd} 53.5u {vdd} 53.505u 0 58.5u 0 58.505u {vdd}
+ 98.5u {vdd} 98.505u 0 103.5u 0 103.505u {vdd})
vtl   tl_s 0 {vdd}
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.control
set num_threads=1
save v(out) v(vref) v(valid) v(xdut.xamp.vg) i(vrefpin) v(vinp) v(vinn) v(vinp_s) v(vinn_s)
tran 1u $&tstop
let vgr = v(xdut.xamp.vg) - v(vref)
let iin = (v(vinp_s) - v(vinp))/1k
let iin2 = (v(vinn_s) - v(vinn))/1k
meas tran out_max_v max v(out)
meas tran out_min_v min v(out)
meas tran vg_max_v max vgr
meas tran vg_min_v min vgr
meas tran iinp_hi max iin
meas tran iinp_lo min iin
meas tran iinn_hi max iin2
meas tran iinn_lo min iin2
meas tran ivref_hi max i(vrefpin)
meas tran ivref_lo min i(vrefpin)
* samples: VALID falls (phi2 ends); before each reset and at the end
* charge into the VREF pin over one RUN cycle before the first reset (C-1)
meas tran qcyc integ i(vrefpin) from=41u to=51u
meas tran out_before1_v find v(out) when v(valid)=0.9 fall=2
meas tran out_before2_v find v(out) when v(valid)=0.9 fall=3
meas tran out_end_v find v(out) when v(valid)=0.9 fall=last
let in_max_ua = 1e6*max(max(abs(iinp_hi), abs(iinp_lo)), max(abs(iinn_hi), abs(iinn_lo)))
let vref_pin_ua = 1e6*max(abs(ivref_hi), abs(ivref_lo))
let q_vref_cycle_pc = qcyc*1e12
print out_max_v out_min_v vg_max_v vg_min_v in_max_ua vref_pin_ua q_vref_cycle_pc out_before1_v out_before2_v out_end_v
.endc
.end
