tmux block testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1
.include ip/tmux.sp

* CORNER
.param vdda=3.3 vddl=1.8

* LEVELS
.param vmid={vdda/2}
.param vmnh={vdda*59/72} vmnl={vdda*25/72} vmph={vdda*47/72} vmpl={vdda*14/72}
.param vsig=0.5
.param vrdoff={vdda*28/72 + 0.55 - vdda/2}  ; readout voltage, VCL + 50 uA * 11 kohm
.csparam vmid={vmid}
.csparam vsig={vsig}
.csparam vrdoff={vrdoff}

* SEQUENCE
.param step=12.8u edge=10n gap=20n
.param ta=2u tb={ta+step} tc={tb+step} tr={tc+step} tq={tr+step} tz={tq+step} tn={tz+step} tend={tn+2u}
.csparam tpre={tb}
.csparam tread={tr-10n}
.csparam tbias={tz-10n}
.csparam tend={tend}

* RAILS
VDDA vdda 0 {vdda}
VSSA vssa 0 0
VMNH vmnh 0 {vmnh}
VMNL vmnl 0 {vmnl}
VMPH vmph 0 {vmph}
VMPL vmpl 0 {vmpl}

* GATE NETS
* Normal mode, gain check (a) TM=1, (b) PRE, (c) HOLD, bias readout TM=3 with PRE and then HOLD,
* a clamp step and TM=0. TBW rises before TBN and falls after it.
* At PRE the clamp opens only after TBN has risen. At ss and 3.6 V step (a) leaves ATB under VMNL,
* and a bus NMOS turning on against a floating MA would pull MA below its p-well.
* The clamp step before TM=0 brings ATB down first, because TBN at 0 V with ATB still at its
* reading puts up to VMID + 0.5 V on the bus NMOS.
VTBP tbp 0 PWL(0 {vmnl} {ta} {vmnl} {ta+edge} {vmpl} {tn} {vmpl} {tn+edge} {vmnl})
VTBN tbn 0 PWL(0 0 {ta} 0 {ta+edge} {vmpl} {tb+gap} {vmpl} {tb+gap+edge} {vmph}
+ {tz} {vmph} {tz+edge} {vmpl} {tn} {vmpl} {tn+edge} 0)
VTBW tbw 0 PWL(0 0 {tb} 0 {tb+edge} {vmpl} {tz+gap} {vmpl} {tz+gap+edge} 0)
VTCN tcn 0 PWL(0 {vmnh} {tb+2*gap} {vmnh} {tb+2*gap+edge} {vmnl} {tz+gap} {vmnl} {tz+gap+edge} {vmnh})
VTCP tcp 0 PWL(0 {vmpl} {tb+2*gap} {vmpl} {tb+2*gap+edge} {vmph} {tz+gap} {vmph} {tz+gap+edge} {vmpl})
VTPN tpn 0 PWL(0 {vmnl} {tb+3*gap} {vmnl} {tb+3*gap+edge} {vmnh} {tc} {vmnh} {tc+edge} {vmnl}
+ {tr+gap} {vmnl} {tr+gap+edge} {vmnh} {tq} {vmnh} {tq+edge} {vmnl})
VTPP tpp 0 PWL(0 {vmph} {tb+3*gap} {vmph} {tb+3*gap+edge} {vmpl} {tc} {vmpl} {tc+edge} {vmph}
+ {tr+gap} {vmph} {tr+gap+edge} {vmpl} {tq} {vmpl} {tq+edge} {vmph})
VTON ton 0 PWL(0 {vmnl} {tc+gap} {vmnl} {tc+gap+edge} {vmnh} {tr} {vmnh} {tr+edge} {vmnl})
VTOP top 0 PWL(0 {vmph} {tc+gap} {vmph} {tc+gap+edge} {vmpl} {tr} {vmpl} {tr+edge} {vmph})
VTRN trn 0 PWL(0 {vmnl} {tq+gap} {vmnl} {tq+gap+edge} {vmnh} {tz} {vmnh} {tz+edge} {vmnl})
VTRP trp 0 PWL(0 {vmph} {tq+gap} {vmph} {tq+gap+edge} {vmpl} {tz} {vmpl} {tz+edge} {vmph})

