.subckt ota_core VSSA CS VGP VGN FNP FNN G3 G4 S3A S3B S4A S4B

* INPUT QUAD
XM1A FNP VGP CS CS sky130_fd_pr__pfet_01v8 w=48.94 l=0.5 ad=14.1926 as=14.1926 pd=98.46 ps=98.46 ; input, 62.5 uA at gm/ID 12
XM1B G4 VGP CS CS sky130_fd_pr__pfet_01v8 w=48.94 l=0.5 ad=14.1926 as=14.1926 pd=98.46 ps=98.46 ; input, feeds the M4 mirror
XM2A FNN VGN CS CS sky130_fd_pr__pfet_01v8 w=48.94 l=0.5 ad=14.1926 as=14.1926 pd=98.46 ps=98.46 ; input, 62.5 uA at gm/ID 12
XM2B G3 VGN CS CS sky130_fd_pr__pfet_01v8 w=48.94 l=0.5 ad=14.1926 as=14.1926 pd=98.46 ps=98.46 ; input, feeds the M3 mirror

* K = 3 MIRRORS
XM3A1 S3A G3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit, 62.5 uA at gm/ID 7.5
XM3A2 S3A G3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit
XM3A3 S3A G3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit
XM3B S3B G3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit, diode side
XM4A1 S4A G4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit, 62.5 uA at gm/ID 7.5
XM4A2 S4A G4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit
XM4A3 S4A G4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit
XM4B S4B G4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.07 l=1 ad=2.9203 as=2.9203 pd=20.72 ps=20.72 ; mirror unit, diode side
.ends ota_core
