.subckt bias VDDA VSSA IREF RDP VCL VHIL VBP VCP1 VCP2 VCN1 VCN2 VICM VMID VCMREF IBSN IBSP VRD VS2NW

* REFERENCE INPUT
* Every NMOS mirror device is a 10 uA unit of the reference. A half-width copy sits in another
* model width bin and gave 9.5 uA, and a series pair of units gives 9 uA.
XMNRA IREF IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; takes IREF, 20 uA
XMNRB IREF IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78

* NMOS SINKS
XMNS1A NS1 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; sink of the PMOS ladder, 20 uA
XMNS1B NS1 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
XMNS2 NS2 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; sink of the NMOS ladder feed, 10 uA
XMNS3 NS3 IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; IBSN, 10 uA

* PMOS LADDER
XMPB VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.43 l=1 ad=1.575 as=1.575 pd=11.44 ps=11.44 ; diode at the density of M9, 20 uA
XRP1 VBP VCP1 VSSA sky130_fd_pr__res_high_po_0p35 l=14.2 ; 15.5 kohm, puts 0.31 V across M9
XRP2 VCP1 VCP2 VSSA sky130_fd_pr__res_high_po_0p35 l=15.6 ; 17 kohm, puts 0.34 V across M7'
XRP3 VCP2 NS1 VSSA sky130_fd_pr__res_high_po_0p35 l=18.3 ; 20 kohm, keeps the sink under 1.7 V

* NMOS LADDER FEED
* The NMOS ladder and the block's own sources take their current from a diode of their own,
* lightly loaded, which follows a supply ramp within nanoseconds. VCN1 and VCN2 must be up
* before VBP opens the OTA tail, or the tail lifts the mirror gates G3 and G4 to VDDA. The
* readout copy stays on VBP and VCP1, because its enable step kicked VFC by 0.46 V.
XMPF VFD VFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.53 l=1 ad=0.7337 as=0.7337 pd=5.64 ps=5.64 ; diode of the feed, 10 uA
XRF1 VFD VFC VSSA sky130_fd_pr__res_high_po_0p35 l=28.4 ; 31 kohm, VFC sits as far under VFD as VCP1 under VBP
XRF2 VFC NS2 VSSA sky130_fd_pr__res_high_po_0p35 l=45.8 ; 50 kohm, keeps the sink under 1.7 V
XCFC VDDA VFC sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF

* PMOS SOURCES
* The 10 uA sources sit in a narrower model width bin than XMPB, so their widths come from a
* simulation at their own width, not from half of XMPS1.
XMPS1 PS1 VFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.43 l=1 ad=1.575 as=1.575 pd=11.44 ps=11.44 ; source of the NMOS ladder, 20 uA
XMPC1A PC1 VFC PS1 PS1 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62 ; cascode unit, 10 uA
XMPC1B PC1 VFC PS1 PS1 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62

XMPS2 PS2 VFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.53 l=1 ad=0.7337 as=0.7337 pd=5.64 ps=5.64 ; source of VICM, 10 uA
XMPC2 PC2 VFC PS2 PS2 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62

XMPS3 PS3 VFD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.53 l=1 ad=0.7337 as=0.7337 pd=5.64 ps=5.64 ; IBSP, 10 uA
XMPC3 PC3 VFC PS3 PS3 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62

XMPS4A PS4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.43 l=1 ad=1.575 as=1.575 pd=11.44 ps=11.44 ; readout copy, 50 uA
XMPS4B PS4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.43 l=1 ad=1.575 as=1.575 pd=11.44 ps=11.44
XMPS4C PS4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.53 l=1 ad=0.7337 as=0.7337 pd=5.64 ps=5.64
XRDS PC4 RDP PS4 PS4 sky130_fd_pr__pfet_01v8 w=46.93 l=0.15 ad=13.6097 as=13.6097 pd=94.44 ps=94.44 ; readout enable, 10 mV at 50 uA
XRDH PC4 RDP VBP VBP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds PC4 at VBP while the copy is off
XCRS VDDA PS4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF
XCRD VDDA PC4 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF
XMPC4A VRD VCP1 PC4 PC4 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62
XMPC4B VRD VCP1 PC4 PC4 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62
XMPC4C VRD VCP1 PC4 PC4 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62
XMPC4D VRD VCP1 PC4 PC4 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62
XMPC4E VRD VCP1 PC4 PC4 sky130_fd_pr__pfet_01v8 w=7.52 l=0.5 ad=2.181 as=2.181 pd=15.62 ps=15.62

* NMOS LADDER
XRN3 PC1 VCN2 VSSA sky130_fd_pr__res_high_po_0p35 l=13.7 ; 15 kohm, keeps the cascode under 1.7 V
XRN2 VCN2 VCN1 VSSA sky130_fd_pr__res_high_po_0p35 l=16 ; 17.5 kohm, puts the folding nodes at 0.66 V

