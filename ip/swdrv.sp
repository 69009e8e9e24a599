.subckt swdrv VDDA VSSA VDDL VMID IBSN IBSP PH1 PH1E PH2 HOLD TM0 TM1 PRE
+ P1N P1P P1EN P1EP P2N P2P S3N S3P P1HN P1HP P2HN P2HP
+ TON TOP TCN TCP TPN TPP TRN TRP TBP TBN TBW RDEN
+ VMNH VMNL VMPH VMPL VHIL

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

* REFERENCE, PMOS SIDE
* mid_p copies VMID because M1 and DP carry the same current density.
XREF_SP1 src_p IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 uA
XREF_SP2 src_p IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_SP3 src_p IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_M1 VMNL VMID src_p src_p sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit, 2 uA
XREF_DP1 mid_p mid_p src_p src_p sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_DP2 mid_p mid_p src_p src_p sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_RNL mid_p ref_nl VSSA sky130_fd_pr__res_high_po_0p35 l=263.5 ; 0.55 V at 2 uA
XREF_DNL gp_nl gp_nl ref_nl ref_nl sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_KNL gp_nl IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA
XREF_DW gp_ref gp_ref mid_p mid_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_ST gp_nh IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA
XREF_RNH gp_nh gp_ref VSSA sky130_fd_pr__res_high_po_0p35 l=585.5 ; 1.15 V
XREF_KW1 gp_ref IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 uA, 2 uA of it through DW
XREF_KW2 gp_ref IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE, NMOS SIDE
XREF_KS1 src_n IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 6 uA
XREF_KS2 src_n IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_KS3 src_n IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_M2 VMPH VMID src_n src_n sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit, 2 uA
XREF_DN1 mid_n mid_n src_n src_n sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_DN2 mid_n mid_n src_n src_n sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_SPH gn_ph IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA
XREF_DPH gn_ph gn_ph ref_ph ref_ph sky130_fd_pr__nfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_RPHN ref_ph mid_n VSSA sky130_fd_pr__res_high_po_0p35 l=270.5 ; 0.55 V
XREF_SW1 gn_ref IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 uA, 2 uA of it through DWN
XREF_SW2 gn_ref IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_DWN gn_ref gn_ref mid_n mid_n sky130_fd_pr__nfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_RNLN gn_ref gn_nl VSSA sky130_fd_pr__res_high_po_0p35 l=279 ; 0.55 V
XREF_RPLN gn_nl gn_pl VSSA sky130_fd_pr__res_high_po_0p35 l=309.5 ; 0.6 V
XREF_KPL kpl_d IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA
XREF_CPL gn_pl vcas kpl_d VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias
* The two sinks whose drains move with VDDA are cascoded, so that their current and
* the 1.7 V of VHIL do not follow VDDA through channel-length modulation.
XREF_SCB vcas IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA
XREF_DCB vcas vcas VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.95 V, 0.3 V across the sinks

* REFERENCE, HI DOMAIN
XREF_RHI VDDA ref_hi VSSA sky130_fd_pr__res_high_po_0p35 l=875 ; 1.7 V
XREF_DHI gp_hi gp_hi ref_hi ref_hi sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREF_KHI khi_d IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA
XREF_CHI gp_hi vcas khi_d VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tap filters
XCT_NH gp_nh VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT_NL gp_nl VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT_PHN gn_ph VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT_NLN gn_nl VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT_PLN gn_pl VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT_HI gp_hi VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RAIL BUFFERS
* Each follower runs at the current density of its replica, so its Vgs cancels.
* Follower drains go to the next rail down or up to keep VDS under 1.7 V.
XRAIL_SNH VMNH IBSN VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=3 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 20 uA pull-up
XRAIL_PNH VHIL gp_nh VMNH VMNH sky130_fd_pr__pfet_01v8_lvt w=56 l=1.2 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; 7 units
XRAIL_NPH VDDA gn_ph VMPH VMPH sky130_fd_pr__nfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 6 units
XRAIL_NNL VMPH gn_nl VMNL VMNL sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 3 units
XRAIL_PNL VSSA gp_nl VMNL VMNL sky130_fd_pr__pfet_01v8_lvt w=56 l=1.2 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; 7 units
XRAIL_NPL VMNL gn_pl VMPL VMPL sky130_fd_pr__nfet_01v8 w=48 l=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 6 units
XRAIL_KPL VMPL IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 16 uA pull-down
XRAIL_PHI VMNL gp_hi VHIL VHIL sky130_fd_pr__pfet_01v8_lvt w=56 l=1.2 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; 7 units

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

