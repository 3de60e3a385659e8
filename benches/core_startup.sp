* Wilrot core start-up bench
.param vdd=1.8 vddh=5.0
VREFS r05 0 0.5

* ---- h1u ----
VH_h1u vhs_h1u 0 PWL(0 0 0.0001 0 0.000101 {vddh})
RH_h1u vhs_h1u vh_h1u 1
VD_h1u vds_h1u 0 PWL(0 0 0.0015 0 0.001501 {vdd})
RD_h1u vds_h1u vd_h1u 1
EP_h1u ip_h1u 0 vhs_h1u 0 0.6
RP_h1u ip_h1u vinp_h1u 1k
EN_h1u in_h1u 0 vhs_h1u 0 0.4
RN_h1u in_h1u vinn_h1u 1k
RO_h1u r05 out_h1u 100k
CO_h1u out_h1u 0 2p
RG_h1u r05 vg_h1u 1Meg
VE_h1u en_h1u 0 0
REp0_h1u en_h1u sp0_h1u 1k
REp1_h1u en_h1u sp1_h1u 1k
REp2_h1u en_h1u sp2_h1u 1k
REp3_h1u en_h1u sp3_h1u 1k
REp4_h1u en_h1u sp4_h1u 1k
REp5_h1u en_h1u sp5_h1u 1k
REp6_h1u en_h1u sp6_h1u 1k
REp7_h1u en_h1u sp7_h1u 1k
REn0_h1u en_h1u sn0_h1u 1k
REn1_h1u en_h1u sn1_h1u 1k
REn2_h1u en_h1u sn2_h1u 1k
REn3_h1u en_h1u sn3_h1u 1k
REn4_h1u en_h1u sn4_h1u 1k
REn5_h1u en_h1u sn5_h1u 1k
REn6_h1u en_h1u sn6_h1u 1k
REn7_h1u en_h1u sn7_h1u 1k
REo0_h1u en_h1u so0_h1u 1k
REo1_h1u en_h1u so1_h1u 1k
REo2_h1u en_h1u so2_h1u 1k
REo3_h1u en_h1u so3_h1u 1k
REo4_h1u en_h1u so4_h1u 1k
REo5_h1u en_h1u so5_h1u 1k
REo6_h1u en_h1u so6_h1u 1k
REo7_h1u en_h1u so7_h1u 1k
xh1u vd_h1u vh_h1u 0 vinp_h1u vinn_h1u out_h1u vg_h1u
+ sp0_h1u sp1_h1u sp2_h1u sp3_h1u sp4_h1u sp5_h1u sp6_h1u sp7_h1u
+ sn0_h1u sn1_h1u sn2_h1u sn3_h1u sn4_h1u sn5_h1u sn6_h1u sn7_h1u
+ so0_h1u so1_h1u so2_h1u so3_h1u so4_h1u so5_h1u so6_h1u so7_h1u
+ wilrot_core

* ---- h1m ----
VH_h1m vhs_h1m 0 PWL(0 0 0.0001 0 0.0011 {vddh})
RH_h1m vhs_h1m vh_h1m 1
VD_h1m vds_h1m 0 PWL(0 0 0.0015 0 0.0025 {vdd})
RD_h1m vds_h1m vd_h1m 1
EP_h1m ip_h1m 0 vhs_h1m 0 0.6
RP_h1m ip_h1m vinp_h1m 1k
EN_h1m in_h1m 0 vhs_h1m 0 0.4
RN_h1m in_h1m vinn_h1m 1k
RO_h1m r05 out_h1m 100k
CO_h1m out_h1m 0 2p
RG_h1m r05 vg_h1m 1Meg
VE_h1m en_h1m 0 0
REp0_h1m en_h1m sp0_h1m 1k
REp1_h1m en_h1m sp1_h1m 1k
REp2_h1m en_h1m sp2_h1m 1k
REp3_h1m en_h1m sp3_h1m 1k
REp4_h1m en_h1m sp4_h1m 1k
REp5_h1m en_h1m sp5_h1m 1k
REp6_h1m en_h1m sp6_h1m 1k
REp7_h1m en_h1m sp7_h1m 1k
REn0_h1m en_h1m sn0_h1m 1k
REn1_h1m en_h1m sn1_h1m 1k
REn2_h1m en_h1m sn2_h1m 1k
REn3_h1m en_h1m sn3_h1m 1k
REn4_h1m en_h1m sn4_h1m 1k
REn5_h1m en_h1m sn5_h1m 1k
REn6_h1m en_h1m sn6_h1m 1k
REn7_h1m en_h1m sn7_h1m 1k
REo0_h1m en_h1m so0_h1m 1k
REo1_h1m en_h1m so1_h1m 1k
REo2_h1m en_h1m so2_h1m 1k
REo3_h1m en_h1m so3_h1m 1k
REo4_h1m en_h1m so4_h1m 1k
REo5_h1m en_h1m so5_h1m 1k
REo6_h1m en_h1m so6_h1m 1k
REo7_h1m en_h1m so7_h1m 1k
xh1m vd_h1m vh_h1m 0 vinp_h1m vinn_h1m out_h1m vg_h1m
+ sp0_h1m sp1_h1m sp2_h1m sp3_h1m sp4_h1m sp5_h1m sp6_h1m sp7_h1m
+ sn0_h1m sn1_h1m sn2_h1m sn3_h1m sn4_h1m sn5_h1m sn6_h1m sn7_h1m
+ so0_h1m so1_h1m so2_h1m so3_h1m so4_h1m so5_h1m so6_h1m so7_h1m
+ wilrot_core

