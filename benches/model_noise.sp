* Wilrot model: OTA noise density
* The OTA in unity gain with its next stage and the comparator; input-referred density from .noise.

.param vdd=1.8 vddh=5.0
vdd   vdd_s 0 {vdd}
rdd   vdd_s vdd 1
* INP driven directly: the density is the OTA's alone
vin   inp 0 dc 0.5 ac 1
vlo   lo 0 0
vhi   hi 0 {vdd}
xbias vdd 0 0 ib wilrot_bias
xota  vdd 0 inp out out ib lo lo lo lo hi wilrot_ota
xcmp  vdd 0 out inp lo q wilrot_comp
xcl   out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.options sparse
.control
set num_threads=1
set wr_singlescale
noise v(out) vin dec 20 10 1e9
setplot noise1
wrdata ota_noise.txt inoise_spectrum
let dens = inoise_spectrum[60]
echo "density_10khz = $&dens"
.endc
.end
