* Wilrot top level

.subckt wilrot VDD VDDH VSS VINP VINN VREF OUT VALID CLK RST_N TRIM_LOAD
+ TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 DONE
* OTA input on VREFA: a bench can plant an offset there
xamp VDD VDDH VSS VINP VINN VREF VREF OUT VALID CLK RST_N TRIM_LOAD
+ TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 DONE
+ wilrot_amp
.ends wilrot

.subckt wilrot_amp VDD VDDH VSS VINP VINN VREF VREFA OUT VALID CLK RST_N TRIM_LOAD
+ TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 DONE

* ---- analog blocks ----------------------------------------------------------------
* IBN spare, tied off
xbias VDD VSS VSS IBP wilrot_bias
xota  VDD VSS VREFA VG OUT IBP TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 wilrot_ota
xrst  VDD VSS OUT VG VREF RST TRM wilrot_reset
xcmp  VDD VSS OUT VREF CMPCLK Q wilrot_comp
xcore VDD VDDH VSS VINP VINN OUT VG
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ wilrot_core
xph   VDD VSS CLK PTR0 PTR1 PTR2 PTR3 PTR4 PTR5 PTR6 PTR7 MODE0 MODE1 TPH
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ RST TRM CMPCLK VALID wilrot_phases

* Estimated wire loads of the top-level nets (the core carries its own on VG, OUT and the plates):
* OUT runs from the OTA to the core, the reset cell and the comparator, about 150 um of met2 at
* 0.08 fF/um to ground; VG from the OTA input to the reset cell, about 60 um, kept off OUT (R-3).
cwout OUT VSS 12f
cwvg  VG  VSS 5f

* ---- input reservoirs (D-2) ------------------------------------------------------------
* 4 pF MIM on each input pin supplies the channel charge of the switches closing onto it: near a
* rail only one device of each gate turns on and nothing cancels its charge; behind 1 kohm the
* pin then dipped 0.58 V and VG - VREF reached -0.38 V at CM = VDDH (ff_hot), past the VG-side
* junctions' turn-on. With 4 pF: -0.16 V. Identical on both pins, so common mode only.
xcinp VINP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=64
xcinn VINN VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=64

* ---- controller (rtl/wilrot_ctrl.sv in Icarus through d_cosim) ----------------------
* Inputs read at half the supply; the bridges are the simulator's interface to the logic.
actl_in [CLK RST_N TRIM_LOAD Q TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4]
+ [d_clk d_rstn d_tl d_q d_ti0 d_ti1 d_ti2 d_ti3 d_ti4] wilrot_ctl_in
actl [d_clk d_rstn d_tl d_q d_ti0 d_ti1 d_ti2 d_ti3 d_ti4]
+ [d_p0 d_p1 d_p2 d_p3 d_p4 d_p5 d_p6 d_p7 d_m0 d_m1 d_tph d_t0 d_t1 d_t2 d_t3 d_t4 d_done] wilrot_ctl
actl_out [d_p0 d_p1 d_p2 d_p3 d_p4 d_p5 d_p6 d_p7 d_m0 d_m1 d_tph d_t0 d_t1 d_t2 d_t3 d_t4 d_done]
+ [a_p0 a_p1 a_p2 a_p3 a_p4 a_p5 a_p6 a_p7 a_m0 a_m1 a_tph a_t0 a_t1 a_t2 a_t3 a_t4 a_done] wilrot_ctl_out
.model wilrot_ctl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model wilrot_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wilrot_ctrl_sim.vvp"]
* 1 ns edges from the logic's output cells; the kit buffers below take them to the analog blocks.
.model wilrot_ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9 input_load=1e-15

* One kit buffer per controller output (buf_1: a few fF of load each, the phases block latches
* them long after they settle).
xbp0 a_p0 VSS VSS VDD VDD PTR0 sky130_fd_sc_hd__buf_1
xbp1 a_p1 VSS VSS VDD VDD PTR1 sky130_fd_sc_hd__buf_1
xbp2 a_p2 VSS VSS VDD VDD PTR2 sky130_fd_sc_hd__buf_1
xbp3 a_p3 VSS VSS VDD VDD PTR3 sky130_fd_sc_hd__buf_1
xbp4 a_p4 VSS VSS VDD VDD PTR4 sky130_fd_sc_hd__buf_1
xbp5 a_p5 VSS VSS VDD VDD PTR5 sky130_fd_sc_hd__buf_1
xbp6 a_p6 VSS VSS VDD VDD PTR6 sky130_fd_sc_hd__buf_1
xbp7 a_p7 VSS VSS VDD VDD PTR7 sky130_fd_sc_hd__buf_1
xbm0 a_m0 VSS VSS VDD VDD MODE0 sky130_fd_sc_hd__buf_1
xbm1 a_m1 VSS VSS VDD VDD MODE1 sky130_fd_sc_hd__buf_1
xbtp a_tph VSS VSS VDD VDD TPH sky130_fd_sc_hd__buf_1
* The trim code drives the OTA's DAC switches and the TRIM_OUT pins: buf_2 for the pin's load.
xbt0 a_t0 VSS VSS VDD VDD TRIM_OUT0 sky130_fd_sc_hd__buf_2
xbt1 a_t1 VSS VSS VDD VDD TRIM_OUT1 sky130_fd_sc_hd__buf_2
xbt2 a_t2 VSS VSS VDD VDD TRIM_OUT2 sky130_fd_sc_hd__buf_2
xbt3 a_t3 VSS VSS VDD VDD TRIM_OUT3 sky130_fd_sc_hd__buf_2
xbt4 a_t4 VSS VSS VDD VDD TRIM_OUT4 sky130_fd_sc_hd__buf_2
xbdn a_done VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends wilrot_amp
