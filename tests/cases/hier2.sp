* Two-level hierarchy with every MOS terminal forced by a source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options num_threads=1 interp
.temp 27

.subckt leaf D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate from the top
XM2 d gl s b sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate on a local node
Vgl gl s pwl(0 0 3n 0 5n 1.4 7n 0.7 10n 0.7)
.ends leaf

.subckt mid vdd vss in pw dnw
Xn net1 in vss pw leaf
* n-well on its own local node
XMP net1 in vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vnw nw vdd 0
Vint net1 vss pwl(0 0.2 5n 1.1 7n 1.6 10n 0.4)
XD1 pw dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20
.ends mid

XTOP vdda vssa in pw dnw mid
Vdd vdda 0 1.7
Vss vssa 0 0
Vin in 0 pwl(0 0 2n 0.6 4n 1.5 6n 0.3 10n 0.3)
Vpw pw 0 pwl(0 0 8n 0 9n 0.3 10n 0)
Vdnw dnw 0 1.7

.control
tran 1n 10n
write hier2_bin.raw
set filetype=ascii
write hier2_ascii.raw
.endc
.end
