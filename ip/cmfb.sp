.subckt cmfb VDDA VSSA OUTP OUTN VOCM VCMREF CTRL
+ P1N P1P P2N P2P P1HN P1HP P2HN P2HP VMNL VMPH VHIL

* SENSE CAPACITORS
XCCP CTRL OUTP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; Cc = 0.5 pF
XCCN CTRL OUTN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* REFRESH CAPACITORS
XCRP RAP RBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; Cr = Cc/2, so a start-up error falls to 0.72 a clock
XCRN RAN RBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* REFRESH SWITCHES, OUTPUT SIDE
XSAP RAP P2N VOCM VMNL sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; refresh plate to VOCM in the amplify phase
XSAPP RAP P2P VOCM VMPH sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.6061 as=0.6061 pd=4.76 ps=4.76 ; refresh plate to VOCM in the amplify phase
XSAN RAN P2N VOCM VMNL sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; refresh plate to VOCM in the amplify phase
XSANP RAN P2P VOCM VMPH sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.6061 as=0.6061 pd=4.76 ps=4.76 ; refresh plate to VOCM in the amplify phase
XSBP RAP P1N OUTP VMNL sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; refresh plate to OUTP in the reset phase
XSBPP RAP P1P OUTP VMPH sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.6061 as=0.6061 pd=4.76 ps=4.76 ; refresh plate to OUTP in the reset phase
XSBN RAN P1N OUTN VMNL sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; refresh plate to OUTN in the reset phase
XSBNP RAN P1P OUTN VMPH sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.6061 as=0.6061 pd=4.76 ps=4.76 ; refresh plate to OUTN in the reset phase
* REFRESH SWITCHES, CONTROL SIDE
XHAP RBP P2HN VCMREF VHIL sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62 ; refresh plate to VCMREF in the amplify phase
XHAPP RBP P2HP VCMREF VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refresh plate to VCMREF in the amplify phase
XHAN RBN P2HN VCMREF VHIL sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62 ; refresh plate to VCMREF in the amplify phase
XHANP RBN P2HP VCMREF VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refresh plate to VCMREF in the amplify phase
XHBP RBP P1HN CTRL VHIL sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62 ; refresh plate to CTRL in the reset phase
XHBPP RBP P1HP CTRL VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refresh plate to CTRL in the reset phase
XHBN RBN P1HN CTRL VHIL sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62 ; refresh plate to CTRL in the reset phase
XHBNP RBN P1HP CTRL VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; refresh plate to CTRL in the reset phase

* BOTTOM PLATES AND WIRES
CB1 OUTP VSSA 5f ; Cc bottom plate, estimated
CB4 OUTN VSSA 5f ; Cc bottom plate, estimated
CB2 RBP VSSA 4f ; Cr bottom plate, estimated
CB3 RBN VSSA 4f ; Cr bottom plate, estimated
.ends cmfb
