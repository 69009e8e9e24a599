.subckt bagstack VDDA VSSA VDDL INP INN OUTP OUTN VOCM IREF PH1 PH1E PH2 HOLD TM0 TM1 PRE ATB0 ATB1
xbias VDDA VSSA IREF RDP VCL VHIL VBP VCP1 VCP2 VCN1 VCN2 VICM VMID VCMREF IBSN IBSP VRD VS2NW bias
xota VDDA VSSA VGP VGN OUTP OUTN CTRL VBP VCP1 VCP2 VCN1 VCN2 ota
xcmfb VDDA VSSA OUTP OUTN VOCM VCMREF CTRL P1N P1P P2N P2P P1HN P1HP P2HN P2HP VMNL VMPH VHIL cmfb
xgain VDDA VSSA INP INN VGP VGN OUTP OUTN VOCM VICM P1N P1P P1EN P1EP P2N P2P S3N S3P S7N VMNL VMPH VS2NW gainnet
xdrv VDDA VSSA VDDL IBSN IBSP PH1 PH1E PH2 HOLD TM0 TM1 PRE
+ P1N P1P P1EN P1EP P2N P2P S3N S3P S7N P1HN P1HP P2HN P2HP
+ TON TOP TCN TCP TPN TPP TRN TRP TBP TBN TBW TBC RDP
+ VMNH VMNL VMPH VMPL VHIL VCL VPB swdrv
xmux VDDA VSSA OUTP OUTN VRD ATB0 ATB1 TON TOP TCN TCP TPN TPP TRN TRP TBP TBN TBW TBC
+ VMNH VMNL VMPH VMPL VCL VPB tmux
.ends bagstack