* M3A REPLICA
* VCN1 is the gate of a replica of M3a' whose source sits on a long NMOS in triode with its
* gate on VCN1. The drop across that device stands for VDS of M3a. It follows the saturation
* voltage of M3a over process and temperature and does not move with the resistor corner.
XMNC VCN1 VCN1 VN0 VSSA sky130_fd_pr__nfet_01v8 w=3.51 l=0.5 ad=1.018 as=1.018 pd=7.6 ps=7.6 ; replica of M3a', 20 uA
XMNB VN0 VCN1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; triode, 0.28 V at -40 C to 0.41 V at 105 C

* INPUT COMMON MODE
XRI3 PC2 VS2NW VSSA sky130_fd_pr__res_high_po_0p35 l=27.5 ; 30 kohm, keeps the cascode under 1.7 V
XRI2 VS2NW VICM VSSA sky130_fd_pr__res_high_po_0p35 l=45.8 ; 50 kohm
XRI1 VICM VI0 VSSA sky130_fd_pr__res_high_po_0p35 l=9.2 ; 10 kohm
XMNI VI0 VI0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.74 l=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06 ; diode under VICM, 10 uA, sets a level and mirrors nothing
XCI VICM VSSA sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF, holds VICM while S2 closes

* S2 N-WELL
* The S2 PMOS n-wells sit 0.5 V over VICM, out of reach of the summing-node kicks, and
* 1.5 V at most over the S2 gate when it is on.
XCW VS2NW VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, holds the wells against the kicks

* CMFB REFERENCE
XRR VBP VCMREF VSSA sky130_fd_pr__res_high_po_0p35 l=22.9 ; 25 kohm, VCMREF is VBP at DC because M9 balances there
* The refresh caps pull VCMREF by Cr fclk R times the output CM error while it settles, so R is
* kept low. VBP takes that charge through the diode.
XCR VDDA VCMREF sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF to VDDA, tracks the supply like M9 and takes the refresh charge

* SWITCH DRIVER CURRENTS
XRB IBSN NS3 VSSA sky130_fd_pr__res_high_po_0p35 l=119.1 ; 130 kohm, keeps the sink under 1.7 V
XRS PC3 IBSP VSSA sky130_fd_pr__res_high_po_0p35 l=91.6 ; 100 kohm, keeps the cascode under 1.7 V with low resistors at 3.6 V

* BIAS READOUT
* The readout resistor returns to VCL, the level at which tmux clamps ATB1 during the readout,
* so the tester reads I R as ATB0 - ATB1. With the copy off, VRD rests at VCL with no current,
* the level of the clamped middle node beside it. A resistor to VSSA would leave VRD at 0 V and
* forward the p-well of the readout NMOS. VRD must stay under VMPH by 0.1 V with high
* resistors at 105 C and 3.0 V, hence 11 kohm.
* While the copy is off, XRDH holds the node between the enable and the cascodes at VBP, so
* that the 2.2 V from VDDA down to VCL is shared. Left floating, that node sank to VRD at
* ss -40 C and 3.6 V, put 2.6 V across the enable and forwarded the cascode wells. VBP, not
* VHIL, is the holding level, because VHIL settles late after a supply ramp and is up before
* RDP in it. The cascodes stay off at VBP - VCP1 = 0.31 V.
XRD2 VRD VCL VSSA sky130_fd_pr__res_high_po_0p35 l=10.09 ; 11 kohm, 0.55 V at 50 uA

* MID SUPPLY
XRM1 VDDA VMID VSSA sky130_fd_pr__res_high_po_0p35 l=183.3 ; 200 kohm
XRM2 VMID VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=183.3 ; 200 kohm
XCM VMID VSSA sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF

* GATE DECOUPLING
* Kept at 0.5 pF so that both ladders charge within a 1 us supply ramp. With 2 pF on each gate
* and 4 pF on VCMREF the PMOS ladder trailed the ramp by 0.5 us.
XCBP VDDA VBP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF
XCP1 VDDA VCP1 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF
XCP2 VDDA VCP2 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF
XCN1 VCN1 VSSA sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF
XCN2 VCN2 VSSA sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF

* WIRE LOADS
CW1 VCN1 VSSA 20f ; estimated route to the OTA
CW2 VCN2 VSSA 20f ; estimated route to the OTA
CW3 VCP1 VSSA 20f ; estimated route to the OTA
CW4 VCP2 VSSA 20f ; estimated route to the OTA
CW5 VICM VSSA 30f ; estimated route to S2
CW8 VS2NW VSSA 30f ; estimated route to S2
CW6 VMID VSSA 30f ; estimated route to swdrv
CW7 VRD VSSA 20f ; estimated route to tmux
.ends bias
