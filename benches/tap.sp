reuvmon tap transfer, divider loaded by the preamplifier and its filters

.param vdd=3.3 vref=0.6 pin_trip=1.10
xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider
.include tap.inc
.end
