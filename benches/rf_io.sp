* rf_io: falling trip shift of reuvmon_io under CW at the pin, at the peak in vpk and 100 MHz unless frf says otherwise, trim code 0 unless code says otherwise

.param pin_trip=2.90 code=0
xdivider vmon trim0 trim1 trim2 trim3 trim4 bor kick vdd vbn 0 tap4 divider_io
.include trim_pins.inc
.include loads.inc

.include rf_drive.inc
.end
