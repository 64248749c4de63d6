* checklevel: VREF level of the reference check alone at the corner's supply, read by a DC sweep

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias

* REFERENCE
vreference refsrc 0 {vref}
rreference refsrc vref 1k

* CIRCUIT
* POR_GOOD is held high, so PGOOD follows the check alone. The output cell is the load, with the
* comparator's good decision on IN and NBOR on 1 pF as in every testbench.
xcheck vdd 0 vref vdd pgood vbp vbn refcheck
xoutput vdd 0 vdd pgood nbor bor kick vbp output
cnbor nbor 0 1p
.include ../build/netlist/refcheck.spice
.include ../build/netlist/output.spice
.include ../build/netlist/bias.spice

.control
save v(vdd) v(vref) v(refsrc) v(pgood)

* SINK
op
let sink_ua = (v(refsrc) - v(vref)) * 1e3
let corner_vdd = v(vdd)
let half = corner_vdd / 2
set half = $&half
set supply = $&corner_vdd
print sink_ua

* LEVEL
* A DC sweep has no filter to follow, so the level is the static one. The sweep is a new plot, so the
* supply is carried in a variable.
dc vreference 0.30 0.70 0.5m
meas dc level_v find v(vref) when v(pgood)=$half rise=1
let level_share = level_v / $supply
print level_v level_share
.endc

.end
