.subckt swdrv VDDA VSSA VDDL IBSN IBSP PH1 PH1E PH2 HOLD TM0 TM1 PRE
+ P1N P1P P1EN P1EP P2N P2P S3N S3P P1HN P1HP P2HN P2HP
+ TON TOP TCN TCP TPN TPP TRN TRP TBP TBN TBW TBC RDEN
+ VMNH VMNL VMPH VMPL VHIL VCL VPB

* BIAS INPUTS
XBIAS_N1 IBSN IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; five units of the 2 uA mirrors
XBIAS_N2 IBSN IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS_N3 IBSN IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS_N4 IBSN IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS_N5 IBSN IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS_P1 IBSP IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; five units of the 2 uA mirrors
XBIAS_P2 IBSP IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS_P3 IBSP IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS_P4 IBSP IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBIAS_P5 IBSP IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RAIL DIVIDER
* Every rail is a tap of one res_high_po string across VDDA, 72 units of 1.25 kohm, so each
* span is a fixed fraction of VDDA at any resistor corner and temperature: 34/72 (1.70 V at
* 3.6 V) for MIDN and HI, 33/72 (1.65 V) for MIDP. MIDN keeps the full 1.70 V because S1 at
* ss -40 C and 3.0 V needs every millivolt of its 0.96 V of gate drive. Lengths
* include the 0.97 um that the head resistance adds. 40 uA keeps the replica currents
* from moving a tap by more than a few millivolts.
XDIV_NH VDDA t_nh VSSA sky130_fd_pr__res_high_po_0p35 l=15.36 ; 13 units, VMNH at 59/72
XDIV_PH t_nh t_ph VSSA sky130_fd_pr__res_high_po_0p35 l=14.11 ; 12 units, VMPH at 47/72
XDIV_HI t_ph t_hi VSSA sky130_fd_pr__res_high_po_0p35 l=10.34 ; 9 units, VHIL at 38/72
XDIV_MD t_hi t_mid VSSA sky130_fd_pr__res_high_po_0p35 l=1.54 ; 2 units, VPB at 36/72
XDIV_CL t_mid t_cl VSSA sky130_fd_pr__res_high_po_0p35 l=9.08 ; 8 units, VCL at 28/72
XDIV_NL t_cl t_nl VSSA sky130_fd_pr__res_high_po_0p35 l=2.80 ; 3 units, VMNL at 25/72
XDIV_PL t_nl t_pl VSSA sky130_fd_pr__res_high_po_0p35 l=12.85 ; 11 units, VMPL at 14/72
XDIV_GN t_pl VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=16.62 ; 14 units

* REPLICAS
* Both directions of every replica current come from IBSP, through a local PMOS mirror, so
* that a mismatch between IBSN and IBSP does not load the divider.
XLOC_K d_loc IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLOC_C gpm t_hi d_loc d_loc sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; keeps the sink under 1.5 V
XLOC_D gpm gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Each follower runs at the current density of the replica diode on its tap, so its VGS
* cancels. A tap with one replica gets an equal current the other way, which leaves the
* divider unloaded. Poly resistors in series take up the voltage that a mirror device
* would otherwise see beyond 1.7 V.
XREP_NH g_nh g_nh t_nh t_nh sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNK_NH d_nh IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XABS_NH g_nh d_nh VSSA sky130_fd_pr__res_high_po_0p35 l=602.05 ; 600 kohm
XBAL_NH t_nh gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

XREP_HI g_hi g_hi t_hi t_hi sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNK_HI g_hi IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBAL_HI b_hi gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XABS_HI b_hi t_hi VSSA sky130_fd_pr__res_high_po_0p35 l=149.78 ; 150 kohm

XREP_PH g_ph g_ph t_ph t_ph sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRC_PH g_ph gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBAL_PH b_ph IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XABS_PH t_ph b_ph VSSA sky130_fd_pr__res_high_po_0p35 l=602.05 ; 600 kohm