* ---- d1u ----
VH_d1u vhs_d1u 0 PWL(0 0 0.0015 0 0.001501 {vddh})
RH_d1u vhs_d1u vh_d1u 1
VD_d1u vds_d1u 0 PWL(0 0 0.0001 0 0.000101 {vdd})
RD_d1u vds_d1u vd_d1u 1
EP_d1u ip_d1u 0 vhs_d1u 0 0.6
RP_d1u ip_d1u vinp_d1u 1k
EN_d1u in_d1u 0 vhs_d1u 0 0.4
RN_d1u in_d1u vinn_d1u 1k
RO_d1u r05 out_d1u 100k
CO_d1u out_d1u 0 2p
RG_d1u r05 vg_d1u 1Meg
VE_d1u en_d1u 0 0
REp0_d1u en_d1u sp0_d1u 1k
REp1_d1u en_d1u sp1_d1u 1k
REp2_d1u en_d1u sp2_d1u 1k
REp3_d1u en_d1u sp3_d1u 1k
REp4_d1u en_d1u sp4_d1u 1k
REp5_d1u en_d1u sp5_d1u 1k
REp6_d1u en_d1u sp6_d1u 1k
REp7_d1u en_d1u sp7_d1u 1k
REn0_d1u en_d1u sn0_d1u 1k
REn1_d1u en_d1u sn1_d1u 1k
REn2_d1u en_d1u sn2_d1u 1k
REn3_d1u en_d1u sn3_d1u 1k
REn4_d1u en_d1u sn4_d1u 1k
REn5_d1u en_d1u sn5_d1u 1k
REn6_d1u en_d1u sn6_d1u 1k
REn7_d1u en_d1u sn7_d1u 1k
REo0_d1u en_d1u so0_d1u 1k
REo1_d1u en_d1u so1_d1u 1k
REo2_d1u en_d1u so2_d1u 1k
REo3_d1u en_d1u so3_d1u 1k
REo4_d1u en_d1u so4_d1u 1k
REo5_d1u en_d1u so5_d1u 1k
REo6_d1u en_d1u so6_d1u 1k
REo7_d1u en_d1u so7_d1u 1k
xd1u vd_d1u vh_d1u 0 vinp_d1u vinn_d1u out_d1u vg_d1u
+ sp0_d1u sp1_d1u sp2_d1u sp3_d1u sp4_d1u sp5_d1u sp6_d1u sp7_d1u
+ sn0_d1u sn1_d1u sn2_d1u sn3_d1u sn4_d1u sn5_d1u sn6_d1u sn7_d1u
+ so0_d1u so1_d1u so2_d1u so3_d1u so4_d1u so5_d1u so6_d1u so7_d1u
+ wilrot_core

* ---- d1m ----
VH_d1m vhs_d1m 0 PWL(0 0 0.0015 0 0.0025 {vddh})
RH_d1m vhs_d1m vh_d1m 1
VD_d1m vds_d1m 0 PWL(0 0 0.0001 0 0.0011 {vdd})
RD_d1m vds_d1m vd_d1m 1
EP_d1m ip_d1m 0 vhs_d1m 0 0.6
RP_d1m ip_d1m vinp_d1m 1k
EN_d1m in_d1m 0 vhs_d1m 0 0.4
RN_d1m in_d1m vinn_d1m 1k
RO_d1m r05 out_d1m 100k
CO_d1m out_d1m 0 2p
RG_d1m r05 vg_d1m 1Meg
VE_d1m en_d1m 0 0
REp0_d1m en_d1m sp0_d1m 1k
REp1_d1m en_d1m sp1_d1m 1k
REp2_d1m en_d1m sp2_d1m 1k
REp3_d1m en_d1m sp3_d1m 1k
REp4_d1m en_d1m sp4_d1m 1k
REp5_d1m en_d1m sp5_d1m 1k
REp6_d1m en_d1m sp6_d1m 1k
REp7_d1m en_d1m sp7_d1m 1k
REn0_d1m en_d1m sn0_d1m 1k
REn1_d1m en_d1m sn1_d1m 1k
REn2_d1m en_d1m sn2_d1m 1k
REn3_d1m en_d1m sn3_d1m 1k
REn4_d1m en_d1m sn4_d1m 1k
REn5_d1m en_d1m sn5_d1m 1k
REn6_d1m en_d1m sn6_d1m 1k
REn7_d1m en_d1m sn7_d1m 1k
REo0_d1m en_d1m so0_d1m 1k
REo1_d1m en_d1m so1_d1m 1k
REo2_d1m en_d1m so2_d1m 1k
REo3_d1m en_d1m so3_d1m 1k
REo4_d1m en_d1m so4_d1m 1k
REo5_d1m en_d1m so5_d1m 1k
REo6_d1m en_d1m so6_d1m 1k
REo7_d1m en_d1m so7_d1m 1k
xd1m vd_d1m vh_d1m 0 vinp_d1m vinn_d1m out_d1m vg_d1m
+ sp0_d1m sp1_d1m sp2_d1m sp3_d1m sp4_d1m sp5_d1m sp6_d1m sp7_d1m
+ sn0_d1m sn1_d1m sn2_d1m sn3_d1m sn4_d1m sn5_d1m sn6_d1m sn7_d1m
+ so0_d1m so1_d1m so2_d1m so3_d1m so4_d1m so5_d1m so6_d1m so7_d1m
+ wilrot_core

