* rf: falling trip shift under CW at the pin, 0.5 V peak at 100 MHz unless vpk and frf say otherwise

.param pin_trip=1.10

xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider
.include loads.inc

.include rf_drive.inc
.end
