swdrv block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/swdrv.sp
.options num_threads=1
.temp 27
.param vdd=3.3
.param vddl=1.8

* SUPPLIES AND BIAS
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
* the bias block sources IBSP from its own branch of VDDA
Vbias vbias 0 {vdd}
Ibsn ibsn 0 10u
Ibsp vbias ibsp 10u
Rmidt vdda vmid 100k
Rmidb vmid 0 100k
Cmid vmid 0 10p

* CLOCKS
* 200 ns period, 97.5 ns phases at half swing, stopped low after 3249 ns
Vph1f ph1_free 0 PULSE(0 {vddl} 50n 0.2n 0.2n 97.3n 200n)
Vph1ef ph1e_free 0 PULSE(0 {vddl} 50n 0.2n 0.2n 96.3n 200n)
Vph2f ph2_free 0 PULSE(0 {vddl} 150n 0.2n 0.2n 97.3n 200n)
Bph1 ph1_src 0 V = v(ph1_free) * u(3249n - time)
Bph1e ph1e_src 0 V = v(ph1e_free) * u(3249n - time)
Bph2 ph2_src 0 V = v(ph2_free) * u(3249n - time)
Rph1 ph1_src ph1 100
Rph1e ph1e_src ph1e 100
Rph2 ph2_src ph2 100

* SEQUENCE
* HOLD pulse, then TM = 1 with PRE, then HOLD, TM = 2, TM = 3, back to normal mode
Vhold hold_src 0 PWL(0 0 800n 0 801n {vddl} 1000n {vddl} 1001n 0 1900n 0 1901n {vddl} 3000n {vddl} 3001n 0)
Vtm0 tm0_src 0 PWL(0 0 1100n 0 1101n {vddl} 2300n {vddl} 2301n 0 2700n 0 2701n {vddl} 3000n {vddl} 3001n 0)
Vtm1 tm1_src 0 PWL(0 0 2300n 0 2301n {vddl} 3000n {vddl} 3001n 0)
Vpre pre_src 0 PWL(0 0 1500n 0 1501n {vddl} 1900n {vddl} 1901n 0)
Rhold hold_src hold 100
Rtm0 tm0_src tm0 100
Rtm1 tm1_src tm1 100
Rpre pre_src pre 100

XDUT vdda 0 vddl ibsn ibsp ph1 ph1e ph2 hold tm0 tm1 pre
+ p1n p1p p1en p1ep p2n p2p s3n s3p s7n p1hn p1hp p2hn p2hp
+ ton top tcn tcp tpn tpp trn trp tbp tbn tbw tbc rdp
+ vmnh vmnl vmph vmpl vhil vcl vpb swdrv

* SWITCH GATE LOADS
Cp1n p1n 0 0.2p
Cp1p p1p 0 0.35p
Cp2n p2n 0 0.15p
Cp2p p2p 0 0.25p
Cs3n s3n 0 0.05p
Cs3p s3p 0 0.08p
Cs7n s7n 0 0.05p
Cp1en p1en 0 0.06p
Cp1ep p1ep 0 0.15p
Cp1hn p1hn 0 0.03p
Cp1hp p1hp 0 0.03p
Cp2hn p2hn 0 0.03p
Cp2hp p2hp 0 0.03p
Cton ton 0 0.05p
Ctop top 0 0.05p
Ctcn tcn 0 0.05p
Ctcp tcp 0 0.05p
Ctpn tpn 0 0.05p
Ctpp tpp 0 0.05p
Ctrn trn 0 0.05p
Ctrp trp 0 0.05p
Ctbp tbp 0 0.05p
Ctbn tbn 0 0.05p
Ctbw tbw 0 0.05p
Ctbc tbc 0 0.02p
Cvcl vcl 0 0.04p
Cvpb vpb 0 0.04p
Crdp rdp 0 0.1p

