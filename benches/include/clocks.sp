* CLOCKS, 5 MS/s, 100 ohm and 0.2 ns edges
VPH1 ph1s 0 pulse(0 {vddl} 0 0.2n 0.2n 97.3n 200n)
VPH1E ph1es 0 pulse(0 {vddl} 0 0.2n 0.2n 96.3n 200n)
VPH2 ph2s 0 pulse(0 {vddl} 100n 0.2n 0.2n 97.3n 200n)
RPH1 ph1s ph1 100
RPH1E ph1es ph1e 100
RPH2 ph2s ph2 100
