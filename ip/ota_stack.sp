.subckt ota_stack VDDA VSSA CS FNP FNN G3 G4 S3A S3B S4A S4B OUTP OUTN CTRL VBP VCP1 VCP2 VCN1 VCN2

* TAIL
XM0A T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; tail unit, 62.5 uA like M9
XM0B T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; tail unit
XM0C T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; tail unit
XM0D T0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; tail unit
XM0P CS VCP1 T0 T0 sky130_fd_pr__pfet_01v8 w=106.16 l=0.5 ad=30.7864 as=30.7864 pd=212.9 ps=212.9 ; tail cascode, 250 uA

* MIRROR CASCODES
XM3AP FNP VCN1 S3A VSSA sky130_fd_pr__nfet_01v8 w=32.56 l=0.5 ad=9.4424 as=9.4424 pd=65.7 ps=65.7 ; cascode of M3a, 187.5 uA
XM3BP G3 VCN1 S3B VSSA sky130_fd_pr__nfet_01v8 w=10.93 l=0.5 ad=3.1697 as=3.1697 pd=22.44 ps=22.44 ; cascode of M3b, 62.5 uA
XM4AP FNN VCN1 S4A VSSA sky130_fd_pr__nfet_01v8 w=32.56 l=0.5 ad=9.4424 as=9.4424 pd=65.7 ps=65.7 ; cascode of M4a, 187.5 uA
XM4BP G4 VCN1 S4B VSSA sky130_fd_pr__nfet_01v8 w=10.93 l=0.5 ad=3.1697 as=3.1697 pd=22.44 ps=22.44 ; cascode of M4b, 62.5 uA

* FOLDING CASCODES
XM5 OUTP VCN2 FNP VSSA sky130_fd_pr__nfet_01v8 w=24.69 l=0.5 ad=7.1601 as=7.1601 pd=49.96 ps=49.96 ; 125 uA at gm/ID 13
XM6 OUTN VCN2 FNN VSSA sky130_fd_pr__nfet_01v8 w=24.69 l=0.5 ad=7.1601 as=7.1601 pd=49.96 ps=49.96 ; 125 uA at gm/ID 13

* PMOS STACKS
XM9F P9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; fixed half of M9, 62.5 uA
XM9C P9 CTRL VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; CMFB half of M9, 62.5 uA
XM7P P7 VCP1 P9 P9 sky130_fd_pr__pfet_01v8 w=50.48 l=0.5 ad=14.6392 as=14.6392 pd=101.54 ps=101.54 ; M7', 125 uA
XM7 OUTP VCP2 P7 P7 sky130_fd_pr__pfet_01v8 w=50.99 l=0.5 ad=14.7871 as=14.7871 pd=102.56 ps=102.56 ; 125 uA
XM10F P10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; fixed half of M10, 62.5 uA
XM10C P10 CTRL VDDA VDDA sky130_fd_pr__pfet_01v8 w=18.28 l=1 ad=5.3012 as=5.3012 pd=37.14 ps=37.14 ; CMFB half of M10, 62.5 uA
XM8P P8 VCP1 P10 P10 sky130_fd_pr__pfet_01v8 w=50.48 l=0.5 ad=14.6392 as=14.6392 pd=101.54 ps=101.54 ; M8', 125 uA
XM8 OUTN VCP2 P8 P8 sky130_fd_pr__pfet_01v8 w=50.99 l=0.5 ad=14.7871 as=14.7871 pd=102.56 ps=102.56 ; 125 uA

* STACK NODES FOLLOW A SUPPLY RAMP
* While VDDA rises the PMOS stacks carry almost no current, and the switched network holds the
* outputs near VDDA/2. These capacitors lift P9 and P7 with the ramp so that no output drain
* forwards the M7 or M8 n-well. P9 takes the larger one so that P7 never passes it.
XC9 VDDA P9 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XC10 VDDA P10 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XC7 VDDA P7 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF
XC8 VDDA P8 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF

* WIRE LOADS
CW1 OUTP VSSA 30f ; estimated output wiring
CW2 OUTN VSSA 30f ; estimated output wiring
CW3 P7 VSSA 10f ; estimated cascode wiring
CW4 P8 VSSA 10f ; estimated cascode wiring
CW5 CTRL VSSA 15f ; estimated CMFB control wiring
.ends ota_stack