XREP_MD g_pb g_pb t_mid t_mid sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRC_MD g_pb gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBAL_MD b_md IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XABS_MD t_mid b_md VSSA sky130_fd_pr__res_high_po_0p35 l=401.04 ; 400 kohm

XREP_CLN g_cln g_cln t_cl t_cl sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRC_CL a_cl gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XABS_CL a_cl g_cln VSSA sky130_fd_pr__res_high_po_0p35 l=300.54 ; 300 kohm
XREP_CLP g_clp g_clp t_cl t_cl sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNK_CL g_clp IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

XREP_NLN g_nln g_nln t_nl t_nl sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRC_NL a_nl gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XABS_NL a_nl g_nln VSSA sky130_fd_pr__res_high_po_0p35 l=300.54 ; 300 kohm
XREP_NLP g_nlp g_nlp t_nl t_nl sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNK_NL g_nlp IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

XREP_PL g_pl g_pl t_pl t_pl sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSRC_PL a_pl gpm VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XABS_PL a_pl g_pl VSSA sky130_fd_pr__res_high_po_0p35 l=602.05 ; 600 kohm
XBAL_PL t_pl IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate filters
XCG_NH g_nh VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_HI g_hi VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_PH g_ph VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_MD g_pb VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_CLN g_cln VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_CLP g_clp VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_NLN g_nln VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_NLP g_nlp VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCG_PL g_pl VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAIL BUFFERS
* VMNH, VMPH, VMPL and VPB are class A, a follower against a fixed current. VHIL takes the
* current of the VMNH follower, and VMNL and VCL have a follower each way.
* VMPL is held by a 128 uA pull-down, twice what the MIDP latches draw while they fight their
* inputs. With less, an operating point at ss -40 C and 3.6 V found every MIDP latch
* half-switched, VMPL pushed up by their current and the inputs too weak to flip them.
XRAIL_SNH VMNH IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=3 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 20 uA pull-up
XRAIL_PNH VHIL g_nh VMNH VMNH sky130_fd_pr__pfet_01v8_lvt w=56 l=1.2 ad=16.24 as=16.24 pd=112.58 ps=112.58
XRAIL_PHI VMNL g_hi VHIL VHIL sky130_fd_pr__pfet_01v8_lvt w=56 l=1.2 ad=16.24 as=16.24 pd=112.58 ps=112.58
XRAIL_NPH VDDA g_ph VMPH VMPH sky130_fd_pr__nfet_01v8_lvt w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XRAIL_KPH d_kph IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 16 uA pull-down
XRAIL_RPH VMPH d_kph VSSA sky130_fd_pr__res_high_po_0p35 l=79.43 ; 80 kohm
XRAIL_NNL VDDL g_nln VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=32 l=1.2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRAIL_PNL VSSA g_nlp VMNL VMNL sky130_fd_pr__pfet_01v8_lvt w=112 l=1.2 ad=32.48 as=32.48 pd=224.58 ps=224.58
XRAIL_NPL VDDL g_pl VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=320 l=1.2 ad=92.8 as=92.8 pd=640.58 ps=640.58
XRAIL_KPL VMPL IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=512 l=3 ad=148.48 as=148.48 pd=1024.58 ps=1024.58 ; 128 uA pull-down

* BUS BUFFERS
* VCL charges and discharges the test bus in the clamp-level steps, VPB precharges it to
* VDDA/2, so that no domain rail and not the VOCM pin carries bus charge.
XBUF_NCL VDDL g_cln VCL VCL sky130_fd_pr__nfet_01v8_lvt w=160 l=1.2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XBUF_PCL VSSA g_clp VCL VCL sky130_fd_pr__pfet_01v8_lvt w=160 l=1.2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XBUF_CPB VDDA VMNH d_pb d_pb sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; keeps the follower under 1 V
XBUF_NPB d_pb g_pb VPB VPB sky130_fd_pr__nfet_01v8_lvt w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XBUF_KPB d_kpb IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 8 uA
XBUF_RPB VPB d_kpb VSSA sky130_fd_pr__res_high_po_0p35 l=99.53 ; 100 kohm