* ---- h1ue ----
VH_h1ue vhs_h1ue 0 PWL(0 0 0.0001 0 0.000101 {vddh})
RH_h1ue vhs_h1ue vh_h1ue 1
VD_h1ue vds_h1ue 0 PWL(0 0 0.0015 0 0.001501 {vdd})
RD_h1ue vds_h1ue vd_h1ue 1
EP_h1ue ip_h1ue 0 vhs_h1ue 0 0.6
RP_h1ue ip_h1ue vinp_h1ue 1k
EN_h1ue in_h1ue 0 vhs_h1ue 0 0.4
RN_h1ue in_h1ue vinn_h1ue 1k
RO_h1ue r05 out_h1ue 100k
CO_h1ue out_h1ue 0 2p
RG_h1ue r05 vg_h1ue 1Meg
EE_h1ue en_h1ue 0 vds_h1ue 0 1
REp0_h1ue en_h1ue sp0_h1ue 1k
REp1_h1ue en_h1ue sp1_h1ue 1k
REp2_h1ue en_h1ue sp2_h1ue 1k
REp3_h1ue en_h1ue sp3_h1ue 1k
REp4_h1ue en_h1ue sp4_h1ue 1k
REp5_h1ue en_h1ue sp5_h1ue 1k
REp6_h1ue en_h1ue sp6_h1ue 1k
REp7_h1ue en_h1ue sp7_h1ue 1k
REn0_h1ue en_h1ue sn0_h1ue 1k
REn1_h1ue en_h1ue sn1_h1ue 1k
REn2_h1ue en_h1ue sn2_h1ue 1k
REn3_h1ue en_h1ue sn3_h1ue 1k
REn4_h1ue en_h1ue sn4_h1ue 1k
REn5_h1ue en_h1ue sn5_h1ue 1k
REn6_h1ue en_h1ue sn6_h1ue 1k
REn7_h1ue en_h1ue sn7_h1ue 1k
REo0_h1ue en_h1ue so0_h1ue 1k
REo1_h1ue en_h1ue so1_h1ue 1k
REo2_h1ue en_h1ue so2_h1ue 1k
REo3_h1ue en_h1ue so3_h1ue 1k
REo4_h1ue en_h1ue so4_h1ue 1k
REo5_h1ue en_h1ue so5_h1ue 1k
REo6_h1ue en_h1ue so6_h1ue 1k
REo7_h1ue en_h1ue so7_h1ue 1k
xh1ue vd_h1ue vh_h1ue 0 vinp_h1ue vinn_h1ue out_h1ue vg_h1ue
+ sp0_h1ue sp1_h1ue sp2_h1ue sp3_h1ue sp4_h1ue sp5_h1ue sp6_h1ue sp7_h1ue
+ sn0_h1ue sn1_h1ue sn2_h1ue sn3_h1ue sn4_h1ue sn5_h1ue sn6_h1ue sn7_h1ue
+ so0_h1ue so1_h1ue so2_h1ue so3_h1ue so4_h1ue so5_h1ue so6_h1ue so7_h1ue
+ wilrot_core

