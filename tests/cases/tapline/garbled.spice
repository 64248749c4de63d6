* leaf with a capacitor value that is no number
.subckt leaf TAP VSS
Cw0 TAP VSS twenty
.ends
