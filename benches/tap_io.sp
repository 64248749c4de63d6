reuvmon_io tap transfer, divider_io at trim code 0 unless code says otherwise, loaded by the preamplifier and its filters

.param vdd=3.3 vref=0.6 pin_trip=2.90 code=0
xdivider vmon trim0 trim1 trim2 trim3 trim4 bor kick vdd vbn 0 tap4 divider_io
.include trim_pins.inc
.include tap.inc
.end