* CLAMP LEVEL AND BUS CHARGE
VVCL vcl 0 {vmnl+0.15}
VTBC tbc 0 PWL(0 0 {ta} 0 {ta+edge} {0.9*vddl} {tn} {0.9*vddl} {tn+edge} 0)
VTBCON tbcon 0 {0.9*vddl}

* SIGNAL SOURCES
VOP op 0 {vmid+vsig}
VON on 0 {vmid-vsig}
VRDS rds 0 {vmid+vrdoff}
VOCS ocs 0 {vmid}
ROP op outp 3.2k          ; held stage output impedance
RON on outn 3.2k
RRD rds vrd 11k
ROC ocs vocm 1k           ; precharge buffer VPB

* TESTER
RT0 atb0 0 10meg
CT0 atb0 0 50p
RT1 atb1 0 10meg
CT1 atb1 0 50p

XT vdda vssa outp outn vrd atb0 atb1
+ ton top tcn tcp tpn tpp trn trp tbp tbn tbw tbc
+ vmnh vmnl vmph vmpl vcl vocm tmux

* SETTLED READOUT
* A second copy held in the readout state gives the settled value of ATB0 from its operating point.
* Its ATB1 sits at VCL, where the clamp of MB holds it in this state.
VFNH fnh 0 {vmnh}
VFNL fnl 0 {vmnl}
VFPH fph 0 {vmph}
VFPL fpl 0 {vmpl}
RFOP op foutp 3.2k
RFON on foutn 3.2k
RFRD rds fvrd 11k
RFOC ocs fvocm 1k
RFT0 fatb0 0 10meg
RFT1 fatb1 ocs 10meg
XF vdda vssa foutp foutn fvrd fatb0 fatb1
+ fnl fph fnl fph fnl fph fnh fpl fpl fph fpl tbcon
+ fnh fnl fph fpl vcl fvocm tmux

* PATH RESISTANCE
* A third copy in the read state, with each bus line held 1 mV under its input.
VRNH rnh 0 {vmnh}
VRNL rnl 0 {vmnl}
VRPH rph 0 {vmph}
VRPL rpl 0 {vmpl}
VRMID rmid 0 {vmid}
VSWEEP rin rmid 0
ERA0 rea0 0 rin 0 1
VRA0 rea0 ratb0 1m
ERA1 rea1 0 rin 0 1
VRA1 rea1 ratb1 1m
RRRD rmid rvrd 11k
RROC rmid rvocm 1k
XR vdda vssa rin rin rvrd ratb0 ratb1
+ rnh rpl rnl rph rnl rph rnl rph rpl rph rpl tbcon
+ rnh rnl rph rpl vcl rvocm tmux

.control
set num_threads=1

* NORMAL MODE
op
let atb_idle_mv = 1000*max(abs(v(atb0)), abs(v(atb1)))
* VMNL and TBW currents are left out. The kit's p-well diodes carry a near-zero series resistance,
* and the round-off it causes shows up as tens of uA on these two sources.
let idle_na = 1e9*(abs(i(vmnh)) + abs(i(vmph)) + abs(i(vmpl)) + abs(i(vtcn)) + abs(i(vtcp)) + abs(i(vtbp)) + abs(i(vtbn)) + abs(i(vton)) + abs(i(vtop)) + abs(i(vtpn)) + abs(i(vtpp)) + abs(i(vtrn)) + abs(i(vtrp)))
let idle_na = idle_na + 1e9*(abs(v(op) - v(outp))/3200 + abs(v(on) - v(outn))/3200 + abs(v(rds) - v(vrd))/11000 + abs(v(ocs) - v(vocm))/1000 + abs(v(atb0))/10e6 + abs(v(atb1))/10e6)
let rd_final = v(fatb0)
let rd_load_pct = 100*(vmid + vrdoff - rd_final)/(vmid + vrdoff)
echo "atb_idle_mv = $&atb_idle_mv"
echo "idle_na = $&idle_na"
echo "rd_load_pct = $&rd_load_pct"
set rd_final = "$&rd_final"

