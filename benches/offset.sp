* offset: offset readout (test step 2) read on ATB0 and ATB1, from a known input held in the sampling phases
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS, from step 1 RELEASE
.include $ROOT/benches/include/seq_offset.sp
RTM0 tm0s tm0 100
RTM1 tm1s tm1 100
RPRE pres pre 100
RHOLD holds hold 100

* KNOWN INPUT
* The flip-around passes Cs/(Cs + Cf) of the input sampled in the last PH1 before HOLD, and the
* OTA's differential input over the readout's feedback factor (Cs + Cf)/(Cs + Cf + Cin), 0.885
* from the gain loop's 0.177 at tt (the model page, Figures).
.param vknown = 25m dump = 0 beta_readout = 0.885
.csparam vknown = {vknown}
.csparam dump = {dump}
.csparam beta_readout = {beta_readout}
VINP inps 0 {vdd/2 + vknown/2}
VINN inns 0 {vdd/2 - vknown/2}
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

* NEWTON START (design review V7)
.include $ROOT/benches/include/start_offset.sp

.control
alterparam start_temp = $temp
reset
* dump = 1 keeps every node for the stress checker, at the stress bench's 0.25 ns step limit
if dump < 0.5
  save v(atb0) v(atb1) v(outp) v(outn) v(holds) v(xdut.s7n) v(xdut.p1n) v(xdut.p1p)
  save v(xdut.vgp) v(xdut.vgn)
  save v(xdut.vmnl) v(xdut.vmnh) v(xdut.vmpl) v(xdut.vmph)
end
if dump > 0.5
  tran 2n 6.0u 0 0.25n
  write offset.raw
else
  tran 2n 6.0u
end

* READING, 3 us into READ
* Under mismatch the bus carries the OTA's offset, which the readout exists to show. The error
* that the readout adds is the reading against an ideal flip-around of this sample's own OTA,
* whose input the summing nodes give at the same instant.
meas tran t_hold when v(holds)=0.8 rise=1
let t_read = t_hold + 3u
let vbus = v(atb0) - v(atb1)
let vod = v(outp) - v(outn)
let vsum = v(xdut.vgp) - v(xdut.vgn)
meas tran bus_read find vbus at=$&t_read
meas tran out_read find vod at=$&t_read
meas tran sum_read find vsum at=$&t_read
let expected = 0.8*vknown + sum_read/beta_readout
let offset_read_mv = 1000*(bus_read - 0.8*vknown)
let ota_input_mv = 1000*sum_read
let offset_err_mv = 1000*(bus_read - expected)
let offset_out_err_mv = 1000*(out_read - expected)
echo "offset_read_mv = $&offset_read_mv"
echo "ota_input_mv = $&ota_input_mv"
echo "offset_err_mv = $&offset_err_mv"
echo "offset_out_err_mv = $&offset_out_err_mv"

* S1 AGAINST S7
* Half-swing crossings in one clock of CLAMP, PH1 rising at 1.2 us and falling at 1.2975 us. A
* transmission gate counts as on from its first device on to its last device off, and S7 is an
* NMOS alone.
let mid_n_wave = (v(xdut.vmnl) + v(xdut.vmnh))/2
let mid_p_wave = (v(xdut.vmpl) + v(xdut.vmph))/2
meas tran mid_n avg mid_n_wave from=1.1u to=1.4u
meas tran mid_p avg mid_p_wave from=1.1u to=1.4u
meas tran s7n_off when v(xdut.s7n)=$&mid_n fall=1 td=1.15u
meas tran s1n_on when v(xdut.p1n)=$&mid_n rise=1 td=1.15u
meas tran s1p_on when v(xdut.p1p)=$&mid_p fall=1 td=1.15u
meas tran s1n_off when v(xdut.p1n)=$&mid_n fall=1 td=1.25u
meas tran s1p_off when v(xdut.p1p)=$&mid_p rise=1 td=1.25u
meas tran s7n_on when v(xdut.s7n)=$&mid_n rise=1 td=1.25u
let s1_gap_ns = 1e9*(min(s1n_on, s1p_on) - s7n_off)
let s7_gap_ns = 1e9*(s7n_on - max(s1n_off, s1p_off))
echo "s1_after_s7_ns = $&s1_gap_ns"
echo "s7_after_s1_ns = $&s7_gap_ns"
.endc
.end
