* macro with a 50 fF tap line, written for the test
.subckt top VDD VSS TAP
Cw0 TAP VSS 40f
Cw1 TAP xa_n 10e-15
Cw2 VSS xa_n 99f
Cw3 TAP TAP 5f
C4 xa_n TAP 0.02p
.ends