* decoupling, bottom plates on a supply
XCD_NH1 VMNH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_NH2 VMNH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_NH3 VMNH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_NH4 VMNH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_NL1 VMNL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_NL2 VMNL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_NL3 VMNL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_NL4 VMNL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PH1 VMPH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PH2 VMPH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PH3 VMPH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PH4 VMPH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PH5 VMPH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PH6 VMPH VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PL1 VMPL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PL2 VMPL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PL3 VMPL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PL4 VMPL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PL5 VMPL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PL6 VMPL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_HI1 VHIL VDDA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_HI2 VHIL VDDA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_HI3 VHIL VDDA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_CL1 VCL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_CL2 VCL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_CL3 VCL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_CL4 VCL VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PB1 VPB VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_PB2 VPB VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LO SUPPLY AND INPUTS
* The LO gates run from VLO, 0.9 VDDL, and every pin reaches them through the same 0.9
* divider. At VDDL = 1.8 V a gate on the pin itself would hold exactly 1.8 V, and an edge
* that rang past the rail would exceed it.
XLO_RT VDDL VLO VSSA sky130_fd_pr__res_high_po_0p35 l=9.08 ; 10 kohm
XLO_RB VLO VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48 ; 90 kohm
XCD_LO1 VLO VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_LO2 VLO VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_LO3 VLO VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD_LO4 VLO VSSA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XIN_PH1T PH1 ph1_i VSSA sky130_fd_pr__res_high_po_0p35 l=9.08
XIN_PH1B ph1_i VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48
XIN_PH1ET PH1E ph1e_i VSSA sky130_fd_pr__res_high_po_0p35 l=9.08
XIN_PH1EB ph1e_i VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48
XIN_PH2T PH2 ph2_i VSSA sky130_fd_pr__res_high_po_0p35 l=9.08
XIN_PH2B ph2_i VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48
XIN_HOLDT HOLD hold_i VSSA sky130_fd_pr__res_high_po_0p35 l=9.08
XIN_HOLDB hold_i VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48
XIN_TM0T TM0 tm0_i VSSA sky130_fd_pr__res_high_po_0p35 l=9.08
XIN_TM0B tm0_i VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48
XIN_TM1T TM1 tm1_i VSSA sky130_fd_pr__res_high_po_0p35 l=9.08
XIN_TM1B tm1_i VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48
XIN_PRET PRE pre_i VSSA sky130_fd_pr__res_high_po_0p35 l=9.08
XIN_PREB pre_i VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=89.48

