* LOGIC SUPPLY AND REFERENCES
VDDL vddl 0 {vddl}
IREF 0 iref 20u
RIREF iref 0 10meg
VOCMS vocms 0 {vdd/2}
ROCM vocms vocm 1k

* SAR AND TESTER LOADS
CLP outp 0 2p
CLN outn 0 2p
RATB0 atb0 0 10meg
CATB0 atb0 0 50p
RATB1 atb1 0 10meg
CATB1 atb1 0 50p