* LO LOGIC, CLOCKS
XLC_HBP hold_b HOLD VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_HBN hold_b HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_T0P tm0_b TM0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T0N tm0_b TM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_T2PA tm2_b TM1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T2PB tm2_b tm0_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T2NA tm2_b TM1 tm2_n VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_T2NB tm2_n tm0_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p1 = PH1 and not HOLD
XLC_P1PA p1_b PH1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1PB p1_b hold_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1NA p1_b PH1 p1_n VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1NB p1_n hold_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1IP p1 p1_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P1IN p1 p1_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* p1e = PH1E and not HOLD, rising only after ph1e_d so that S2 does not close
* ahead of the shifted PH1 nets
XLC_ED1P ph1e_1 PH1E VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_ED1N ph1e_1 PH1E VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_ED2P ph1e_d ph1e_1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_ED2N ph1e_d ph1e_1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC_EPA p1e_b PH1E VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_EPB p1e_b ph1e_d VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_EPC p1e_b hold_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_ENA p1e_b PH1E p1e_n1 VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_ENB p1e_n1 ph1e_d p1e_n2 VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_ENC p1e_n2 hold_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* p2 = PH2 or HOLD
XLC_P2PA p2_p PH2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLC_P2PB p2_b HOLD p2_p VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLC_P2NA p2_b PH2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_P2NB p2_b HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLC_P2IP p2 p2_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_P2IN p2 p2_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* s3 = p2 and not (TM = 2)
XLC_S3PA s3_b p2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3PB s3_b tm2_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3NA s3_b p2 s3_n VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3NB s3_n tm2_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3IP s3 s3_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLC_S3IN s3 s3_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LO OUTPUTS
XLE_ENP P1EN p1e_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.06 pF
XLE_ENN P1EN p1e_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLE_EPP P1EP P1EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.15 pF
XLE_EPN P1EP P1EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIDP SHIFTERS
* Inputs sit on VMPL and swing to VDDL, so only the cascode at VDDL guards them.
* The low-Vt inputs keep 0.5 V of overdrive at VDDL = 1.62 V and VDDA = 3.6 V.
* Side a turns the net on and side b turns it off. Each later stage is driven from
* the node that falls first, buffered by a small inverter.
XSP_P1IA p1p_ea p1 VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P1CA p1p_a VDDL p1p_ea VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P1LA p1p_a p1p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P1IB p1p_eb p1_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P1CB p1p_b VDDL p1p_eb VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P1LB p1p_b p1p_a VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P1QP p1p_q p1p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P1QN p1p_q p1p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP_P1P P1P p1p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.35 pF
XDP_P1N P1P p1p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

XSP_P2IA p2p_ea p2 VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P2CA p2p_a VDDL p2p_ea VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P2LA p2p_a p2p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P2IB p2p_eb p2_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P2CB p2p_b VDDL p2p_eb VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_P2LB p2p_b p2p_a VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P2QP p2p_q p2p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_P2QN p2p_q p2p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP_P2P P2P p2p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.25 pF
XDP_P2N P2P p2p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XSP_S3IA s3p_ea s3 VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_S3CA s3p_a VDDL s3p_ea VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_S3LA s3p_a s3p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_S3IB s3p_eb s3_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_S3CB s3p_b VDDL s3p_eb VMPL sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSP_S3LB s3p_b s3p_a VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_S3QP s3p_q s3p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP_S3QN s3p_q s3p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP_S3P S3P s3p_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.08 pF
XDP_S3N S3P s3p_b VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MIDN SHIFTERS
XSN_P1IA p1n_ea p1p_b VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1CA p1n_a VMPH p1n_ea VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1LA p1n_a p1n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1IB p1n_eb p1p_q VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1CB p1n_b VMPH p1n_eb VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P1LB p1n_b p1n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1QP p1n_q p1n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN_P1QN p1n_q p1n_b VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1RP p1n_r p1n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P1RN p1n_r p1n_a VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN_P1P P1N p1n_q VMNH VMNH sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 pF
XDN_P1N P1N p1n_q VMNL VMNL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XSN_P2IA p2n_ea p2p_b VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2CA p2n_a VMPH p2n_ea VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2LA p2n_a p2n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2IB p2n_eb p2p_q VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2CB p2n_b VMPH p2n_eb VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_P2LB p2n_b p2n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2QP p2n_q p2n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN_P2QN p2n_q p2n_b VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2RP p2n_r p2n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_P2RN p2n_r p2n_a VMNL VMNL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN_P2P P2N p2n_q VMNH VMNH sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.15 pF
XDN_P2N P2N p2n_q VMNL VMNL sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

