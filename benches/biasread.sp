* biasread: bias readout (test step 3) read on ATB0 and ATB1 through the whole stage and the test bus
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS, from step 2 RELEASE through TM = 0
.include $ROOT/benches/include/seq_bias.sp
RTM0 tm0s tm0 100
RTM1 tm1s tm1 100
RPRE pres pre 100
RHOLD holds hold 100

* INPUT AT ZERO
.param dump = 0
.csparam dump = {dump}
VINP inps 0 {vdd/2}
VINN inns 0 {vdd/2}
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

* NEWTON START (design review V7)
.include $ROOT/benches/include/start_biasread.sp

.control
alterparam start_temp = $temp
reset
* dump = 1 keeps every node for the stress checker, at the stress bench's 0.25 ns step limit
if dump < 0.5
  save v(atb0) v(atb1) v(xdut.vrd) v(xdut.vcl) v(holds) v(tm0s) v(xdut.rdp) v(xdut.vhil) v(vdda)
end
if dump > 0.5
  tran 2n 17.0u 0 0.25n
  write biasread.raw
else
  tran 2n 17.0u
end

* READING, 20 ns before HOLD falls
* ATB0 settles on VRD. The tester reads I R as ATB0 - ATB1, because the readout resistor returns
* to VCL and tmux clamps ATB1 there, and its error against VRD - VCL also carries the drop of the
* tester's own load current through both bus paths. The expected I R is 50 uA into 11 kohm.
meas tran t_release when v(holds)=0.8 fall=1
let t_read = t_release - 20n
let vbus = v(atb0) - v(atb1)
let vsource = v(xdut.vrd) - v(xdut.vcl)
meas tran bus_read find vbus at=$&t_read
meas tran source_read find vsource at=$&t_read
meas tran atb0_read find v(atb0) at=$&t_read
meas tran vrd_read find v(xdut.vrd) at=$&t_read
let rd_settle_pct = 100*abs(atb0_read - vrd_read)/vrd_read
let rd_diff_err_pct = 100*(bus_read - source_read)/source_read
let rd_read_mv = 1000*bus_read
let rd_ir_err_pct = 100*(bus_read/(50u*11k) - 1)
echo "rd_read_mv = $&rd_read_mv"
echo "rd_settle_pct = $&rd_settle_pct"
echo "rd_diff_err_pct = $&rd_diff_err_pct"
echo "rd_ir_err_pct = $&rd_ir_err_pct"

* COPY ENABLE DELAY
* from TM = 3 to RDP at half its swing, through the three ratioed stages
let rdp_mid_wave = (v(vdda) + v(xdut.vhil))/2
meas tran rdp_mid avg rdp_mid_wave from=0 to=0.3u
meas tran t_tm3 when v(tm0s)=0.8 rise=1
meas tran t_rdp when v(xdut.rdp)=$&rdp_mid fall=1
let rdp_delay_ns = 1e9*(t_rdp - t_tm3)
echo "rdp_delay_ns = $&rdp_delay_ns"
.endc
.end