* LO LOGIC, CLOCKS
XLC_HBP hold_b hold_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_HBN hold_b hold_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_T0P tm0_b tm0_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T0N tm0_b tm0_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_T2PA tm2_b tm1_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T2PB tm2_b tm0_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T2NA tm2_b tm1_i tm2_n VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T2NB tm2_n tm0_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p1 = PH1 and not HOLD
XLC_P1PA p1_b ph1_i VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1PB p1_b hold_b VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1NA p1_b ph1_i p1_n VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1NB p1_n hold_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1IP p1 p1_b VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1IN p1 p1_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* p1e = PH1E and not HOLD, rising only after ph1e_d so that S2 does not close
* ahead of the shifted PH1 nets. The delay is an RC ahead of minimum inverters, because a
* long-channel inverter let its output ring past the rail at the clock edges.
XLC_EDR ph1e_i ph1e_rc VSSA sky130_fd_pr__res_high_po_0p35 l=39.23 ; 40 kohm
XLC_EDC ph1e_rc VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XLC_ED1P ph1e_1 ph1e_rc VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_ED1N ph1e_1 ph1e_rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_ED2P ph1e_d ph1e_1 VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_ED2N ph1e_d ph1e_1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_EPA p1e_b ph1e_i VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_EPB p1e_b ph1e_d VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_EPC p1e_b hold_b VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_ENA p1e_b ph1e_i p1e_n1 VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_ENB p1e_n1 ph1e_d p1e_n2 VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_ENC p1e_n2 hold_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* p2 = PH2 or HOLD
XLC_P2PA p2_p ph2_i VLO VLO sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLC_P2PB p2_b hold_i p2_p VLO sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLC_P2NA p2_b ph2_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P2NB p2_b hold_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P2IP p2 p2_b VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P2IN p2 p2_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* s3 = p2 and not (TM = 2)
XLC_S3PA s3_b p2 VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3PB s3_b tm2_b VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3NA s3_b p2 s3_n VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3NB s3_n tm2_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3IP s3 s3_b VLO VLO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3IN s3 s3_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* stack nodes
* Each node between two series devices, and each small output that a later gate kicks, gets
* 20 fF, so that an edge on a gate that turns a device off cannot push a floating node past a rail.
XCK_TM2_N tm2_n VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1_N p1_n VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1E_N1 p1e_n1 VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1E_N2 p1e_n2 VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P2_P p2_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_S3_N s3_n VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_PH1E_1 ph1e_1 VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_PH1E_D ph1e_d VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1 p1 VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P2 p2 VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_S3 s3 VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* LO OUTPUTS
XLE_ENP P1EN p1e_b VLO VLO sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.06 pF
XLE_ENN P1EN p1e_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLE_EPP P1EP P1EN VLO VLO sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.15 pF
XLE_EPN P1EP P1EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIDP SHIFTERS
* Inputs sit on VMPL and swing to VLO, so only the cascode at VDDL guards them.
* Side a turns the net on and side b turns it off. Each later stage is driven from
* the node that falls first, buffered by a small inverter.
XSP_P1IA p1p_ea p1 VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P1CA p1p_a VDDL p1p_ea VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P1LA p1p_a p1p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP_P1IB p1p_eb p1_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P1CB p1p_b VDDL p1p_eb VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P1LB p1p_b p1p_a VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP_P1QP p1p_q p1p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P1QN p1p_q p1p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP_P1P P1P p1p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.35 pF
XDP_P1N P1P p1p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

XSP_P2IA p2p_ea p2 VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P2CA p2p_a VDDL p2p_ea VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P2LA p2p_a p2p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP_P2IB p2p_eb p2_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P2CB p2p_b VDDL p2p_eb VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_P2LB p2p_b p2p_a VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP_P2QP p2p_q p2p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P2QN p2p_q p2p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP_P2P P2P p2p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.25 pF
XDP_P2N P2P p2p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XSP_S3IA s3p_ea s3 VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_S3CA s3p_a VDDL s3p_ea VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_S3LA s3p_a s3p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP_S3IB s3p_eb s3_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_S3CB s3p_b VDDL s3p_eb VMPL sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP_S3LB s3p_b s3p_a VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP_S3QP s3p_q s3p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_S3QN s3p_q s3p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP_S3P S3P s3p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.08 pF
XDP_S3N S3P s3p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MIDN SHIFTERS
* The latch PMOS are 0.3 um long. At 0.15 um a mismatch sample at ss, -40 C and 3.0 V held a
* latch half-flipped for 80 ns, with P2N still high into the sampling phase.
XSN_P1IA p1n_ea p1p_b VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1CA p1n_a VMPH p1n_ea VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1LA p1n_a p1n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1IB p1n_eb p1p_q VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1CB p1n_b VMPH p1n_eb VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1LB p1n_b p1n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1QP p1n_q p1n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN_P1QN p1n_q p1n_b VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1RP p1n_r p1n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1RN p1n_r p1n_a VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN_P1P P1N p1n_q VMNH VMNH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 pF
XDN_P1N P1N p1n_q VMNL VMNL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XSN_P2IA p2n_ea p2p_b VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2CA p2n_a VMPH p2n_ea VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2LA p2n_a p2n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2IB p2n_eb p2p_q VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2CB p2n_b VMPH p2n_eb VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2LB p2n_b p2n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2QP p2n_q p2n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN_P2QN p2n_q p2n_b VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2RP p2n_r p2n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2RN p2n_r p2n_a VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN_P2P P2N p2n_q VMNH VMNH sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.15 pF
XDN_P2N P2N p2n_q VMNL VMNL sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

