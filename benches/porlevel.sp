por level on a slow supply ramp, bias cell as the source of VBP and VBN

* SUPPLY
* 2 ms ramp, so the hold of at most 15 us adds at most 25 mV to the level read at PGOOD
vsupply supply 0 pwl(0 0 2m {vdd})
rsupply supply vdd 10

xbias vdd 0 vbp vbn bias
xpor vdd 0 pgood vbp vbn por

* NEXT STAGE
* POR_GOOD inputs of the reference check's NAND
xload_p load pgood vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xload_n load pgood 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

.include ../build/netlist/bias.spice
.include ../build/netlist/por.spice

.control
save v(vdd) v(pgood)
tran 0.2u 2m

let good = v(pgood) - 0.5 * v(vdd)
meas tran pgood_at when good=0 rise=1 td=50u
meas tran vdd_at find v(vdd) at=pgood_at
let por_level_v = vdd_at
print por_level_v
.endc

.end
