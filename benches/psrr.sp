* psrr: 50 mV supply tones at 250 kHz and 1 MHz, then a 50 mV supply step, from sampled outputs
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp

* SUPPLY: tones over exactly one and four periods from 1.2 us, step at 5.25 us
BVDDA vdda 0 v = {vdd} + ((time > 1.2u && time < 5.2u) ? 0.05*(sin(2*pi*250k*(time - 1.2u)) + sin(2*pi*1meg*(time - 1.2u))) : 0) + (time > 5.25u ? 0.05 : 0)

VHOLD hold 0 0
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

* INPUT AT ZERO, 50 ohm
VINP inps 0 {vdd/2}
VINN inns 0 {vdd/2}
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
save v(outp) v(outn)
tran 2n 6.8u
let vod = v(outp) - v(outn)

* DFT of the 20 samples at the ends of the amplify phases under the tones
let s1 = 0
let c1 = 0
let s4 = 0
let c4 = 0
let base = 0
let k = 6
while k < 26
  let tk = 200n*k + 197.4n
  meas tran vk find vod at=$&tk
  let phase = 2*pi*250k*(tk - 1.2u)
  let s1 = s1 + vk*sin(phase)
  let c1 = c1 + vk*cos(phase)
  let s4 = s4 + vk*sin(4*phase)
  let c4 = c4 + vk*cos(4*phase)
  let base = base + vk/20
  let k = k + 1
end

* mean after the step
let after = 0
let k = 30
while k < 34
  let tk = 200n*k + 197.4n
  meas tran vk find vod at=$&tk
  let after = after + vk/4
  let k = k + 1
end

let ripple_250k = 2/20*sqrt(s1*s1 + c1*c1)
let ripple_1m = 2/20*sqrt(s4*s4 + c4*c4)
let ripple_dc = abs(after - base)
let worst = ripple_250k
if ripple_1m > worst
  let worst = ripple_1m
end
if ripple_dc > worst
  let worst = ripple_dc
end
let psrr_db = 20*log10(4*0.05/worst)
let psrr_250k_db = 20*log10(4*0.05/ripple_250k)
let psrr_1m_db = 20*log10(4*0.05/ripple_1m)
let psrr_dc_db = 20*log10(4*0.05/ripple_dc)
echo "psrr_db = $&psrr_db"
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_250k_db = $&psrr_250k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
.end
