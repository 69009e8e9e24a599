* START SETTLED: outputs at VOCM, CMFB control at its reference (design review R6)
* The control block sets ctrl0 to VCMREF from a first operating point, then resets.
.param ctrl0 = {vdd-1.3}
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.ctrl)={ctrl0}

* switch-driver rails near their values, for the latches of the drivers
.nodeset v(xdut.vmnl)={vdd/2-0.55} v(xdut.vmnh)={vdd/2+1.15} v(xdut.vmph)={vdd/2+0.55} v(xdut.vmpl)={vdd/2-1.15} v(xdut.vhil)={vdd-1.7}
