* Provisional, written by hand in the format of the recorded sequencer windows until the recording exists: step 1 RELEASE, step 2, then TM = 3
VTM0 tm0s 0 pwl(0n {vddl} 301n {vddl} 302n 0 15901n 0 15902n {vddl})
VTM1 tm1s 0 pwl(0n 0 301n 0 302n {vddl})
VPRE pres 0 pwl(0n 0 1501n 0 1502n {vddl} 2701n {vddl} 2702n 0)
VHOLD holds 0 pwl(0n 0 2701n 0 2702n {vddl} 15501n {vddl} 15502n 0)
