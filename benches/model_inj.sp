* Wilrot model: charge left on VG at the CLK fall
* Phi1 with unit 0 on OUT and units 1..7 on VINP, VINP = VINN; then the break as the phases block
* makes it (RST opens, D1 later the VINP switches open, D2 later the VINN switches close) and phi2.
* With no input step, what moves VG and OUT is the charge the switches leave on VG.

.param vdd=1.8 vddh=5.0
.param t0=0.5u d1=55n d2=177n tr=1n
vdd   vdd_s 0 {vdd}
rdd   vdd_s vdd 1
vddh  vddh_s 0 {vddh}
rddh  vddh_s vddh 1
vref  vref_s 0 0.5
rref  vref_s vref 1k
cref  vref 0 100n
vinp  vinp_s 0 2.5
vinn  vinn_s 0 2.5
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k
vlo   lo 0 0
vhi   hi 0 {vdd}

xbias vdd 0 0 ib wilrot_bias
xota  vdd 0 vref vg out ib lo lo lo lo hi wilrot_ota
xrst  vdd 0 out vg vref rst lo wilrot_reset
xcmp  vdd 0 out vref lo q wilrot_comp
xcore vdd vddh 0 vinp vinn out vg lo sp sp sp sp sp sp sp lo sn sn sn sn sn sn sn
+ hi lo lo lo lo lo lo lo wilrot_core
xcl   out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cwout out 0 12f
cwvg  vg 0 5f

* enables through kit buffers, as the phases block drives them
vrst  rst_s 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
vsp   sp_s 0 pwl(0 {vdd} {t0+d1} {vdd} {t0+d1+tr} 0)
vsn   sn_s 0 pwl(0 0 {t0+d1+d2} 0 {t0+d1+d2+tr} {vdd})
xbr   rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbp   sp_s 0 0 vdd vdd sp sky130_fd_sc_hd__buf_1
xbn   sn_s 0 0 vdd vdd sn sky130_fd_sc_hd__buf_1

.control
set num_threads=1
tran 1n 3u
meas tran vg0 find v(vg) at=0.45u
meas tran out0 find v(out) at=0.45u
meas tran vg2 find v(vg) at=2.95u
meas tran out2 find v(out) at=2.95u
let dvg = (vg2 - vg0)*1000
let dout = (out2 - out0)*1000
echo "dvg_mv = $&dvg"
echo "dout_mv = $&dout"
.endc
.end
