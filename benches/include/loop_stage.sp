.include $ROOT/benches/include/supplies.sp
VDDA vdda 0 {vdd}

* CLOCKS, amplify phase first
* In the transient PH1 and PH1E are also high for the first 0.2 ns, so that every switch is
* closed in its operating point and each plate starts at its level. The AC deck (acrun = 1) holds
* the sources where the held transient ends: HOLD, PH1 and PH1E high, PH2 low.
.param acrun = 0
VPH1 ph1s ph1start pulse(0 {vddl} 100n 0.2n 0.2n 97.3n 200n)
VPH1START ph1start 0 pwl(0 {vddl} 0.2n 0)
VPH1E ph1es ph1estart pulse(0 {vddl} 100n 0.2n 0.2n 96.3n 200n)
VPH1ESTART ph1estart 0 pwl(0 {vddl} 0.2n 0)
VPH2 ph2s ph2start pulse({vddl} 0 97.5n 0.2n 0.2n 102.3n 200n)
VPH2START ph2start 0 pwl(0 {-acrun*vddl} 0.2n 0)
RPH1 ph1s ph1 100
RPH1E ph1es ph1e 100
RPH2 ph2s ph2 100

* INPUT AT ZERO
VINP inp 0 {vdd/2}
VINN inn 0 {vdd/2}

* STAGE, wired as bagstack with the loops opened at the OTA inputs and the CMFB control
xbias vdda 0 iref rdp vcl vhil vbp vcp1 vcp2 vcn1 vcn2 vicm vmid vcmref ibsn ibsp vrd vs2nw bias
xota vdda 0 vgpi vgni outp outn ctrli vbp vcp1 vcp2 vcn1 vcn2 ota
xcmfb vdda 0 outp outn vocm vcmref ctrlc p1n p1p p2n p2p p1hn p1hp p2hn p2hp vmnl vmph vhil cmfb
xgain vdda 0 inp inn vgpf vgnf outp outn vocm vicm p1n p1p p1en p1ep p2n p2p s3n s3p s7n vmnl vmph vs2nw gainnet
xdrv vdda 0 vddl ibsn ibsp ph1 ph1e ph2 hold tm0 tm1 pre
+ p1n p1p p1en p1ep p2n p2p s3n s3p s7n p1hn p1hp p2hn p2hp
+ ton top tcn tcp tpn tpp trn trp tbp tbn tbw tbc rdp
+ vmnh vmnl vmph vmpl vhil vcl vpb swdrv
xmux vdda 0 outp outn vrd atb0 atb1 ton top tcn tcp tpn tpp trn trp tbp tbn tbw tbc
+ vmnh vmnl vmph vmpl vcl vpb tmux

* LOOP BREAKS AND BENCH-ONLY DC PATHS (design review R5)
* Shorted in the held transient, open in the AC deck (acrun = 1).
.param lbreak = {acrun*1e6 + (1 - acrun)*1e-12} cbreak = {acrun + (1 - acrun)*1e-18} rdc = {acrun*1e9 + (1 - acrun)*1e18}
.param rctrl = {acrun*1.6e6 + (1 - acrun)*1e18} rload = {acrun*1e-3 + (1 - acrun)*1e15} acdm = 1 accm = 0
LBP vgpf vgpi {lbreak}
LBN vgnf vgni {lbreak}
LBC ctrlc ctrli {lbreak}
CIP vgpi xp {cbreak}
CIN vgni xn {cbreak}
CIC ctrli xc {cbreak}
VXP xp 0 dc 0 ac {acdm/2}
VXN xn 0 dc 0 ac {-acdm/2}
VXC xc 0 dc 0 ac {accm}
RGP vgpf vicm {rdc}
RGN vgnf vicm {rdc}
* The Cs bottom plates float between off switches in the held amplify phase of the gain-of-4
* loop, S1 to the inputs and S7 to the outputs. Without a path to the inputs, where they were
* sampled, the AC operating point at ss 105 C and 3.6 V was found only by the transient
* fallback. The flattened names reach the plates inside gainnet.
RBP xgain.bp inp {rdc}
RBN xgain.bn inn {rdc}
* the refresh capacitors average to 1/(Cr fclk) from OUTP - (VOCM - VCMREF) to CTRL, a side each
EOFP ofp 0 value={v(outp) - v(vocm) + v(vcmref)}
EOFN ofn 0 value={v(outn) - v(vocm) + v(vcmref)}
ROFP ofp ctrlc {rctrl}
ROFN ofn ctrlc {rctrl}

