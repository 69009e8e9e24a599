.subckt ota VDDA VSSA VGP VGN OUTP OUTN CTRL VBP VCP1 VCP2 VCN1 VCN2
xcore VSSA CS VGP VGN FNP FNN G3 G4 S3A S3B S4A S4B ota_core
xstack VDDA VSSA CS FNP FNN G3 G4 S3A S3B S4A S4B OUTP OUTN CTRL VBP VCP1 VCP2 VCN1 VCN2 ota_stack
.ends ota