.save v(vdda) v(vddl) v(vmid) v(vmnh) v(vmnl) v(vmph) v(vmpl) v(vhil) i(vvdda) i(vvddl)
.save v(p1n) v(p1p) v(p1en) v(p1ep) v(p2n) v(p2p) v(s3n) v(s3p) v(s7n) v(p1hn) v(p1hp) v(p2hn) v(p2hp)
.save v(ton) v(top) v(tcn) v(tcp) v(tpn) v(tpp) v(trn) v(trp) v(tbp) v(tbn) v(tbw) v(rdp)
.save v(ph1) v(ph2) v(ph1e) v(hold) v(ibsn) v(ibsp)
.save v(xdut.p1p_ea) v(xdut.p1p_a) v(xdut.p1n_ea) v(xdut.p1n_a) v(xdut.p1h_eb) v(xdut.p1h_b) v(xdut.p1n_q) v(xdut.p1n_eb) v(xdut.p1n_b)
.save v(xdut.tbn_u) v(xdut.tbn_e) v(xdut.t_nh) v(xdut.t_pl)

.tran 2n 3.6u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
write runs/swdrv/swdrv_tb.raw

* RAILS
meas tran vmid_mean avg v(vmid) from=250n to=650n
meas tran vmnh_mean avg v(vmnh) from=250n to=650n
meas tran vmnl_mean avg v(vmnl) from=250n to=650n
meas tran vmph_mean avg v(vmph) from=250n to=650n
meas tran vmpl_mean avg v(vmpl) from=250n to=650n
meas tran vhil_mean avg v(vhil) from=250n to=650n
meas tran vdda_mean avg v(vdda) from=250n to=650n
meas tran vddl_mean avg v(vddl) from=250n to=650n
let vmnh_err_mv = 1000 * (vmnh_mean - vdda_mean*59/72)
let vmnl_err_mv = 1000 * (vmnl_mean - vdda_mean*25/72)
let vmph_err_mv = 1000 * (vmph_mean - vdda_mean*47/72)
let vmpl_err_mv = 1000 * (vmpl_mean - vdda_mean*14/72)
let vhil_err_mv = 1000 * (vhil_mean - vdda_mean*38/72)

* STATIC CURRENT
meas tran idda avg i(vvdda) from=3400n to=3590n
meas tran iddl avg i(vvddl) from=3400n to=3590n
let static_ua = -1e6 * (idda + iddl)

* DROOP
* peak to peak of each rail over 60 ns after each pair of clock edges, periods 1 and 2
let droop_mv = 0
foreach rail vmnh vmnl vmph vmpl vhil
  let worst_$rail = 0
  foreach tedge 146n 246n 346n 446n 546n 646n
    let tend = $tedge + 60n
    let pp_edge = 1
    meas tran pp_edge pp v($rail) from=$tedge to=$&tend
    if pp_edge > worst_$rail
      let worst_$rail = pp_edge
    end
  end
  if worst_$rail > droop_mv
    let droop_mv = worst_$rail
  end
end
let droop_mv = 1000 * droop_mv
let droop_vmnh_mv = 1000 * worst_vmnh
let droop_vmnl_mv = 1000 * worst_vmnl
let droop_vmph_mv = 1000 * worst_vmph
let droop_vmpl_mv = 1000 * worst_vmpl
let droop_vhil_mv = 1000 * worst_vhil

* EDGES
* worst 10 to 90 % time of each domain swing at the loads, period 2
let lo_mn = vmnl_mean
let hi_mn = vmnh_mean
let lo_mp = vmpl_mean
let hi_mp = vmph_mean
let lo_hi = vhil_mean
let hi_hi = vdda_mean
let lo_lo = 0
let hi_lo = 0.9 * vddl_mean
let lo_bus = vmpl_mean
let hi_bus = vmnl_mean
let edge_ns = 0
foreach pair p1n:mn p2n:mn s3n:mn p1p:mp p2p:mp s3p:mp p1hn:hi p1hp:hi p2hn:hi p2hp:hi p1en:lo p1ep:lo
  set net = `echo $pair | cut -d: -f1`
  set dom = `echo $pair | cut -d: -f2`
  let v10 = lo_$dom + 0.1 * (hi_$dom - lo_$dom)
  let v90 = lo_$dom + 0.9 * (hi_$dom - lo_$dom)
  let t_rise = 1
  let t_fall = 1
  meas tran t_rise trig v($net) val=$&v10 rise=1 td=440n targ v($net) val=$&v90 rise=1 td=440n
  meas tran t_fall trig v($net) val=$&v90 fall=1 td=440n targ v($net) val=$&v10 fall=1 td=440n
  if t_rise > edge_ns
    let edge_ns = t_rise
  end
  if t_fall > edge_ns
    let edge_ns = t_fall
  end
end
let edge_ns = 1e9 * edge_ns