XSN_S3IA s3n_ea s3p_b VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3CA s3n_a VMPH s3n_ea VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3LA s3n_a s3n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_S3IB s3n_eb s3p_q VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3CB s3n_b VMPH s3n_eb VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3LB s3n_b s3n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_S3QP s3n_q s3n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN_S3QN s3n_q s3n_b VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN_S3P S3N s3n_q VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 0.05 pF
XDN_S3N S3N s3n_q VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* HI SHIFTERS
XSH_P1IA p1h_ea p1n_r VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P1CA p1h_a VMNH p1h_ea VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P1LA p1h_a p1h_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSH_P1IB p1h_eb p1n_q VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P1CB p1h_b VMNH p1h_eb VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P1LB p1h_b p1h_a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSH_P1QP P1HP p1h_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSH_P1QN P1HP p1h_b VHIL VHIL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSH_P1OP P1HN P1HP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSH_P1ON P1HN P1HP VHIL VHIL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XSH_P2IA p2h_ea p2n_r VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P2CA p2h_a VMNH p2h_ea VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P2LA p2h_a p2h_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSH_P2IB p2h_eb p2n_q VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P2CB p2h_b VMNH p2h_eb VHIL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSH_P2LB p2h_b p2h_a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSH_P2QP P2HP p2h_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSH_P2QN P2HP p2h_b VHIL VHIL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSH_P2OP P2HN P2HP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSH_P2ON P2HN P2HP VHIL VHIL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shifter stack nodes, 20 to 40 fF each against kicks from the input gates
XCK_P1P_Q p1p_q VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P2P_Q p2p_q VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_S3P_Q s3p_q VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1N_Q p1n_q VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P2N_Q p2n_q VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_S3N_Q s3n_q VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1N_R p1n_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P2N_R p2n_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1P_EA p1p_ea VMPL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P1P_EB p1p_eb VMPL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P2P_EA p2p_ea VMPL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P2P_EB p2p_eb VMPL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_S3P_EA s3p_ea VMPL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_S3P_EB s3p_eb VMPL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P1N_EA p1n_ea VMNL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P1N_EB p1n_eb VMNL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P2N_EA p2n_ea VMNL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P2N_EB p2n_eb VMNL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_S3N_EA s3n_ea VMNL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_S3N_EB s3n_eb VMNL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P1H_EA p1h_ea VHIL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P1H_EB p1h_eb VHIL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P2H_EA p2h_ea VHIL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P2H_EB p2h_eb VHIL sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCK_P1HN P1HN VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P1HP P1HP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P2HN P2HN VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_P2HP P2HP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* stack node clamps
* A long diode-connected NMOS from each shifter node under a cascode to its rail. With the
* input held far below its source, the cascode alone lets the node leak up past its own gate at
* 105 C and puts more than 1.7 V between the node and the input gate. The diodes carry well
* under 1 uA.
XLK_P1P_EA p1p_ea p1p_ea VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P1P_EB p1p_eb p1p_eb VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P2P_EA p2p_ea p2p_ea VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P2P_EB p2p_eb p2p_eb VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_S3P_EA s3p_ea s3p_ea VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_S3P_EB s3p_eb s3p_eb VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P1N_EA p1n_ea p1n_ea VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P1N_EB p1n_eb p1n_eb VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P2N_EA p2n_ea p2n_ea VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P2N_EB p2n_eb p2n_eb VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_S3N_EA s3n_ea s3n_ea VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_S3N_EB s3n_eb s3n_eb VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P1H_EA p1h_ea p1h_ea VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P1H_EB p1h_eb p1h_eb VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P2H_EA p2h_ea p2h_ea VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK_P2H_EB p2h_eb p2h_eb VHIL VHIL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LO LOGIC, TEST MODE
* x = TM != 0 and (HOLD or PRE), the only state in which the clamps open
XLT_ZPA z_p tm0_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_ZPB z_b tm1_i z_p VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_ZNA z_b tm0_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_ZNB z_b tm1_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_ZIP z z_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_ZIN z z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_BCP TBC z_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_BCN TBC z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_T3PA tm3_b tm0_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_T3PB tm3_b tm1_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_T3NA tm3_b tm0_i tm3_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_T3NB tm3_n tm1_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_RDP RDEN tm3_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_RDN RDEN tm3_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_HPPA hp_p hold_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_HPPB hp_b pre_i hp_p VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_HPNA hp_b hold_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_HPNB hp_b pre_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_XPA x_p z_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_XPB x hp_b x_p VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_XNA x z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_XNB x hp_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_PRP pre_b pre_i VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_PRN pre_b pre_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_XIP x_b x VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_XIN x_b x VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read = x and not PRE
XLT_RRPA rr_p x_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_RRPB read pre_i rr_p VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_RRNA read x_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_RRNB read pre_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_RBP read_b read VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_RBN read_b read VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_OPPA op_p read_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_OPPB top_in RDEN op_p VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_OPNA top_in read_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_OPNB top_in RDEN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_TRPA tr_p read_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_TRPB trp_in tm3_b tr_p VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_TRNA trp_in read_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_TRNB trp_in tm3_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_PPPA pp_p pre_b VLO VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_PPPB tpp_in z_b pp_p VLO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_PPNA tpp_in pre_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_PPNB tpp_in z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stack nodes
XCK_Z_P z_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TM3_N tm3_n VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_HP_P hp_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_X_P x_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_RR_P rr_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_OP_P op_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TR_P tr_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_PP_P pp_p VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_READ read VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_Z z VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_Z_B z_b VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_X x VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_X_B x_b VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TM3_B tm3_b VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_HP_B hp_b VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_PRE_B pre_b VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_READ_B read_b VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TOP_IN top_in VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TRP_IN trp_in VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TPP_IN tpp_in VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* TEST MUX GATES, MIDP
* Ratioed: one low-Vt NMOS on VMPL, fed from the LO decode, pulls each node down against a
* 0.7 uA load, so the static nets need no latch and come up right without any edge. Two
* inverters then drive the switch gates, because the weak load alone took 0.2 to 0.7 us.
* The cascodes sit on VLO, with no clamp under them. From VDDL a node such as top_1 leaked up
* past the cascode gate at 105 C, and the low-Vt diode that held it drew more than the load at
* ff, 105 C and 3.0 V, which turned the T-switches on in normal mode. From VLO the node stays
* at most about 1.65 V above the input gate.
XTP_OI top_1 top_in VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_OK top_r VLO top_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_OL top_r VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP_RI trp_1 trp_in VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_RK trp_r VLO trp_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_RL trp_r VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP_PI tpp_1 tpp_in VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_PK tpp_r VLO tpp_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_PL tpp_r VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP_CI tcp_1 x_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_CK tcp_r VLO tcp_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP_CL tcp_r VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIDP output buffers
XTQ_OAP top_rb top_r VMPH VMPH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTQ_OAN top_rb top_r VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_OBP TOP top_rb VMPH VMPH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTQ_OBN TOP top_rb VMPL VMPL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQ_RAP trp_rb trp_r VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_RAN trp_rb trp_r VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTQ_RBP TRP trp_rb VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_RBN TRP trp_rb VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTQ_PAP tpp_rb tpp_r VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_PAN tpp_rb tpp_r VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTQ_PBP TPP tpp_rb VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_PBN TPP tpp_rb VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTQ_CAP tcp_rb tcp_r VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_CAN tcp_rb tcp_r VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTQ_CBP TCP tcp_rb VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_CBN TCP tcp_rb VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ratioed and buffer nodes, 20 fF each against kicks
XCK_TOP_R top_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TRP_R trp_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TPP_R tpp_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TCP_R tcp_r VSSA sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; clamps open after the precharge and output sides close
XCK_TOP_RB top_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TRP_RB trp_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TPP_RB tpp_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TCP_RB tcp_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TOP TOP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TRP TRP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TPP TPP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TCP TCP VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* TEST MUX GATES, MIDN
XTN_OI ton_1 TOP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_OK ton_r VMPH ton_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_OL ton_r VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_RI trn_1 TRP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_RK trn_r VMPH trn_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_RL trn_r VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_PI tpn_1 TPP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_PK tpn_r VMPH tpn_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_PL tpn_r VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_CI tcn_1 TCP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_CK tcn_r VMPH tcn_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_CL tcn_r VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIDN output buffers
XTQ_ONAP ton_rb ton_r VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTQ_ONAN ton_rb ton_r VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_ONBP TON ton_rb VMNH VMNH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTQ_ONBN TON ton_rb VMNL VMNL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQ_RNAP trn_rb trn_r VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_RNAN trn_rb trn_r VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTQ_RNBP TRN trn_rb VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_RNBN TRN trn_rb VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTQ_PNAP tpn_rb tpn_r VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTQ_PNAN tpn_rb tpn_r VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_PNBP TPN tpn_rb VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTQ_PNBN TPN tpn_rb VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_CNAP tcn_rb tcn_r VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTQ_CNAN tcn_rb tcn_r VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTQ_CNBP TCN tcn_rb VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTQ_CNBN TCN tcn_rb VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ratioed and buffer nodes
XCK_TON_R ton_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TRN_R trn_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TPN_R tpn_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TCN_R tcn_r VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TON_RB ton_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TRN_RB trn_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TPN_RB tpn_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TCN_RB tcn_rb VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TON TON VSSA sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; holds TON at VMNL while OUTP moves under the T-switch gates
XCK_TRN TRN VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK_TPN TPN VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* BUS GATES
* TBP is off at VCL, the level of the clamped middle nodes, because at VMNL a low-Vt bus
* PMOS at ff 105 C leaks enough to lift an idle bus to 0.4 V.
XTB_PD TBP z VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTB_PL TBP VSSA VCL VCL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5 to 20 uA
XTB_WU VMPL x TBW VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds TBW at VMPL both ways while TBN rises
XTB_WD TBW z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TBN rests on VMPL through 400 kohm while TM != 0, is pulled to VMPH while the bus is read,
* and to 0 V for TM = 0. At VMPL it holds the bus NMOS at most 1.65 V under a bus that still
* sits at its reading, and it leaves that NMOS nearly off while the bus is charged.
XTB_RL TBN VMPL VSSA sky130_fd_pr__res_high_po_0p35 l=401.04 ; 400 kohm
XTB_UA tbn_u TOP VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTB_UB tbn_u TRP VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTB_UK TBN VMPL tbn_u VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTB_UD tbn_u tbn_u VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds tbn_u within 1.2 V of VMPH
XTB_NK TBN VLO tbn_e VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_ND tbn_e z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
* estimated routing to the switches
CW_P1N P1N VSSA 10f
CW_P1P P1P VSSA 10f
CW_P1EN P1EN VSSA 10f
CW_P1EP P1EP VSSA 10f
CW_P2N P2N VSSA 10f
CW_P2P P2P VSSA 10f
CW_S3N S3N VSSA 10f
CW_S3P S3P VSSA 10f
CW_P1HN P1HN VSSA 5f
CW_P1HP P1HP VSSA 5f
CW_P2HN P2HN VSSA 5f
CW_P2HP P2HP VSSA 5f
CW_TON TON VSSA 5f
CW_TOP TOP VSSA 5f
CW_TCN TCN VSSA 5f
CW_TCP TCP VSSA 5f
CW_TPN TPN VSSA 5f
CW_TPP TPP VSSA 5f
CW_TRN TRN VSSA 5f
CW_TRP TRP VSSA 5f
CW_TBP TBP VSSA 5f
CW_TBN TBN VSSA 5f
CW_TBW TBW VSSA 5f
CW_RDEN RDEN VSSA 5f
CW_TBC TBC VSSA 5f
CW_VCL VCL VSSA 20f
CW_VPB VPB VSSA 20f

.ends swdrv
