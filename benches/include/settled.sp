* START SETTLED (design review R6)
* With every switch closed at time zero, S4 and S6 hold the outputs at VOCM and the
* control-side refresh switches hold CTRL at VCMREF, so no .ic is needed.

* switch-driver rails near their values, for the latches of the drivers
.nodeset v(xdut.vmnl)={vdd*25/72} v(xdut.vmnh)={vdd*59/72} v(xdut.vmph)={vdd*47/72} v(xdut.vmpl)={vdd*14/72} v(xdut.vhil)={vdd*38/72}
.nodeset v(xdut.vcl)={vdd*28/72} v(xdut.vpb)={vdd*36/72}

* outputs and CMFB control near their levels
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.ctrl)={vdd-1.3}
