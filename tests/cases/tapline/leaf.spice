* leaf with 20 fF on its tap, written for the test
.subckt leaf TAP VSS
Cw0 TAP VSS 2e-14
.ends
