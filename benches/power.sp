* power: mean power in normal mode at 5 MS/s over ten clocks
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

VHOLD hold 0 0
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

* INPUT, full-scale steps in turn
VINP inps 0 pulse({vdd/2-0.125} {vdd/2+0.125} 150n 1n 1n 199n 400n)
VINN inns 0 pulse({vdd/2+0.125} {vdd/2-0.125} 150n 1n 1n 199n 400n)
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
save v(vdda) v(vddl) v(iref) v(ph1s) v(ph1es) v(ph2s) i(VDDA) i(VDDL) i(VPH1) i(VPH1E) i(VPH2)
tran 2n 3.0u
let p_vdda = -v(vdda)*i(VDDA)
let p_vddl = -v(vddl)*i(VDDL)
let p_clocks = -v(ph1s)*i(VPH1) - v(ph1es)*i(VPH1E) - v(ph2s)*i(VPH2)
let p_iref = v(iref)*20u
meas tran mean_vdda avg p_vdda from=1u to=3u
meas tran mean_vddl avg p_vddl from=1u to=3u
meas tran mean_clocks avg p_clocks from=1u to=3u
meas tran mean_iref avg p_iref from=1u to=3u
let total_mw = 1000*(mean_vdda + mean_vddl + mean_clocks + mean_iref)
let vdda_ma = 1000*mean_vdda/v(vdda)[0]
echo "total_mw = $&total_mw"
echo "vdda_ma = $&vdda_ma"
.endc
.end
