* Provisional, written by hand in the format of the recorded sequencer windows until the recording exists: step 2 RELEASE, step 3, then TM = 0
VTM0 tm0s 0 pwl(0n 0 301n 0 302n {vddl} 15901n {vddl} 15902n 0)
VTM1 tm1s 0 pwl(0n {vddl} 15901n {vddl} 15902n 0)
VPRE pres 0 pwl(0n 0 1501n 0 1502n {vddl} 2701n {vddl} 2702n 0)
VHOLD holds 0 pwl(0n 0 2701n 0 2702n {vddl} 15501n {vddl} 15502n 0)