* ---- h1me ----
VH_h1me vhs_h1me 0 PWL(0 0 0.0001 0 0.0011 {vddh})
RH_h1me vhs_h1me vh_h1me 1
VD_h1me vds_h1me 0 PWL(0 0 0.0015 0 0.0025 {vdd})
RD_h1me vds_h1me vd_h1me 1
EP_h1me ip_h1me 0 vhs_h1me 0 0.6
RP_h1me ip_h1me vinp_h1me 1k
EN_h1me in_h1me 0 vhs_h1me 0 0.4
RN_h1me in_h1me vinn_h1me 1k
RO_h1me r05 out_h1me 100k
CO_h1me out_h1me 0 2p
RG_h1me r05 vg_h1me 1Meg
EE_h1me en_h1me 0 vds_h1me 0 1
REp0_h1me en_h1me sp0_h1me 1k
REp1_h1me en_h1me sp1_h1me 1k
REp2_h1me en_h1me sp2_h1me 1k
REp3_h1me en_h1me sp3_h1me 1k
REp4_h1me en_h1me sp4_h1me 1k
REp5_h1me en_h1me sp5_h1me 1k
REp6_h1me en_h1me sp6_h1me 1k
REp7_h1me en_h1me sp7_h1me 1k
REn0_h1me en_h1me sn0_h1me 1k
REn1_h1me en_h1me sn1_h1me 1k
REn2_h1me en_h1me sn2_h1me 1k
REn3_h1me en_h1me sn3_h1me 1k
REn4_h1me en_h1me sn4_h1me 1k
REn5_h1me en_h1me sn5_h1me 1k
REn6_h1me en_h1me sn6_h1me 1k
REn7_h1me en_h1me sn7_h1me 1k
REo0_h1me en_h1me so0_h1me 1k
REo1_h1me en_h1me so1_h1me 1k
REo2_h1me en_h1me so2_h1me 1k
REo3_h1me en_h1me so3_h1me 1k
REo4_h1me en_h1me so4_h1me 1k
REo5_h1me en_h1me so5_h1me 1k
REo6_h1me en_h1me so6_h1me 1k
REo7_h1me en_h1me so7_h1me 1k
xh1me vd_h1me vh_h1me 0 vinp_h1me vinn_h1me out_h1me vg_h1me
+ sp0_h1me sp1_h1me sp2_h1me sp3_h1me sp4_h1me sp5_h1me sp6_h1me sp7_h1me
+ sn0_h1me sn1_h1me sn2_h1me sn3_h1me sn4_h1me sn5_h1me sn6_h1me sn7_h1me
+ so0_h1me so1_h1me so2_h1me so3_h1me so4_h1me so5_h1me so6_h1me so7_h1me
+ wilrot_core