* OTA INPUT LOAD ON THE NETWORK SIDE OF THE BREAKS
* A second OTA with its own bias presents the OTA's input and control capacitance to the
* summing nodes and the CMFB. Its outputs copy the real ones, so its inner nodes move as
* those of the OTA in the loop. It is switched in (rload) for the AC runs only. In the held
* transient its inputs are held at their levels (rhold), because at 105 C leakage moves a
* node held by 1 Gohm by volts.
.param rhold = {acrun*1e15 + (1 - acrun)*1e3}
IREFL 0 irefl 20u
RIREFL irefl 0 10meg
xbiasl vdda 0 irefl vdda vcl vhil vbpl vcp1l vcp2l vcn1l vcn2l vicml vmidl vcmrefl ibsnl ibspl vrdl vs2nwl bias
xotal vdda 0 vgpl vgnl outpl outnl ctrll vbpl vcp1l vcp2l vcn1l vcn2l ota
RLP vgpf vgpl {rload}
RLN vgnf vgnl {rload}
RLC ctrlc ctrll {rload}
RLPB vgpl vicml {rhold}
RLNB vgnl vicml {rhold}
RLCB ctrll vcmrefl {rhold}
ELP outpl 0 outp 0 1
ELN outnl 0 outn 0 1

.control
alterparam start_temp = $temp
reset
* held amplify phase in the real circuit: breaks shorted, DC paths removed
tran 2n 3.0u 2.98u
meas tran tr_outp find v(outp) at=2990n
meas tran tr_outn find v(outn) at=2990n
meas tran tr_ctrl find v(ctrlc) at=2990n
set tr_outp = "$&tr_outp"
set tr_outn = "$&tr_outn"
set tr_ctrl = "$&tr_ctrl"

* frozen amplify phase with the breaks, the DC paths and the input load
* ngspice does not find this operating point from scratch at every corner, so the AC deck
* starts its Newton iterations from the node voltages at the end of the held transient.
set filetype = ascii
write held.raw
shell python3 $ROOT/benches/include/held_nodeset.py held.raw loop_ac.sp
source loop_ac.sp
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_ctrl = v(ctrlc)
let e1 = abs(op_outp - $tr_outp)
let e2 = abs(op_outn - $tr_outn)
let e3 = abs(op_ctrl - $tr_ctrl)
let op_err_mv = 1000*e1
if e2 > e1
  let op_err_mv = 1000*e2
end
if e3*1000 > op_err_mv
  let op_err_mv = 1000*e3
end
set op_err_mv = "$&op_err_mv"


ac dec 20 1k 3g
let tdm = -(v(vgpf) - v(vgnf))/(v(vgpi) - v(vgni))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac dm_a0_db find tdm_db at=1k
meas ac dm_fc_hz when tdm_db=0 fall=1
meas ac dm_ph find tdm_ph when tdm_db=0 fall=1
let dm_pm_deg = 180 + dm_ph - 360*floor((dm_ph + 360)/360)
set dm_pm_deg = "$&dm_pm_deg"

alterparam acdm = 0
alterparam accm = 1
reset
ac dec 20 1k 3g
let tcm = -v(ctrlc)/v(ctrli)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_a0_db find tcm_db at=1k
meas ac cm_fc_hz when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph when tcm_db=0 fall=1
let cm_pm_deg = 180 + cm_ph - 360*floor((cm_ph + 360)/360)

echo "dm_pm_deg = $dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "op_err_mv = $op_err_mv"
.endc