XSN_S3IA s3n_ea s3p_b VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3CA s3n_a VMPH s3n_ea VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3LA s3n_a s3n_b VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN_S3IB s3n_eb s3p_q VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3CB s3n_b VMPH s3n_eb VMNL sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN_S3LB s3n_b s3n_a VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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

* LO LOGIC, TEST MODE
* x = TM != 0 and (HOLD or PRE), the only state in which the clamps open
XLT_ZPA z_p TM0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_ZPB z_b TM1 z_p VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_ZNA z_b TM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_ZNB z_b TM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_ZIP z z_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_ZIN z z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_T3PA tm3_b TM0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_T3PB tm3_b TM1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_T3NA tm3_b TM0 tm3_n VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_T3NB tm3_n TM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_RDP RDEN tm3_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_RDN RDEN tm3_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_HPA hp_p HOLD VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_HPB hp_b PRE hp_p VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_HNA hp_b HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_HNB hp_b PRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_XPA x_p z_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_XPB x hp_b x_p VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_XNA x z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_XNB x hp_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLT_PRP pre_b PRE VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT_PRN pre_b PRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TEST MUX GATES, MIDP
* Ratioed: the low-Vt NMOS networks on VMPL pull down against a 0.7 uA load, so the
* static nets need no latch and come up right without any edge.
XTP_DX read_1 x VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; read = x and not PRE, shared
XTP_DP read_2 pre_b read_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_OA top_1 tm3_b read_2 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_OK TOP VDDL top_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_OL TOP VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP_RA trp_1 RDEN read_2 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_RK TRP VDDL trp_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_RL TRP VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP_PA tpp_1 PRE VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_PB tpp_2 z tpp_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_PK TPP VDDL tpp_2 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_PL TPP VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP_CA tcp_1 z_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_CB tcp_1 hp_b VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_CK TCP VDDL tcp_1 VMPL sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP_CL TCP VMPL VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TEST MUX GATES, MIDN
XTN_OI ton_1 TOP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_OK TON VMPH ton_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_OL TON VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_RI trn_1 TRP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_RK TRN VMPH trn_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_RL TRN VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_PI tpn_1 TPP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_PK TPN VMPH tpn_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_PL TPN VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_CI tcn_1 TCP VMNL VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_CK TCN VMPH tcn_1 VMNL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN_CL TCN VMNL VMNH VMNH sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BUS GATES
XTB_PD TBP z VMPL VMPL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_PL TBP VSSA VMNL VMNL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.05 to 0.5 uA
XTB_WU VMPL x TBW VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_WD TBW IBSP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA, slow fall
* TBN swings 0 V, VDDL or VMPH. Its supply tbn_supply moves to VMPH only after TCP has
* risen through its weak load, which is long after TBW has reached VMPL, and it drops
* as soon as TCP falls, well before the 0.5 uA sink lets TBW follow.
XTB_SL tbn_supply TCP VDDL VMPH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_SH tbn_supply tbn_high_b VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTB_HIP tbn_high_b TCP VMPH VMPH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_HIN tbn_high_b TCP VMPL VMPL sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_NP TBN VMPL tbn_supply VMPH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses to the pull-down
XTB_NK TBN VDDL tbn_e VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_ND tbn_e z_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow, tbn_supply drops first

* WELLS
* Isolated p-wells in one deep n-well on VDDA, with estimated sizes. Areas are in m2
* and perimeters in m, because with um units the kit's 0.9 nohm series resistance
* stalls the ngspice operating point. The junction capacitance is then negligible,
* as it is against the decoupling, and the diodes serve the forward-bias check.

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

.ends swdrv
