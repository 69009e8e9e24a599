* Known device areas: unit holds 59 um2, other 6 um2, and top holds four of unit and three of other
.subckt unit a b vss
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=5
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.6 as=0.4 pd=3 ps=3
XR1 a b vss sky130_fd_pr__res_high_po_0p35 l=20
.ends unit

.subckt other a b vdd
XM1 a b vdd vdd sky130_fd_pr__pfet_01v8
+ w=4 l=1 ad=1 as=1 pd=6 ps=6
CW1 a vdd 20f ; wire load, no area
.ends other

.subckt mid a b vdd vss
x1 a b vss unit
x2 b a vss unit
x3 a b vdd other
.ends mid

.subckt top a b vdd vss
xa a b vdd vss mid
xb b a vdd vss mid
xc a b vdd other
.ends top
