* schmitt: IN levels at which the output cell's trigger switches, IN behind the comparator's output resistance, PGOOD high

* SUPPLY
* The supply ramps in 10 us so that the bias starts as it does in the IP.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
cdd vdd 0 100p

* BIAS
* The mirror loads of the start-up bench stand for the preamp and for the output and por cells.
xbias vdd 0 vbp vbn bias
xpreamp preamp vbp vdd vdd sg13_hv_pmos w=40u l=4u ng=20 m=1
xpreamp_load preamp preamp 0 0 sg13_hv_nmos w=20u l=4u ng=20 m=1
xout_p out_p vbp vdd vdd sg13_hv_pmos w=6u l=4u ng=3 m=1
xout_p_load out_p out_p 0 0 sg13_hv_nmos w=3u l=4u ng=3 m=1

* IN
* The comparator's output stage leaves IN behind about 1 MOhm. A ramp of 0.2 V/us, slow against the trigger's
* own flip, goes from 0.5 to 2.5 V between 20 and 30 us and back between 35 and 45 us.
vdrive drive 0 pwl(0 0.5 20u 0.5 30u 2.5 35u 2.5 45u 0.5)
rdrive drive in 1meg

* CIRCUIT
xdut vdd 0 in vdd nbor bor kick vbp output
cload nbor 0 1p
.include ../build/netlist/output.spice
.include ../build/netlist/bias.spice

* DIVIDER LOADS
* BOR drives the gate of M_H, which shorts R_H near 40 mV, and KICK drives R_K and C_K into TAP4, held at 0.6 V
* by C_T and C_B.
xswitch hold bor 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
rhold holdsrc hold 7.4k
vhold holdsrc 0 0.04
xkick_resistor kick_rc kick 0 rhigh w=0.5e-6 l=68e-6 m=1 b=0
xkick_capacitor tap kick_rc cap_cmim w=4.72e-6 l=4.72e-6 m=1
vtap tap 0 0.6

.save v(in) v(xdut.trigger) v(vdd)
.tran 10n 50u 0 20n

* LEVELS
* IN rising turns TRIGGER low and IN falling turns it high.
.meas tran rise_v find v(in) when v(xdut.trigger)='vdd/2' fall=1 from=20u
.meas tran fall_v find v(in) when v(xdut.trigger)='vdd/2' rise=1 from=35u
.meas tran hysteresis_mv param='(rise_v - fall_v) * 1e3'

.end