* NON-OVERLAP
* half-swing crossings, period 2: PH1 group off to PH2 group on at 547.5 ns,
* PH2 group off to PH1 group on at 647.5 ns
let mid_mn = 0.5 * (lo_mn + hi_mn)
let mid_mp = 0.5 * (lo_mp + hi_mp)
let mid_hi = 0.5 * (lo_hi + hi_hi)
let mid_lo = 0.5 * (lo_lo + hi_lo)
let off1_last = 0
let on1_first = 1
let off1_main = 1
let off1_s2 = 0
let off2_last = 0
let on2_first = 1
foreach item p1n:mn:fall:rise:1 p1p:mp:rise:fall:1 p1hn:hi:fall:rise:1 p1hp:hi:rise:fall:1 p1en:lo:fall:rise:2 p1ep:lo:rise:fall:2 p2n:mn:rise:fall:0 p2p:mp:fall:rise:0 s3n:mn:rise:fall:0 s3p:mp:fall:rise:0 p2hn:hi:rise:fall:0 p2hp:hi:fall:rise:0
  set net = `echo $item | cut -d: -f1`
  set dom = `echo $item | cut -d: -f2`
  set edge_a = `echo $item | cut -d: -f3`
  set edge_b = `echo $item | cut -d: -f4`
  set group = `echo $item | cut -d: -f5`
  let vmid_net = mid_$dom
  let t_a = 1
  let t_b = -1
  meas tran t_a when v($net)=$&vmid_net $edge_a=1 td=540n
  meas tran t_b when v($net)=$&vmid_net $edge_b=1 td=640n
  if $group = 0
    if t_a < on1_first
      let on1_first = t_a
    end
    if t_b > off2_last
      let off2_last = t_b
    end
  else
    if t_a > off1_last
      let off1_last = t_a
    end
    if t_b < on2_first
      let on2_first = t_b
    end
    if $group = 1
      if t_a < off1_main
        let off1_main = t_a
      end
    else
      if t_a > off1_s2
        let off1_s2 = t_a
      end
    end
  end
end
let nonoverlap1_ns = 1e9 * (on1_first - off1_last)
let nonoverlap2_ns = 1e9 * (on2_first - off2_last)
let nonoverlap_ns = nonoverlap1_ns
if nonoverlap2_ns < nonoverlap_ns
  let nonoverlap_ns = nonoverlap2_ns
end
let s2_lead_ns = 1e9 * (off1_main - off1_s2)

* STATES
* every output at seven instants, against its expected level (0.15 V tolerance)
compose t_state values 1090n 1490n 1890n 2290n 2690n 2990n 3590n
compose e_p1 values 1 1 1 0 0 0 0
compose e_p2 values 0 0 0 1 1 1 0
compose e_s3 values 0 0 0 1 0 1 0
compose e_s7 values 0 0 0 0 1 0 0
compose e_to values 0 0 0 1 1 0 0
compose e_tc values 1 1 0 0 0 0 1
compose e_tp values 0 0 1 0 0 0 0
compose e_tr values 0 0 0 0 0 1 0
compose e_z values 0 1 1 1 1 1 0
compose e_rd values 0 0 0 0 0 1 0
compose e_tbn values 0 1 1 2 2 2 0
compose e_tbw values 0 0 1 1 1 1 0
let state_errors = 0
foreach item p1n:mn:0:p1 p1p:mp:1:p1 p1hn:hi:0:p1 p1hp:hi:1:p1 p1en:lo:0:p1 p1ep:lo:1:p1 p2n:mn:0:p2 p2p:mp:1:p2 p2hn:hi:0:p2 p2hp:hi:1:p2 s3n:mn:0:s3 s3p:mp:1:s3 s7n:mn:0:s7 ton:mn:0:to top:mp:1:to tcn:mn:0:tc tcp:mp:1:tc tpn:mn:0:tp tpp:mp:1:tp trn:mn:0:tr trp:mp:1:tr rdp:hi:1:rd tbp:bus:1:z
  set net = `echo $item | cut -d: -f1`
  set dom = `echo $item | cut -d: -f2`
  set kind = `echo $item | cut -d: -f3`
  set sig = `echo $item | cut -d: -f4`
  let e_now = e_$sig
  let k = 0
  while k < 7
    let tk = t_state[k]
    let on = e_now[k]
    if $kind = 1
      let on = 1 - on
    end
    let expect = lo_$dom + on * (hi_$dom - lo_$dom)
    let v_state = -9
    meas tran v_state find v($net) at=$&tk
    if abs(v_state - expect) > 0.15
      let state_errors = state_errors + 1
      echo state error: $net at $&tk s, $&v_state V against $&expect V
    end
    let k = k + 1
  end
