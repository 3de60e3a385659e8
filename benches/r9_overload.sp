* Wilrot R-9 overload run
.param vdd=1.8 vddh=5.0
.csparam tstop=200u

.include ../cells/wilrot.spice
.include rig.inc
xdut vdd vddh 0 vinp vinn vrefp out valid clk rst_n tl ti_lo ti_lo ti_lo ti_lo ti_hi
+ to0 to1 to2 to3 to4 done wilrot

vinp  vinp_s 0 pwl(0 0 58.5u 0 58.505u {vddh} 78.5u {vddh} 78.505u 0 158.5u 0 158.505u 4.5)
vinn  vinn_s 0 pwl(0 0 108.5u 0 108.505u {vddh} 128.5u {vddh} 128.505u 0 158.5u 0 158.505u 4.5)
vrst  rst_s 0 pwl(0 0 3u 0 3.005u {vdd})
vtl   tl_s 0 {vdd}
vti1  ti_hi 0 {vdd}
vti0  ti_lo 0 0

.control
set num_threads=1
save v(out) v(vref) v(valid) v(xdut.xamp.vg) i(vrefpin)
tran 1u $&tstop
let vgr = v(xdut.xamp.vg) - v(vref)
meas tran vga_max_v max vgr from=58u to=78u
meas tran vga_min_v min vgr from=58u to=88u
meas tran vgb_max_v max vgr from=108u to=138u
meas tran vgb_min_v min vgr from=108u to=138u
meas tran vgc_max_v max vgr from=158u to=200u
meas tran vgc_min_v min vgr from=158u to=200u
meas tran qa integ i(vrefpin) from=58u to=88u
meas tran qb integ i(vrefpin) from=108u to=138u
meas tran qc integ i(vrefpin) from=158u to=168u
* samples: VALID falls at 41, 51 us ... (RUN from 31 us); fall k is at 31 + 10k us
meas tran out_pre_v find v(out) when v(valid)=0.9 fall=2
meas tran out_a1_v find v(out) when v(valid)=0.9 fall=6
meas tran out_a2_v find v(out) when v(valid)=0.9 fall=7
meas tran out_b1_v find v(out) when v(valid)=0.9 fall=11
meas tran out_b2_v find v(out) when v(valid)=0.9 fall=12
meas tran out_c1_v find v(out) when v(valid)=0.9 fall=14
meas tran out_c2_v find v(out) when v(valid)=0.9 fall=15
meas tran out_c3_v find v(out) when v(valid)=0.9 fall=16
let vg_peak_v = max(max(max(vga_max_v, -vga_min_v), max(vgb_max_v, -vgb_min_v)), max(vgc_max_v, -vgc_min_v))
let q_vref_pc = max(max(abs(qa), abs(qb)), abs(qc))*1e12
print vg_peak_v q_vref_pc
.endc
.end