.tran 0.1u 0.0028 0 2u
.save v(vd_h1u) v(vh_h1u) v(out_h1u) v(vg_h1u) v(xh1u.off) v(xh1u.gp0) v(xh1u.gp1) v(xh1u.gp2)
.save v(xh1u.gp3) v(xh1u.gp4) v(xh1u.gp5) v(xh1u.gp6) v(xh1u.gp7) v(xh1u.gn0) v(xh1u.gn1) v(xh1u.gn2)
.save v(xh1u.gn3) v(xh1u.gn4) v(xh1u.gn5) v(xh1u.gn6) v(xh1u.gn7) v(xh1u.go0) v(xh1u.go1) v(xh1u.go2)
.save v(xh1u.go3) v(xh1u.go4) v(xh1u.go5) v(xh1u.go6) v(xh1u.go7) v(xh1u.gpb0) v(xh1u.gpb1) v(xh1u.gpb2)
.save v(xh1u.gpb3) v(xh1u.gpb4) v(xh1u.gpb5) v(xh1u.gpb6) v(xh1u.gpb7) v(xh1u.gnb0) v(xh1u.gnb1) v(xh1u.gnb2)
.save v(xh1u.gnb3) v(xh1u.gnb4) v(xh1u.gnb5) v(xh1u.gnb6) v(xh1u.gnb7) v(vd_h1m) v(vh_h1m) v(out_h1m)
.save v(vg_h1m) v(xh1m.off) v(xh1m.gp0) v(xh1m.gp1) v(xh1m.gp2) v(xh1m.gp3) v(xh1m.gp4) v(xh1m.gp5)
.save v(xh1m.gp6) v(xh1m.gp7) v(xh1m.gn0) v(xh1m.gn1) v(xh1m.gn2) v(xh1m.gn3) v(xh1m.gn4) v(xh1m.gn5)
.save v(xh1m.gn6) v(xh1m.gn7) v(xh1m.go0) v(xh1m.go1) v(xh1m.go2) v(xh1m.go3) v(xh1m.go4) v(xh1m.go5)
.save v(xh1m.go6) v(xh1m.go7) v(xh1m.gpb0) v(xh1m.gpb1) v(xh1m.gpb2) v(xh1m.gpb3) v(xh1m.gpb4) v(xh1m.gpb5)
.save v(xh1m.gpb6) v(xh1m.gpb7) v(xh1m.gnb0) v(xh1m.gnb1) v(xh1m.gnb2) v(xh1m.gnb3) v(xh1m.gnb4) v(xh1m.gnb5)
.save v(xh1m.gnb6) v(xh1m.gnb7) v(vd_d1u) v(vh_d1u) v(out_d1u) v(vg_d1u) v(xd1u.off) v(xd1u.gp0)
.save v(xd1u.gp1) v(xd1u.gp2) v(xd1u.gp3) v(xd1u.gp4) v(xd1u.gp5) v(xd1u.gp6) v(xd1u.gp7) v(xd1u.gn0)
.save v(xd1u.gn1) v(xd1u.gn2) v(xd1u.gn3) v(xd1u.gn4) v(xd1u.gn5) v(xd1u.gn6) v(xd1u.gn7) v(xd1u.go0)
.save v(xd1u.go1) v(xd1u.go2) v(xd1u.go3) v(xd1u.go4) v(xd1u.go5) v(xd1u.go6) v(xd1u.go7) v(xd1u.gpb0)
.save v(xd1u.gpb1) v(xd1u.gpb2) v(xd1u.gpb3) v(xd1u.gpb4) v(xd1u.gpb5) v(xd1u.gpb6) v(xd1u.gpb7) v(xd1u.gnb0)
.save v(xd1u.gnb1) v(xd1u.gnb2) v(xd1u.gnb3) v(xd1u.gnb4) v(xd1u.gnb5) v(xd1u.gnb6) v(xd1u.gnb7) v(vd_d1m)
.save v(vh_d1m) v(out_d1m) v(vg_d1m) v(xd1m.off) v(xd1m.gp0) v(xd1m.gp1) v(xd1m.gp2) v(xd1m.gp3)
.save v(xd1m.gp4) v(xd1m.gp5) v(xd1m.gp6) v(xd1m.gp7) v(xd1m.gn0) v(xd1m.gn1) v(xd1m.gn2) v(xd1m.gn3)
.save v(xd1m.gn4) v(xd1m.gn5) v(xd1m.gn6) v(xd1m.gn7) v(xd1m.go0) v(xd1m.go1) v(xd1m.go2) v(xd1m.go3)
.save v(xd1m.go4) v(xd1m.go5) v(xd1m.go6) v(xd1m.go7) v(xd1m.gpb0) v(xd1m.gpb1) v(xd1m.gpb2) v(xd1m.gpb3)
.save v(xd1m.gpb4) v(xd1m.gpb5) v(xd1m.gpb6) v(xd1m.gpb7) v(xd1m.gnb0) v(xd1m.gnb1) v(xd1m.gnb2) v(xd1m.gnb3)
.save v(xd1m.gnb4) v(xd1m.gnb5) v(xd1m.gnb6) v(xd1m.gnb7) v(vd_h1ue) v(vh_h1ue) v(out_h1ue) v(vg_h1ue)
.save v(xh1ue.off) v(xh1ue.gp0) v(xh1ue.gp1) v(xh1ue.gp2) v(xh1ue.gp3) v(xh1ue.gp4) v(xh1ue.gp5) v(xh1ue.gp6)
.save v(xh1ue.gp7) v(xh1ue.gn0) v(xh1ue.gn1) v(xh1ue.gn2) v(xh1ue.gn3) v(xh1ue.gn4) v(xh1ue.gn5) v(xh1ue.gn6)
.save v(xh1ue.gn7) v(xh1ue.go0) v(xh1ue.go1) v(xh1ue.go2) v(xh1ue.go3) v(xh1ue.go4) v(xh1ue.go5) v(xh1ue.go6)
.save v(xh1ue.go7) v(xh1ue.gpb0) v(xh1ue.gpb1) v(xh1ue.gpb2) v(xh1ue.gpb3) v(xh1ue.gpb4) v(xh1ue.gpb5) v(xh1ue.gpb6)
.save v(xh1ue.gpb7) v(xh1ue.gnb0) v(xh1ue.gnb1) v(xh1ue.gnb2) v(xh1ue.gnb3) v(xh1ue.gnb4) v(xh1ue.gnb5) v(xh1ue.gnb6)
.save v(xh1ue.gnb7) v(vd_h1me) v(vh_h1me) v(out_h1me) v(vg_h1me) v(xh1me.off) v(xh1me.gp0) v(xh1me.gp1)
.save v(xh1me.gp2) v(xh1me.gp3) v(xh1me.gp4) v(xh1me.gp5) v(xh1me.gp6) v(xh1me.gp7) v(xh1me.gn0) v(xh1me.gn1)
.save v(xh1me.gn2) v(xh1me.gn3) v(xh1me.gn4) v(xh1me.gn5) v(xh1me.gn6) v(xh1me.gn7) v(xh1me.go0) v(xh1me.go1)
.save v(xh1me.go2) v(xh1me.go3) v(xh1me.go4) v(xh1me.go5) v(xh1me.go6) v(xh1me.go7) v(xh1me.gpb0) v(xh1me.gpb1)
.save v(xh1me.gpb2) v(xh1me.gpb3) v(xh1me.gpb4) v(xh1me.gpb5) v(xh1me.gpb6) v(xh1me.gpb7) v(xh1me.gnb0) v(xh1me.gnb1)
.save v(xh1me.gnb2) v(xh1me.gnb3) v(xh1me.gnb4) v(xh1me.gnb5) v(xh1me.gnb6) v(xh1me.gnb7)

