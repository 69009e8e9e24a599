.subckt gainnet VDDA VSSA INP INN VGP VGN OUTP OUTN VOCM VICM
+ P1N P1P P1EN P1EP P2N P2P S3N S3P S7N VMNL VMPH VS2NW

* SAMPLING CAPACITORS
XCSP1 VGP BP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; Cu = 0.5 pF, four make Cs
XCSP2 VGP BP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSP3 VGP BP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSP4 VGP BP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSN1 VGN BN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSN2 VGN BN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSN3 VGN BN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSN4 VGN BN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* FEEDBACK CAPACITORS
XCFP VGP FP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; Cf = Cu
XCFN VGN FN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* S1 INPUT SAMPLING
XS1PN INP P1N BP VMNL sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S1 NMOS, about 250 ohm near VMID
XS1PP INP P1P BP VMPH sky130_fd_pr__pfet_01v8 w=21.16 l=0.15 ad=6.1364 as=6.1364 pd=42.9 ps=42.9 ; S1 PMOS, alone at the top of the input range at ss and -40 C
XS1NN INN P1N BN VMNL sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S1 NMOS
XS1NP INN P1P BN VMPH sky130_fd_pr__pfet_01v8 w=21.16 l=0.15 ad=6.1364 as=6.1364 pd=42.9 ps=42.9 ; S1 PMOS
* S2 INPUT COMMON MODE
XS2PN VICM P1EN VGP VSSA sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; S2 NMOS on the substrate, out of reach of a low VGP
XS2PP VICM P1EP VGP VS2NW sky130_fd_pr__pfet_01v8_lvt w=9.29 l=0.35 ad=2.6941 as=2.6941 pd=19.16 ps=19.16 ; S2 PMOS, lvt because 0.9 V of drive is at a standard threshold, wider for the well bias
XS2NN VICM P1EN VGN VSSA sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; S2 NMOS
XS2NP VICM P1EP VGN VS2NW sky130_fd_pr__pfet_01v8_lvt w=9.29 l=0.35 ad=2.6941 as=2.6941 pd=19.16 ps=19.16 ; S2 PMOS
* S3 BOTTOM-PLATE SHORT
XS3N BP S3N BN VMNL sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S3 NMOS
XS3P BP S3P BN VMPH sky130_fd_pr__pfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S3 PMOS, as wide as the NMOS so that their channel charges roughly cancel on the bottom plates
* S4 FEEDBACK RESET
XS4PN FP P1N VOCM VMNL sky130_fd_pr__nfet_01v8 w=2.33 l=0.15 ad=0.6757 as=0.6757 pd=5.24 ps=5.24 ; S4 NMOS, resets 0.5 pF
XS4PP FP P1P VOCM VMPH sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; S4 PMOS
XS4NN FN P1N VOCM VMNL sky130_fd_pr__nfet_01v8 w=2.33 l=0.15 ad=0.6757 as=0.6757 pd=5.24 ps=5.24 ; S4 NMOS
XS4NP FN P1P VOCM VMPH sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; S4 PMOS
* S5 OUTPUT SHORT
XS5N OUTP P1N OUTN VMNL sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; S5 NMOS, shorts 2 pF a side
XS5P OUTP P1P OUTN VMPH sky130_fd_pr__pfet_01v8 w=8.34 l=0.15 ad=2.4186 as=2.4186 pd=17.26 ps=17.26 ; S5 PMOS
* S6 FEEDBACK
XS6PN FP P2N OUTP VMNL sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S6 NMOS, in the feedback path
XS6PP FP P2P OUTP VMPH sky130_fd_pr__pfet_01v8 w=10.48 l=0.15 ad=3.0392 as=3.0392 pd=21.54 ps=21.54 ; S6 PMOS
XS6NN FN P2N OUTN VMNL sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S6 NMOS
XS6NP FN P2P OUTN VMPH sky130_fd_pr__pfet_01v8 w=10.48 l=0.15 ad=3.0392 as=3.0392 pd=21.54 ps=21.54 ; S6 PMOS
* S7 FLIP-AROUND, OFFSET READOUT
* NMOS alone, because the readout keeps the outputs near VOCM. A PMOS here would be off at VMPH,
* a few millivolts over a full-scale output, and leak into the Cs bottom plates, which float
* through a gain check's hold.
XS7PN BP S7N OUTP VMNL sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S7 NMOS, puts Cs in the feedback path
XS7NN BN S7N OUTN VMNL sky130_fd_pr__nfet_01v8 w=5.24 l=0.15 ad=1.5196 as=1.5196 pd=11.06 ps=11.06 ; S7 NMOS

* BOTTOM PLATES AND WIRES
CB1 BP VSSA 24f ; Cs bottom plate to substrate, estimated
CB2 BN VSSA 24f ; Cs bottom plate to substrate, estimated
CB3 FP VSSA 6f ; Cf bottom plate to substrate, estimated
CB4 FN VSSA 6f ; Cf bottom plate to substrate, estimated
CW1 VGP VSSA 15f ; estimated summing-node wiring
CW2 VGN VSSA 15f ; estimated summing-node wiring
CW3 INP VSSA 20f ; estimated input wiring
CW4 INN VSSA 20f ; estimated input wiring
.ends gainnet
