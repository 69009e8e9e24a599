* CLOCKS, 5 MS/s, 100 ohm and 0.2 ns edges
* PH1 and PH1E start high and PH2 starts high for its first 0.2 ns, so that every switch
* is closed in the operating point. Each plate then has a DC path to its level.
VPH1 ph1s 0 pulse({vddl} 0 97.5n 0.2n 0.2n 102.3n 200n)
VPH1E ph1es 0 pulse({vddl} 0 96.5n 0.2n 0.2n 103.3n 200n)
VPH2 ph2s ph2start pulse(0 {vddl} 100n 0.2n 0.2n 97.3n 200n)
VPH2START ph2start 0 pwl(0 {vddl} 0.2n 0)
RPH1 ph1s ph1 100
RPH1E ph1es ph1e 100
RPH2 ph2s ph2 100