.control
set num_threads=1
run
let vh = vecmax(v(vh_h1u))
let vh2 = 0.5*vh
* h1u
let w = v(vd_h1u) lt 1.0
let gm = 0*w
let gm = max(gm, v(xh1u.gp0))
let gm = max(gm, v(xh1u.gp1))
let gm = max(gm, v(xh1u.gp2))
let gm = max(gm, v(xh1u.gp3))
let gm = max(gm, v(xh1u.gp4))
let gm = max(gm, v(xh1u.gp5))
let gm = max(gm, v(xh1u.gp6))
let gm = max(gm, v(xh1u.gp7))
let gm = max(gm, v(xh1u.gn0))
let gm = max(gm, v(xh1u.gn1))
let gm = max(gm, v(xh1u.gn2))
let gm = max(gm, v(xh1u.gn3))
let gm = max(gm, v(xh1u.gn4))
let gm = max(gm, v(xh1u.gn5))
let gm = max(gm, v(xh1u.gn6))
let gm = max(gm, v(xh1u.gn7))
let gm = max(gm, v(xh1u.go0))
let gm = max(gm, v(xh1u.go1))
let gm = max(gm, v(xh1u.go2))
let gm = max(gm, v(xh1u.go3))
let gm = max(gm, v(xh1u.go4))
let gm = max(gm, v(xh1u.go5))
let gm = max(gm, v(xh1u.go6))
let gm = max(gm, v(xh1u.go7))
let gate_peak_v_h1u = vecmax(gm*w)
let pm = 0*w
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb0))
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb1))
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb2))
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb3))
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb4))
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb5))
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb6))
let pm = max(pm, v(vh_h1u) - v(xh1u.gpb7))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb0))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb1))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb2))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb3))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb4))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb5))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb6))
let pm = max(pm, v(vh_h1u) - v(xh1u.gnb7))
let pgate_peak_v_h1u = vecmax(pm*w)
let out_dev_mv_h1u = 1e3*vecmax(abs(v(out_h1u) - 0.5)*1)
let vg_dev_mv_h1u = 1e3*vecmax(abs(v(vg_h1u) - 0.5)*1)
let off_gap_v_h1u = vecmax((v(vh_h1u) - v(xh1u.off))*w)
meas tran off_release_h1u WHEN v(xh1u.off)=$&vh2 FALL=1
let off_release_us_h1u = 1e6*off_release_h1u
meas tran off_release_vdd_h1u FIND v(vd_h1u) WHEN v(xh1u.off)=$&vh2 FALL=1
print gate_peak_v_h1u pgate_peak_v_h1u out_dev_mv_h1u vg_dev_mv_h1u off_gap_v_h1u off_release_us_h1u off_release_vdd_h1u
* h1m
let w = v(vd_h1m) lt 1.0
let gm = 0*w
let gm = max(gm, v(xh1m.gp0))
let gm = max(gm, v(xh1m.gp1))
let gm = max(gm, v(xh1m.gp2))
let gm = max(gm, v(xh1m.gp3))
let gm = max(gm, v(xh1m.gp4))
let gm = max(gm, v(xh1m.gp5))
let gm = max(gm, v(xh1m.gp6))
let gm = max(gm, v(xh1m.gp7))
let gm = max(gm, v(xh1m.gn0))
let gm = max(gm, v(xh1m.gn1))
let gm = max(gm, v(xh1m.gn2))
let gm = max(gm, v(xh1m.gn3))
let gm = max(gm, v(xh1m.gn4))
let gm = max(gm, v(xh1m.gn5))
let gm = max(gm, v(xh1m.gn6))
let gm = max(gm, v(xh1m.gn7))
let gm = max(gm, v(xh1m.go0))
let gm = max(gm, v(xh1m.go1))
let gm = max(gm, v(xh1m.go2))
let gm = max(gm, v(xh1m.go3))
let gm = max(gm, v(xh1m.go4))
let gm = max(gm, v(xh1m.go5))
let gm = max(gm, v(xh1m.go6))
let gm = max(gm, v(xh1m.go7))
let gate_peak_v_h1m = vecmax(gm*w)
let pm = 0*w
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb0))
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb1))
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb2))
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb3))
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb4))
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb5))
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb6))
let pm = max(pm, v(vh_h1m) - v(xh1m.gpb7))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb0))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb1))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb2))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb3))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb4))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb5))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb6))
let pm = max(pm, v(vh_h1m) - v(xh1m.gnb7))
let pgate_peak_v_h1m = vecmax(pm*w)
let out_dev_mv_h1m = 1e3*vecmax(abs(v(out_h1m) - 0.5)*1)
let vg_dev_mv_h1m = 1e3*vecmax(abs(v(vg_h1m) - 0.5)*1)
let off_gap_v_h1m = vecmax((v(vh_h1m) - v(xh1m.off))*w)
meas tran off_release_h1m WHEN v(xh1m.off)=$&vh2 FALL=1
let off_release_us_h1m = 1e6*off_release_h1m
meas tran off_release_vdd_h1m FIND v(vd_h1m) WHEN v(xh1m.off)=$&vh2 FALL=1
print gate_peak_v_h1m pgate_peak_v_h1m out_dev_mv_h1m vg_dev_mv_h1m off_gap_v_h1m off_release_us_h1m off_release_vdd_h1m
* d1u
let w = v(vd_d1u) lt 1.0
let gm = 0*w
let gm = max(gm, v(xd1u.gp0))
let gm = max(gm, v(xd1u.gp1))
let gm = max(gm, v(xd1u.gp2))
let gm = max(gm, v(xd1u.gp3))
let gm = max(gm, v(xd1u.gp4))
let gm = max(gm, v(xd1u.gp5))
let gm = max(gm, v(xd1u.gp6))
let gm = max(gm, v(xd1u.gp7))
let gm = max(gm, v(xd1u.gn0))
let gm = max(gm, v(xd1u.gn1))
let gm = max(gm, v(xd1u.gn2))
let gm = max(gm, v(xd1u.gn3))
let gm = max(gm, v(xd1u.gn4))
let gm = max(gm, v(xd1u.gn5))
let gm = max(gm, v(xd1u.gn6))
let gm = max(gm, v(xd1u.gn7))
let gm = max(gm, v(xd1u.go0))
let gm = max(gm, v(xd1u.go1))
let gm = max(gm, v(xd1u.go2))
let gm = max(gm, v(xd1u.go3))
let gm = max(gm, v(xd1u.go4))
let gm = max(gm, v(xd1u.go5))
let gm = max(gm, v(xd1u.go6))
let gm = max(gm, v(xd1u.go7))
let gate_peak_v_d1u = vecmax(gm*w)
let pm = 0*w
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb0))
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb1))
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb2))
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb3))
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb4))
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb5))
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb6))
let pm = max(pm, v(vh_d1u) - v(xd1u.gpb7))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb0))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb1))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb2))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb3))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb4))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb5))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb6))
let pm = max(pm, v(vh_d1u) - v(xd1u.gnb7))
let pgate_peak_v_d1u = vecmax(pm*w)
let out_dev_mv_d1u = 1e3*vecmax(abs(v(out_d1u) - 0.5)*1)
let vg_dev_mv_d1u = 1e3*vecmax(abs(v(vg_d1u) - 0.5)*1)
print gate_peak_v_d1u pgate_peak_v_d1u out_dev_mv_d1u vg_dev_mv_d1u
* d1m
let w = v(vd_d1m) lt 1.0
let gm = 0*w
let gm = max(gm, v(xd1m.gp0))
let gm = max(gm, v(xd1m.gp1))
let gm = max(gm, v(xd1m.gp2))
let gm = max(gm, v(xd1m.gp3))
let gm = max(gm, v(xd1m.gp4))
let gm = max(gm, v(xd1m.gp5))
let gm = max(gm, v(xd1m.gp6))
let gm = max(gm, v(xd1m.gp7))
let gm = max(gm, v(xd1m.gn0))
let gm = max(gm, v(xd1m.gn1))
let gm = max(gm, v(xd1m.gn2))
let gm = max(gm, v(xd1m.gn3))
let gm = max(gm, v(xd1m.gn4))
let gm = max(gm, v(xd1m.gn5))
let gm = max(gm, v(xd1m.gn6))
let gm = max(gm, v(xd1m.gn7))
let gm = max(gm, v(xd1m.go0))
let gm = max(gm, v(xd1m.go1))
let gm = max(gm, v(xd1m.go2))
let gm = max(gm, v(xd1m.go3))
let gm = max(gm, v(xd1m.go4))
let gm = max(gm, v(xd1m.go5))
let gm = max(gm, v(xd1m.go6))
let gm = max(gm, v(xd1m.go7))
let gate_peak_v_d1m = vecmax(gm*w)
let pm = 0*w
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb0))
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb1))
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb2))
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb3))
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb4))
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb5))
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb6))
let pm = max(pm, v(vh_d1m) - v(xd1m.gpb7))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb0))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb1))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb2))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb3))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb4))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb5))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb6))
let pm = max(pm, v(vh_d1m) - v(xd1m.gnb7))
let pgate_peak_v_d1m = vecmax(pm*w)
let out_dev_mv_d1m = 1e3*vecmax(abs(v(out_d1m) - 0.5)*1)
let vg_dev_mv_d1m = 1e3*vecmax(abs(v(vg_d1m) - 0.5)*1)
print gate_peak_v_d1m pgate_peak_v_d1m out_dev_mv_d1m vg_dev_mv_d1m
* h1ue
let w = v(vd_h1ue) lt 1.0
let gm = 0*w
let gm = max(gm, v(xh1ue.gp0))
let gm = max(gm, v(xh1ue.gp1))
let gm = max(gm, v(xh1ue.gp2))
let gm = max(gm, v(xh1ue.gp3))
let gm = max(gm, v(xh1ue.gp4))
let gm = max(gm, v(xh1ue.gp5))
let gm = max(gm, v(xh1ue.gp6))
let gm = max(gm, v(xh1ue.gp7))
let gm = max(gm, v(xh1ue.gn0))
let gm = max(gm, v(xh1ue.gn1))
let gm = max(gm, v(xh1ue.gn2))
let gm = max(gm, v(xh1ue.gn3))
let gm = max(gm, v(xh1ue.gn4))
let gm = max(gm, v(xh1ue.gn5))
let gm = max(gm, v(xh1ue.gn6))
let gm = max(gm, v(xh1ue.gn7))
let gm = max(gm, v(xh1ue.go0))
let gm = max(gm, v(xh1ue.go1))
let gm = max(gm, v(xh1ue.go2))
let gm = max(gm, v(xh1ue.go3))
let gm = max(gm, v(xh1ue.go4))
let gm = max(gm, v(xh1ue.go5))
let gm = max(gm, v(xh1ue.go6))
let gm = max(gm, v(xh1ue.go7))
let gate_peak_v_h1ue = vecmax(gm*w)
let pm = 0*w
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb0))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb1))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb2))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb3))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb4))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb5))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb6))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gpb7))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb0))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb1))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb2))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb3))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb4))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb5))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb6))
let pm = max(pm, v(vh_h1ue) - v(xh1ue.gnb7))
let pgate_peak_v_h1ue = vecmax(pm*w)
let out_dev_mv_h1ue = 1e3*vecmax(abs(v(out_h1ue) - 0.5)*w)
let vg_dev_mv_h1ue = 1e3*vecmax(abs(v(vg_h1ue) - 0.5)*w)
let off_gap_v_h1ue = vecmax((v(vh_h1ue) - v(xh1ue.off))*w)
meas tran off_release_h1ue WHEN v(xh1ue.off)=$&vh2 FALL=1
let off_release_us_h1ue = 1e6*off_release_h1ue
meas tran off_release_vdd_h1ue FIND v(vd_h1ue) WHEN v(xh1ue.off)=$&vh2 FALL=1
print gate_peak_v_h1ue pgate_peak_v_h1ue out_dev_mv_h1ue vg_dev_mv_h1ue off_gap_v_h1ue off_release_us_h1ue off_release_vdd_h1ue
* h1me
let w = v(vd_h1me) lt 1.0
let gm = 0*w
let gm = max(gm, v(xh1me.gp0))
let gm = max(gm, v(xh1me.gp1))
let gm = max(gm, v(xh1me.gp2))
let gm = max(gm, v(xh1me.gp3))
let gm = max(gm, v(xh1me.gp4))
let gm = max(gm, v(xh1me.gp5))
let gm = max(gm, v(xh1me.gp6))
let gm = max(gm, v(xh1me.gp7))
let gm = max(gm, v(xh1me.gn0))
let gm = max(gm, v(xh1me.gn1))
let gm = max(gm, v(xh1me.gn2))
let gm = max(gm, v(xh1me.gn3))
let gm = max(gm, v(xh1me.gn4))
let gm = max(gm, v(xh1me.gn5))
let gm = max(gm, v(xh1me.gn6))
let gm = max(gm, v(xh1me.gn7))
let gm = max(gm, v(xh1me.go0))
let gm = max(gm, v(xh1me.go1))
let gm = max(gm, v(xh1me.go2))
let gm = max(gm, v(xh1me.go3))
let gm = max(gm, v(xh1me.go4))
let gm = max(gm, v(xh1me.go5))
let gm = max(gm, v(xh1me.go6))
let gm = max(gm, v(xh1me.go7))
let gate_peak_v_h1me = vecmax(gm*w)
let pm = 0*w
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb0))
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb1))
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb2))
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb3))
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb4))
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb5))
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb6))
let pm = max(pm, v(vh_h1me) - v(xh1me.gpb7))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb0))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb1))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb2))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb3))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb4))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb5))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb6))
let pm = max(pm, v(vh_h1me) - v(xh1me.gnb7))
let pgate_peak_v_h1me = vecmax(pm*w)
let out_dev_mv_h1me = 1e3*vecmax(abs(v(out_h1me) - 0.5)*w)
let vg_dev_mv_h1me = 1e3*vecmax(abs(v(vg_h1me) - 0.5)*w)
let off_gap_v_h1me = vecmax((v(vh_h1me) - v(xh1me.off))*w)
meas tran off_release_h1me WHEN v(xh1me.off)=$&vh2 FALL=1
let off_release_us_h1me = 1e6*off_release_h1me
meas tran off_release_vdd_h1me FIND v(vd_h1me) WHEN v(xh1me.off)=$&vh2 FALL=1
print gate_peak_v_h1me pgate_peak_v_h1me out_dev_mv_h1me vg_dev_mv_h1me off_gap_v_h1me off_release_us_h1me off_release_vdd_h1me
let gate_peak_v = max(max(max(gate_peak_v_h1u, gate_peak_v_h1m), max(gate_peak_v_d1u, gate_peak_v_d1m)), max(gate_peak_v_h1ue, gate_peak_v_h1me))
print gate_peak_v
.endc
.end
