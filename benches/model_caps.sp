* Wilrot model: unit capacitances of the core
* VG held at VREF; 1 kHz on VINP with one unit's TG closed gives that unit's C, with none closed the
* VINP wiring's own coupling; 1 kHz on OUT with every OUT switch open gives the OUT-VG coupling.

.param vdd=1.8 vddh=5.0
vdd   vdd_s 0 {vdd}
rdd   vdd_s vdd 1
vddh  vddh_s 0 {vddh}
rddh  vddh_s vddh 1
vvg   vg 0 0.5
vout  out 0 dc 0.5 ac 0
vinp  vinp_s 0 dc 2.5 ac 1
vinn  vinn_s 0 dc 2.5 ac 0
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k
* switch enables, 1.8 V logic (the core's shifters take them to VDDH)
vsp0 sp0 0 0
vsp1 sp1 0 0
vsp2 sp2 0 0
vsp3 sp3 0 0
vsp4 sp4 0 0
vsp5 sp5 0 0
vsp6 sp6 0 0
vsp7 sp7 0 0
vsn0 sn0 0 {vdd}
vsn1 sn1 0 {vdd}
vsn2 sn2 0 {vdd}
vsn3 sn3 0 {vdd}
vsn4 sn4 0 {vdd}
vsn5 sn5 0 {vdd}
vsn6 sn6 0 {vdd}
vsn7 sn7 0 {vdd}
vso  so 0 0
xcore vdd vddh 0 vinp vinn out vg sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
+ so so so so so so so so wilrot_core

.control
set num_threads=1
op
let hi = v(vdd_s)
set hi = "$&hi"
* VINP's own coupling, every TG to VINP open
ac lin 1 1k 1k
let ibase = imag(i(vvg))
echo "ibase = $&ibase"
* one unit at a time on VINP
foreach k 0 1 2 3 4 5 6 7
  alter vsp$k dc = $hi
  alter vsn$k dc = 0
  ac lin 1 1k 1k
  let iu = imag(i(vvg))
  echo "iunit$k = $&iu"
  alter vsp$k dc = 0
  alter vsn$k dc = $hi
end
* OUT to VG, every OUT switch open
alter vinp ac = 0
alter vout ac = 1
ac lin 1 1k 1k
let iov = imag(i(vvg))
echo "iov = $&iov"
.endc
.end
