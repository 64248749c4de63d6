* The supply ramps from vdd_start to the corner's level in 10 us; a deck that starts higher sets vdd_start after
* this file, and the last .param of a name wins.
.param vdd_start=0
vdd vddsrc 0 pwl(0 {vdd_start} 10u {vdd})
rdd vddsrc vdd 1
cdd vdd 0 100p
vref refsrc 0 {vref}
rref refsrc vref 1k
