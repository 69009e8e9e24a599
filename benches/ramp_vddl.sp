* ramp_vddl: VDDL rises from 0 V in ramp_us after 3 us with VDDA standing, read 5 us after the ramp ends
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp

* SUPPLIES: the analog rail and IREF are present from the start, the logic rail is absent for 3 us
.param ramp_us = 1
VDDA vdda 0 {vdd}
VDDL vddl 0 pwl(0 0 3u 0 {3u + ramp_us*1u} {vddl})
IREF 0 iref 20u
RIREF iref 0 10meg

* CLOCKS
* They start on the first period boundary after the ramp, at the logic rail's own level.
.param tclk = {200n*ceil((3u + ramp_us*1u)/200n)}
VPH1 ph1s 0 pulse(0 {vddl} {tclk} 0.2n 0.2n 97.3n 200n)
VPH1E ph1es 0 pulse(0 {vddl} {tclk} 0.2n 0.2n 96.3n 200n)
VPH2 ph2s 0 pulse(0 {vddl} {tclk + 100n} 0.2n 0.2n 97.3n 200n)
RPH1 ph1s ph1 100
RPH1E ph1es ph1e 100
RPH2 ph2s ph2 100

* BENCH SOURCES: VOCM, and the input at +0.125 V differential
VOCMS vocms 0 {vdd/2}
ROCM vocms vocm 1k
VINP inps 0 {vdd/2 + 0.0625}
VINN inns 0 {vdd/2 - 0.0625}
RINP inps inp 50
RINN inns inn 50

* SAR AND TESTER LOADS
CLP outp 0 2p
CLN outn 0 2p
RATB0 atb0 0 10meg
CATB0 atb0 0 50p
RATB1 atb1 0 10meg
CATB1 atb1 0 50p

VHOLD hold 0 0
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

* the ramp time, readable from the control block
VRAMPUS rampus 0 {ramp_us}

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.control
op
let tread = 200n*ceil((3u + v(rampus)*1u + 5u)/200n) + 197.4n
set tread = "$&tread"
let tstop = tread + 20n
set tstop = "$&tstop"
tran 2n $tstop
write ramp_vddl.raw
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm = (v(outp) + v(outn))/2
meas tran vod_read find vod at=$tread
meas tran vid_read find vid at=$tread
meas tran vcm_read find vcm at=$tread
meas tran vocm_read find v(vocm) at=$tread
let cm_err_mv = 1000*abs(vcm_read - vocm_read)
let vod_err_mv = 1000*abs(vod_read - 4*vid_read)
echo "cm_err_mv = $&cm_err_mv"
echo "vod_err_mv = $&vod_err_mv"
.endc
.end
