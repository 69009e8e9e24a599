.subckt tmux VDDA VSSA OUTP OUTN VRD ATB0 ATB1
+ TON TOP TCN TCP TPN TPP TRN TRP TBP TBN TBW TBC
+ VMNH VMNL VMPH VMPL VCL VPB

* OUTPUT SIDE
XTO1N OUTP TON MA VMNL sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 200 ohm at mid-scale
XTO1P OUTP TOP MA VMPH sky130_fd_pr__pfet_01v8 w=24.61 l=0.18 ad=7.137 as=7.137 pd=49.8 ps=49.8 ; carries the top of the range, L 0.18 for leakage
XTO2N OUTN TON MB VMNL sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as XTO1N
XTO2P OUTN TOP MB VMPH sky130_fd_pr__pfet_01v8 w=24.61 l=0.18 ad=7.137 as=7.137 pd=49.8 ps=49.8 ; as XTO1P

* BIAS READOUT
XTRN VRD TRN MA VMNL sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04 ; small against the 37 kohm source
XTRP VRD TRP MA VMPH sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small against the 37 kohm source

* MIDDLE NODE CLAMPS
* The clamps hold the middle nodes at VCL, 0.15 V above VMNL, and take the bus down to it
* through the bus side before TM moves on.
XCL1N MA TCN VCL VMNL sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1 mA bus discharge at 0.2 V
XCL2N MB TCN VCL VMNL sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as XCL1N

* In the bias readout only MA carries a level, and MB would float with ATB1 on it. XCL2R holds
* MB at VCL from TRN, so it needs no gate net of its own from the driver.
XCL2R MB TRN VCL VMNL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes ATB1 to VCL in 0.5 us

* BUS PRECHARGE
XPR1N VPB TPN MA VMNL sky130_fd_pr__nfet_01v8 w=4.21 l=0.15 ad=1.221 as=1.221 pd=9 ps=9 ; holds the middle node near VPB
XPR1P VPB TPP MA VMPH sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; with the NMOS
XPR2N VPB TPN MB VMNL sky130_fd_pr__nfet_01v8 w=4.21 l=0.15 ad=1.221 as=1.221 pd=9 ps=9 ; as XPR1N
XPR2P VPB TPP MB VMPH sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XPR1P

* BUS SIDE
* Both bus devices are lvt, because the BUS gate levels leave standard devices below threshold
* from VMID - 0.3 V to VMID at ss and -40 C. The PMOS is 1 um long to hold its off leakage into
* ATB to a few nA at ff and 105 C.
XBU1P ATB0 TBP MA VMPH sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; path Ron at ss -40 C
XBU1N MA TBN ATB0 TBW sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; low end of the range at ss -40 C
XBU2P ATB1 TBP MB VMPH sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; as XBU1P
XBU2N MB TBN ATB1 TBW sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; as XBU1N

* CLAMP-LEVEL CHARGE
* Brings an idle bus up from 0 V to about 1 V straight from VCL, so that the middle nodes
* never carry that inrush. Its gate is at VLO while TM != 0, which keeps it off once the bus
* is above VCL and within 0.7 V of a bus at its reading.
XBC1N ATB0 TBC VCL VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 80 uA into the empty bus
XBC2N ATB1 TBC VCL VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XBC1N

* WIRE LOADS
* Estimated, removed once the block is drawn
CWA MA VSSA 20f
CWB MB VSSA 20f
CWT0 ATB0 VSSA 100f           ; route to the pad
CWT1 ATB1 VSSA 100f           ; route to the pad
.ends tmux