end
* TBN is 0 V, VMPL or VMPH, and TBW is 0 V or VMPL
let k = 0
while k < 7
  let tk = t_state[k]
  let level = e_tbn[k]
  let expect_tbn = (level = 1) * vmpl_mean + (level = 2) * vmph_mean
  let expect_tbw = e_tbw[k] * vmpl_mean
  let v_tbn = -9
  let v_tbw = -9
  meas tran v_tbn find v(tbn) at=$&tk
  meas tran v_tbw find v(tbw) at=$&tk
  if abs(v_tbn - expect_tbn) > 0.15
    let state_errors = state_errors + 1
    echo state error: tbn at $&tk s, $&v_tbn V against $&expect_tbn V
  end
  if abs(v_tbw - expect_tbw) > 0.15
    let state_errors = state_errors + 1
    echo state error: tbw at $&tk s, $&v_tbw V against $&expect_tbw V
  end
  let k = k + 1
end

* STRESS
* The domain spans bound VGS, VGD and VGB of every switch and driver. The stress
* checker covers the other devices from a run with every node saved.
let span_midn = vecmax(v(vmnh) - v(vmnl))
let span_midp = vecmax(v(vmph) - v(vmpl))
let span_hi = vecmax(v(vdda) - v(vhil))
let vds_cas_midp = vecmax(v(xdut.p1p_a) - v(xdut.p1p_ea))
let vds_in_midp = vecmax(v(xdut.p1p_ea) - v(vmpl))
let vds_cas_midn = vecmax(v(xdut.p1n_b) - v(xdut.p1n_eb))
let vds_cas_hi = vecmax(v(xdut.p1h_b) - v(xdut.p1h_eb))
let vgd_in_hi = vecmax(v(xdut.p1h_eb) - v(xdut.p1n_q))
let vds_tbn_cas = vecmax(v(tbn) - v(xdut.tbn_e))
let tbn_over_tbw = vecmax(v(tbn) - v(tbw))
let vds_follower_nh = vecmax(v(vmnh) - v(vhil))
let vds_follower_ph = vecmax(v(vdda) - v(vmph))

echo vmnh_mean = $&vmnh_mean
echo vmnl_mean = $&vmnl_mean
echo vmph_mean = $&vmph_mean
echo vmpl_mean = $&vmpl_mean
echo vhil_mean = $&vhil_mean
echo vmid_mean = $&vmid_mean
echo vmnh_err_mv = $&vmnh_err_mv
echo vmnl_err_mv = $&vmnl_err_mv
echo vmph_err_mv = $&vmph_err_mv
echo vmpl_err_mv = $&vmpl_err_mv
echo vhil_err_mv = $&vhil_err_mv
echo static_ua = $&static_ua
echo edge_ns = $&edge_ns
echo nonoverlap1_ns = $&nonoverlap1_ns
echo nonoverlap2_ns = $&nonoverlap2_ns
echo nonoverlap_ns = $&nonoverlap_ns
echo s2_lead_ns = $&s2_lead_ns
echo droop_vmnh_mv = $&droop_vmnh_mv
echo droop_vmnl_mv = $&droop_vmnl_mv
echo droop_vmph_mv = $&droop_vmph_mv
echo droop_vmpl_mv = $&droop_vmpl_mv
echo droop_vhil_mv = $&droop_vhil_mv
echo droop_mv = $&droop_mv
echo state_errors = $&state_errors
echo span_midn = $&span_midn
echo span_midp = $&span_midp
echo span_hi = $&span_hi
echo vds_cas_midp = $&vds_cas_midp
echo vds_in_midp = $&vds_in_midp
echo vds_cas_midn = $&vds_cas_midn
echo vds_cas_hi = $&vds_cas_hi
echo vgd_in_hi = $&vgd_in_hi
echo vds_tbn_cas = $&vds_tbn_cas
echo tbn_over_tbw = $&tbn_over_tbw
echo vds_follower_nh = $&vds_follower_nh
echo vds_follower_ph = $&vds_follower_ph
.endc
.end
