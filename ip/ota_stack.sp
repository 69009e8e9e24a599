.subckt ota_stack VDDA VSSA CS FNP FNN G3 G4 S3A S3B S4A S4B OUTP OUTN CTRL VBP VCP1 VCP2 VCN1 VCN2

* TAIL
XM0A T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; tail unit, 62.5 uA like M9
XM0B T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; tail unit
XM0C T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; tail unit
XM0D T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; tail unit
XM0P CS VCP1 T0 T0 sky130_fd_pr__pfet_01v8 w=101.34 l=0.5 ad=29.3886 as=29.3886 pd=203.26 ps=203.26 ; tail cascode, 250 uA

* MIRROR CASCODES
XM3AP FNP VCN1 S3A VSSA sky130_fd_pr__nfet_01v8 w=31.96 l=0.5 ad=9.2684 as=9.2684 pd=64.5 ps=64.5 ; cascode of M3a, 187.5 uA
XM3BP G3 VCN1 S3B VSSA sky130_fd_pr__nfet_01v8 w=10.65 l=0.5 ad=3.0885 as=3.0885 pd=21.88 ps=21.88 ; cascode of M3b, 62.5 uA
XM4AP FNN VCN1 S4A VSSA sky130_fd_pr__nfet_01v8 w=31.96 l=0.5 ad=9.2684 as=9.2684 pd=64.5 ps=64.5 ; cascode of M4a, 187.5 uA
XM4BP G4 VCN1 S4B VSSA sky130_fd_pr__nfet_01v8 w=10.65 l=0.5 ad=3.0885 as=3.0885 pd=21.88 ps=21.88 ; cascode of M4b, 62.5 uA

* FOLDING CASCODES
XM5 OUTP VCN2 FNP VSSA sky130_fd_pr__nfet_01v8 w=24.87 l=0.5 ad=7.2123 as=7.2123 pd=50.32 ps=50.32 ; 125 uA at gm/ID 13
XM6 OUTN VCN2 FNN VSSA sky130_fd_pr__nfet_01v8 w=24.87 l=0.5 ad=7.2123 as=7.2123 pd=50.32 ps=50.32 ; 125 uA at gm/ID 13

* PMOS STACKS
XM9F P9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; fixed half of M9, 62.5 uA
XM9C P9 CTRL VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; CMFB half of M9, 62.5 uA
XM7P P7 VCP1 P9 P9 sky130_fd_pr__pfet_01v8 w=48.66 l=0.5 ad=14.1114 as=14.1114 pd=97.9 ps=97.9 ; M7', 125 uA
XM7 OUTP VCP2 P7 P7 sky130_fd_pr__pfet_01v8 w=48.93 l=0.5 ad=14.1897 as=14.1897 pd=98.44 ps=98.44 ; 125 uA
XM10F P10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; fixed half of M10, 62.5 uA
XM10C P10 CTRL VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.01 l=1 ad=5.2229 as=5.2229 pd=36.6 ps=36.6 ; CMFB half of M10, 62.5 uA
XM8P P8 VCP1 P10 P10 sky130_fd_pr__pfet_01v8 w=48.66 l=0.5 ad=14.1114 as=14.1114 pd=97.9 ps=97.9 ; M8', 125 uA
XM8 OUTN VCP2 P8 P8 sky130_fd_pr__pfet_01v8 w=48.93 l=0.5 ad=14.1897 as=14.1897 pd=98.44 ps=98.44 ; 125 uA

* WIRE LOADS
CW1 OUTP VSSA 30f ; estimated output wiring
CW2 OUTN VSSA 30f ; estimated output wiring
CW3 P7 VSSA 10f ; estimated cascode wiring
CW4 P8 VSSA 10f ; estimated cascode wiring
CW5 CTRL VSSA 15f ; estimated CMFB control wiring
.ends ota_stack
