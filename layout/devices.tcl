# Wilrot core devices
proc dev {name gen params} {
  load $name -silent
  box 0 0 0 0
  # guard ring with metal on its left and right sides only
  set p [dict merge [sky130::${gen}_defaults] {viagl 100 viagr 100 viagt 0 viagb 0 topc 1 botc 0} $params]
  sky130::${gen}_draw $p
  save $name
}
set here [file dirname [info script]]
set out [file normalize $here/../build/layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain d_*.mag devices.mag]
# level shifter
dev d_mip  sky130_fd_pr__pfet_01v8       {w 1 l 0.15}
dev d_min  sky130_fd_pr__nfet_01v8       {w 0.5 l 0.15}
dev d_n5   sky130_fd_pr__nfet_g5v0d10v5  {w 5 l 0.5}
dev d_n2   sky130_fd_pr__nfet_g5v0d10v5  {w 2 l 0.5}
dev d_n075 sky130_fd_pr__nfet_g5v0d10v5  {w 0.75 l 0.5}
dev d_pl2  sky130_fd_pr__pfet_g5v0d10v5  {w 0.75 l 2}
dev d_p075 sky130_fd_pr__pfet_g5v0d10v5  {w 0.75 l 0.5}
# switches
dev d_tgn  sky130_fd_pr__nfet_g5v0d10v5  {w 6 l 0.5}
dev d_tgp  sky130_fd_pr__pfet_g5v0d10v5  {w 5 l 0.5}
# VDD-presence detector
dev d_dp   sky130_fd_pr__pfet_g5v0d10v5  {w 0.42 l 20}
dev d_dn   sky130_fd_pr__nfet_g5v0d10v5  {w 2 l 4}
dev d_p3   sky130_fd_pr__pfet_g5v0d10v5  {w 3 l 0.5}
dev d_n15  sky130_fd_pr__nfet_g5v0d10v5  {w 1.5 l 0.5}
load devices -silent
set x 0
foreach c {d_mip d_min d_n5 d_n2 d_n075 d_pl2 d_p075 d_tgn d_tgp d_dp d_dn d_p3 d_n15} {
  box ${x}um 0 ${x}um 0
  getcell $c
  set x [expr {$x + 30}]
}
select top cell
gds write devices.gds
quit -noprompt