* PATH RESISTANCE
dc vsweep -0.5 0.5 0.01
let ron_path = 1m/abs(i(vra0))
let ron_neg = 1m/abs(i(vra1))
let ron_kohm = max(vecmax(ron_path), vecmax(ron_neg))/1000
echo "ron_kohm = $&ron_kohm"

* TEST SEQUENCE
tran 10n $&tend 0 20n
write runs/tmux/tmux_tb.raw
meas tran atb0_read find v(atb0) at=$&tread
meas tran atb1_read find v(atb1) at=$&tread
meas tran atb0_rd find v(atb0) at=$&tbias
meas tran atb0_pre find v(atb0) at=$&tpre
let read_err_pct = 100*max(abs(vmid + vsig - atb0_read)/(vmid + vsig), abs(vmid - vsig - atb1_read)/(vmid - vsig))
let rd_err_pct = 100*abs(atb0_rd - $rd_final)/$rd_final

* BUS DEVICE STRESS
let p_vgs = max(vecmax(abs(v(tbp) - v(xt.ma))), vecmax(abs(v(tbp) - v(xt.mb))))
let p_vgd = max(vecmax(abs(v(tbp) - v(atb0))), vecmax(abs(v(tbp) - v(atb1))))
let p_vds = max(vecmax(abs(v(atb0) - v(xt.ma))), vecmax(abs(v(atb1) - v(xt.mb))))
let p_vgb = vecmax(abs(v(tbp) - v(vmph)))
let n_vgs = max(vecmax(abs(v(tbn) - v(atb0))), vecmax(abs(v(tbn) - v(atb1))))
let n_vgd = max(vecmax(abs(v(tbn) - v(xt.ma))), vecmax(abs(v(tbn) - v(xt.mb))))
let n_vds = p_vds
let n_vgb = vecmax(abs(v(tbn) - v(tbw)))
let clamp_vgs = max(vecmax(v(tcn) - v(xt.ma)), vecmax(v(tcn) - v(xt.mb)))
let fwd_ma = max(vecmax(v(vmnl) - v(xt.ma)), vecmax(v(vmnl) - v(xt.mb)))
let fwd_tbw = max(max(vecmax(v(tbw) - v(atb0)), vecmax(v(tbw) - v(atb1))), max(vecmax(v(tbw) - v(xt.ma)), vecmax(v(tbw) - v(xt.mb))))
let fwd_nw = max(max(vecmax(v(atb0) - v(vmph)), vecmax(v(atb1) - v(vmph))), max(vecmax(v(xt.ma) - v(vmph)), vecmax(v(xt.mb) - v(vmph))))
let fwd_mv = 1000*max(max(fwd_ma, fwd_tbw), fwd_nw)

* FIGURES
echo "read_err_pct = $&read_err_pct"
echo "rd_err_pct = $&rd_err_pct"
echo "atb_pre_v = $&atb0_pre"
echo "bus_p_vgs_v = $&p_vgs"
echo "bus_p_vgd_v = $&p_vgd"
echo "bus_p_vds_v = $&p_vds"
echo "bus_p_vgb_v = $&p_vgb"
echo "bus_n_vgs_v = $&n_vgs"
echo "bus_n_vgd_v = $&n_vgd"
echo "bus_n_vds_v = $&n_vds"
echo "bus_n_vgb_v = $&n_vgb"
echo "clamp_vgs_v = $&clamp_vgs"
echo "fwd_mv = $&fwd_mv"
.endc
.end
