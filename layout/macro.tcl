# PLAN
# The preamp's frame is the macro's until the end, when the whole is moved to the origin. The filters sit
# upside down above the preamp's right half, so their inputs face the preamp's free corner and their
# outputs are reached through the resistor half, which has no metal4. The divider sits left of the
# filters, raised so that its TAP4 plate lines up with the filters' VSS rail, and the bias cell fills the
# corner left of the divider. The other leaves stand in two rows under the preamp, with their pads on
# their left or right sides. Risers are metal4, jogs and channel lines metal3, long runs TopMetal2.
# VDD comes in on a TopMetal2 rail on the left side, VSS on one on the right side, over a p+ ring.
set leaves {preamp filters divider bias refcheck comparator output por}
set ports {VDD VSS VMON VREF NBOR}

set top_cell reuvmon
source [file join [file dirname [info script]] draw.tcl]

# LEAVES
# The built leaves are read as they are, so Magic writes their GDS back unchanged.
gds readonly true
foreach leaf $leaves { gds read build/gds/$leaf.gds }
load reuvmon -quiet
tech unlock *
units microns

# netlist port names of a leaf, in order
proc leaf_ports {leaf} {
    set handle [open build/netlist/$leaf.spice]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $leaf (.*)$" $text -> names]} { error "build/netlist/$leaf.spice has no .subckt $leaf" }
    return $names
}

# Each placed leaf keeps its port labels and outline in the macro's frame. Orient v turns it upside
# down, h mirrors it left to right.
proc place_leaf {leaf orient x y} {
    global port outline
    load $leaf -quiet
    foreach net [leaf_ports $leaf] {
        box values 0 0 0 0
        findlabel $net
        lassign [box values] lx ly
        if {$orient eq "v"} { set ly [expr {-$ly}] }
        if {$orient eq "h"} { set lx [expr {-$lx}] }
        dict set port $leaf $net [list [expr {$x + $lx}] [expr {$y + $ly}]]
    }
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    if {$orient eq "v"} { lassign [list [expr {-$by1}] [expr {-$by0}]] by0 by1 }
    if {$orient eq "h"} { lassign [list [expr {-$bx1}] [expr {-$bx0}]] bx0 bx1 }
    dict set outline $leaf [list [expr {$x + $bx0}] [expr {$y + $by0}] [expr {$x + $bx1}] [expr {$y + $by1}]]
    load reuvmon -quiet
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} { getcell $leaf child 0 0 } else { getcell $leaf $orient child 0 0 }
}

# a leaf's outline in its own frame
proc frame {leaf} {
    load $leaf -quiet
    select top cell
    set values [box values]
    load reuvmon -quiet
    return $values
}

proc px {leaf net} { global port; return [lindex [dict get $port $leaf $net] 0] }
proc py {leaf net} { global port; return [lindex [dict get $port $leaf $net] 1] }
proc edge {leaf side} { global outline; return [lindex [dict get $outline $leaf] [lsearch {left bottom right top} $side]] }

# WIRING HELPERS
# a run along one axis, 0.3 um wide below TopMetal1 and 2 um on TopMetal2
proc run {layer x0 y0 x1 y1} {
    set half [expr {$layer eq "metal7" ? 1.0 : 0.15}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Via stacks are drawn last, because paint laid over a via after it would wipe its cut.
# Magic cuts TopVia1 only where via5 covers 0.62 um and TopVia2 where via6 covers 1.9 um.
set stacks {}
proc stack {from to x y} { global stacks; lappend stacks [list $from $to $x $y] }

proc draw_stack {from to x y} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set levels {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set low [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$high <= 4} { via_stack $from $to $x $y; return }
    if {$low < 4} { via_stack $from metal5 $x $y }
    if {$low <= 4} {
        square metal5 $x $y 0.31
        square via5 $x $y 0.31
        square metal6 $x $y 0.95
    }
    if {$high == 6} {
        square via6 $x $y 0.95
        square metal7 $x $y 1.0
    }
}

# an L from a pad on a leaf's side to a vertical at x, then along it to y
proc pad_to {x_pad y_pad x y} {
    run metal3 $x_pad $y_pad $x $y_pad
    stack metal3 metal4 $x $y_pad
    run metal4 $x $y_pad $x $y
    stack metal3 metal4 $x $y
}

# TOP ROW
place_leaf preamp "" 0 0
set x_tap 171.0                ;# tap riser, between the CTRLP and CTRLN plate stacks
set y_a [edge preamp top]
set fx [expr {$x_tap + 2.0}]
set fy [expr {$y_a + 12.0 + 30.44}]
place_leaf filters v $fx $fy
# TAP4 strip between C_T and C_B, in the divider's frame, where TopVia2 meets it
set divider_tap {118.0 -32.4}
set y_tap [py filters VSS]
set dx [expr {[edge filters left] - 5.5 - [lindex [frame divider] 2]}]
set dy [expr {$y_tap - [lindex $divider_tap 1]}]
place_leaf divider "" $dx $dy

# LEFT SIDE
# x0 is the outline, then the VDD rail over the ring, then the risers of NBOR, BOR, KICK, VBP and VBN.
set x0 [expr {[edge preamp left] - 15.0}]
set x_vdd [expr {$x0 + 2.0}]
set left [dict create NBOR 6.0 BOR 7.5 KICK 9.0 VBP 10.5 VBN 12.0 VSS 14.0]
dict for {net x} $left { dict set left $net [expr {$x0 + $x}] }
set x_leaves [expr {$x0 + 15.0}]

# bias in the corner left of the divider, above channel A
place_leaf bias "" [expr {$x_leaves - [lindex [frame bias] 0]}] [expr {$y_a + 13.5 - [lindex [frame bias] 1]}]

# ROWS UNDER THE PREAMP
# Row 1 holds refcheck and the comparator, whose pads face the OUTP and OUTN drops. Row 2 holds the
# output cell, mirrored so that NBOR, BOR and KICK face the left side, and the por cell.
set y_r1 [expr {[edge preamp bottom] - 4.0}]
place_leaf refcheck "" [expr {$x_leaves + 6.5 - [lindex [frame refcheck] 0]}] [expr {$y_r1 - [lindex [frame refcheck] 3]}]
place_leaf comparator "" [expr {162.0 - [lindex [frame comparator] 0]}] [expr {$y_r1 - [lindex [frame comparator] 3]}]
set y_r1_bottom [expr {min([edge refcheck bottom], [edge comparator bottom])}]
set channel_c [dict create VSS 2.0 GOOD 3.5 PGOOD 5.0 POR_GOOD 6.5 VBP 8.0 VBN 9.5]
dict for {net y} $channel_c { dict set channel_c $net [expr {$y_r1_bottom - $y}] }
set y_r2 [expr {$y_r1_bottom - 12.0}]
place_leaf output h [expr {$x_leaves + [lindex [frame output] 2]}] [expr {$y_r2 - [lindex [frame output] 3]}]
set x_gap [edge output right]
place_leaf por "" [expr {$x_gap + 10.0 - [lindex [frame por] 0]}] [expr {$y_r2 - [lindex [frame por] 3]}]
set y_vss_b [expr {[edge output bottom] - 2.0}]

# OUTLINE
set x1 [expr {max([edge preamp right], [edge filters right], [edge comparator right], [edge por right]) + 6.0}]
set y0 [expr {$y_vss_b - 4.0}]
set y1 [expr {[edge divider top] + 6.0}]
set x_vss [expr {$x1 - 2.0}]

# CHANNEL A
set y_vss_a [expr {$y_a + 2.0}]
set level [dict create VBP 1.0 GATEP 3.5 CTRLP 4.5 INP_LP 5.5 INN_LP 6.5 CTRLN 7.5 GATEN 8.5 INN 9.5 BOR 10.5 KICK 11.5]
dict for {net y} $level { dict set level $net [expr {$y_a + $y}] }

# PREAMP TO FILTERS
# Riser x in the preamp's free corner. CTRLP and CTRLN rise from their plate stacks, which lie 0.6 um
# beyond the labels.
set riser [dict create GATEP 135.0 CTRLP [expr {[px preamp CTRLP] + 0.6}] INP_LP 165.0 INP $x_tap INN 177.0 \
    INN_LP 180.0 CTRLN [expr {[px preamp CTRLN] + 0.6}] GATEN 185.0]
foreach net {GATEP CTRLP INP_LP INN_LP CTRLN GATEN INN INP} {
    set xr [dict get $riser $net]
    set yp [py preamp $net]
    set xp [px preamp $net]
    if {abs($xr - $xp) > 0.01} { run metal3 $xp $yp $xr $yp }
    stack metal3 metal4 $xr $yp
    set xf [px filters $net]
    set yf [py filters $net]
    if {$net eq "INP"} {
        run metal4 $xr $yp $xr $yf
        stack metal3 metal4 $xr $yf
        continue
    }
    set yj [dict get $level $net]
    run metal4 $xr $yp $xr $yj
    stack metal3 metal4 $xr $yj
    run metal3 $xr $yj $xf $yj
    stack metal3 metal4 $xf $yj
    run metal4 $xf $yj $xf $yf
    if {$net in {CTRLP CTRLN INN}} { stack metal3 metal4 $xf $yf }
}

# TAP SHIELDS
# VSS risers beside the tap riser, joined to channel A's VSS line
foreach x [list [expr {$x_tap - 3.0}] [expr {$x_tap + 3.0}]] {
    run metal4 $x [expr {[py preamp INP] + 0.6}] $x $y_vss_a
    stack metal3 metal4 $x $y_vss_a
}

# TAP LINE
# TopMetal2 from the divider's TAP4 strip east along the filters' VSS rail, then down to the filters' input
set x_from [expr {$dx + [lindex $divider_tap 0]}]
stack metal6 metal7 $x_from $y_tap
run metal7 $x_from $y_tap $x_tap $y_tap
run metal7 $x_tap $y_tap $x_tap [py filters INP]
stack metal3 metal7 $x_tap [py filters INP]
box [um $x_tap] [um [expr {[py filters INP] - 5.0}]] [um $x_tap] [um [expr {[py filters INP] - 5.0}]]
label tap4 center metal4

# VMON
# from C_T's bottom plate strap, 6.5 um right of the divider's VMON label, west over the array and clear
# of C_T's top plate, then up to the top edge
set xv [px divider VMON]
set yv [py divider VMON]
set x_vmon [expr {$xv - 7.5}]
rect metal5 $x_vmon [expr {$yv - 0.31}] [expr {$xv + 6.5}] [expr {$yv + 0.31}]
stack metal5 metal7 $x_vmon $yv
rect metal7 [expr {$x_vmon - 1.0}] $yv [expr {$x_vmon + 1.0}] $y1
set pins [list VMON metal7 $x_vmon [expr {$y1 - 0.5}]]

# BOR AND KICK
# They leave the divider on its lower left and right sides, run west in channel A and down the left side.
set xb [px divider BOR]
set yb [py divider BOR]
stack metal2 metal4 $xb $yb
run metal4 $xb $yb $xb [dict get $level BOR]
stack metal3 metal4 $xb [dict get $level BOR]
run metal3 $xb [dict get $level BOR] [dict get $left BOR] [dict get $level BOR]
stack metal3 metal4 [dict get $left BOR] [dict get $level BOR]
set xk [expr {[px divider KICK] + 2.5}]
set yk [py divider KICK]
run metal3 [px divider KICK] $yk $xk $yk
stack metal3 metal4 $xk $yk
run metal4 $xk $yk $xk [dict get $level KICK]
stack metal3 metal4 $xk [dict get $level KICK]
run metal3 $xk [dict get $level KICK] [dict get $left KICK] [dict get $level KICK]
stack metal3 metal4 [dict get $left KICK] [dict get $level KICK]
foreach net {BOR KICK} {
    run metal4 [dict get $left $net] [dict get $level $net] [dict get $left $net] [py output $net]
    run metal3 [dict get $left $net] [py output $net] [px output $net] [py output $net]
    stack metal3 metal4 [dict get $left $net] [py output $net]
}

# BIAS LINES
# VBP and VBN come down the left side from the bias cell. VBP also reaches the top of the preamp's VBP
# spine through channel A.
foreach net {VBP VBN} {
    set x [dict get $left $net]
    pad_to [px bias $net] [py bias $net] $x [dict get $channel_c $net]
    run metal3 [px refcheck $net] [py refcheck $net] $x [py refcheck $net]
    stack metal3 metal4 $x [py refcheck $net]
}
set x_spine [expr {[px preamp VBP] + 0.6}]
run metal3 [dict get $left VBP] [dict get $level VBP] $x_spine [dict get $level VBP]
stack metal3 metal4 [dict get $left VBP] [dict get $level VBP]
stack metal3 metal4 $x_spine [dict get $level VBP]
run metal4 $x_spine [dict get $level VBP] $x_spine [py preamp VBP]
run metal4 [dict get $left VBP] [dict get $channel_c VBP] [dict get $left VBP] [py output VBP]
pad_to [px output VBP] [py output VBP] [dict get $left VBP] [py output VBP]

# PREAMP TO ROW 1
# OUTP and OUTN drop past the preamp's R_O to the comparator's inputs. VREF leaves the preamp's INN
# spine at its foot and runs west in channel B to refcheck and the pin.
set x_outp [expr {[px preamp OUTP] + 2.0}]
set x_outn [expr {[px preamp OUTN] + 2.0}]
foreach net {OUTP OUTN} x [list $x_outp $x_outn] pin {INN INP} {
    run metal3 [px preamp $net] [py preamp $net] $x [py preamp $net]
    stack metal3 metal4 $x [py preamp $net]
    run metal4 $x [py preamp $net] $x [py comparator $pin]
    stack metal3 metal4 $x [py comparator $pin]
    run metal3 $x [py comparator $pin] [px comparator $pin] [py comparator $pin]
}
set x_inn [expr {[px preamp INN] + 0.6}]
set y_vref [expr {$y_r1 + 2.0}]
set x_vref_drop [expr {$x_leaves + 1.5}]
run metal4 $x_inn [py preamp INN] $x_inn $y_vref
stack metal3 metal4 $x_inn $y_vref
rect metal3 $x0 [expr {$y_vref - 0.3}] $x_inn [expr {$y_vref + 0.3}]
stack metal3 metal4 $x_vref_drop $y_vref
run metal4 $x_vref_drop $y_vref $x_vref_drop [py refcheck VREF]
stack metal3 metal4 $x_vref_drop [py refcheck VREF]
run metal3 $x_vref_drop [py refcheck VREF] [px refcheck VREF] [py refcheck VREF]
lappend pins VREF metal3 [expr {$x0 + 0.5}] $y_vref

# CHANNEL C
# good from the comparator to the output cell, the power-good pair between refcheck, por and the output
# cell, and VBP and VBN to the comparator and por
set x_cmp [dict create OUT [expr {$x_outn - 2.0}] VBP [expr {$x_outn - 4.0}] VBN [expr {$x_outn - 6.0}]]
set x_drop [dict create GOOD 2.0 PGOOD 3.5 POR_GOOD 5.0 VBP 6.5 VBN 8.0]
dict for {net x} $x_drop { dict set x_drop $net [expr {$x_gap + $x}] }
pad_to [px comparator OUT] [py comparator OUT] [dict get $x_cmp OUT] [dict get $channel_c GOOD]
run metal3 [dict get $x_cmp OUT] [dict get $channel_c GOOD] [dict get $x_drop GOOD] [dict get $channel_c GOOD]
pad_to [px output IN] [py output IN] [dict get $x_drop GOOD] [dict get $channel_c GOOD]
foreach net {VBP VBN} {
    pad_to [px comparator $net] [py comparator $net] [dict get $x_cmp $net] [dict get $channel_c $net]
    run metal3 [dict get $left $net] [dict get $channel_c $net] [dict get $x_cmp $net] [dict get $channel_c $net]
    pad_to [px por $net] [py por $net] [dict get $x_drop $net] [dict get $channel_c $net]
}
set x_pgood [expr {$x_leaves + 4.5}]
set x_por_good [expr {$x_leaves + 3.0}]
pad_to [px refcheck PGOOD] [py refcheck PGOOD] $x_pgood [dict get $channel_c PGOOD]
run metal3 $x_pgood [dict get $channel_c PGOOD] [dict get $x_drop PGOOD] [dict get $channel_c PGOOD]
pad_to [px output PGOOD] [py output PGOOD] [dict get $x_drop PGOOD] [dict get $channel_c PGOOD]
pad_to [px refcheck POR_GOOD] [py refcheck POR_GOOD] $x_por_good [dict get $channel_c POR_GOOD]
run metal3 $x_por_good [dict get $channel_c POR_GOOD] [dict get $x_drop POR_GOOD] [dict get $channel_c POR_GOOD]
pad_to [px por PGOOD] [py por PGOOD] [dict get $x_drop POR_GOOD] [dict get $channel_c POR_GOOD]

# NBOR
set x_nbor [dict get $left NBOR]
run metal3 [px output NBOR] [py output NBOR] $x_nbor [py output NBOR]
stack metal3 metal4 $x_nbor [py output NBOR]
rect metal4 [expr {$x_nbor - 0.3}] $y0 [expr {$x_nbor + 0.3}] [py output NBOR]
lappend pins NBOR metal4 $x_nbor [expr {$y0 + 0.5}]

# VSS
# TopMetal2 rail on the right side. The divider's strap to C_B is carried over the array and up to a
# TopMetal2 line along the top edge; every other VSS rail runs east on metal3.
set xd [expr {[px divider VSS] - 2.5}]
set yd [expr {[py divider VSS] - 2.0}]
rect metal5 $xd [expr {$yd - 0.31}] [px divider VSS] [expr {$yd + 0.31}]
stack metal5 metal7 $xd $yd
run metal7 $xd $yd $xd [expr {$y1 - 3.0}]
run metal7 $xd [expr {$y1 - 3.0}] $x_vss [expr {$y1 - 3.0}]
foreach leaf {filters preamp por comparator} {
    run metal3 [px $leaf VSS] [py $leaf VSS] $x_vss [py $leaf VSS]
    stack metal3 metal7 $x_vss [py $leaf VSS]
}
foreach y [list $y_vss_a [dict get $channel_c VSS] $y_vss_b] {
    stack metal3 metal7 $x_vss $y
}
run metal3 [dict get $left VSS] $y_vss_a $x_vss $y_vss_a
pad_to [px bias VSS] [py bias VSS] [dict get $left VSS] $y_vss_a
set x_refcheck_vss [expr {[edge refcheck right] + 3.0}]
run metal3 [px refcheck VSS] [py refcheck VSS] $x_refcheck_vss [py refcheck VSS]
stack metal3 metal4 $x_refcheck_vss [py refcheck VSS]
run metal4 $x_refcheck_vss [py refcheck VSS] $x_refcheck_vss [dict get $channel_c VSS]
stack metal3 metal4 $x_refcheck_vss [dict get $channel_c VSS]
run metal3 $x_refcheck_vss [dict get $channel_c VSS] $x_vss [dict get $channel_c VSS]
set x_output_vss [expr {$x_gap + 0.8}]
run metal3 [px output VSS] [py output VSS] $x_output_vss [py output VSS]
stack metal3 metal4 $x_output_vss [py output VSS]
run metal4 $x_output_vss [py output VSS] $x_output_vss $y_vss_b
stack metal3 metal4 $x_output_vss $y_vss_b
run metal3 $x_output_vss $y_vss_b $x_vss $y_vss_b
run metal7 $x_vss [expr {$y0 + 2.0}] $x_vss [expr {$y1 - 2.0}]
rect metal7 $x_vss [expr {[py filters VSS] - 1.0}] $x1 [expr {[py filters VSS] + 1.0}]
lappend pins VSS metal7 [expr {$x1 - 0.5}] [py filters VSS]

# VDD
# TopMetal2 rail on the left side, reached by every VDD rail on metal3
foreach leaf {preamp bias refcheck output} {
    run metal3 [px $leaf VDD] [py $leaf VDD] $x_vdd [py $leaf VDD]
    stack metal3 metal7 $x_vdd [py $leaf VDD]
}
run metal3 [px refcheck VDD] [py refcheck VDD] [px comparator VDD] [py comparator VDD]
run metal3 [px output VDD] [py output VDD] [px por VDD] [py por VDD]
run metal7 $x_vdd [expr {$y0 + 2.0}] $x_vdd [expr {$y1 - 2.0}]
rect metal7 $x0 [expr {[py preamp VDD] - 1.0}] $x_vdd [expr {[py preamp VDD] + 1.0}]
lappend pins VDD metal7 [expr {$x0 + 0.5}] [py preamp VDD]

# GUARD RING
# p+ ring on VSS around every leaf, tied to the VSS rail along the right side
set inset 2.0
foreach {xa ya xb yb} [list \
        [expr {$x0 + $inset - 0.5}] [expr {$y0 + $inset - 0.5}] [expr {$x1 - $inset + 0.5}] [expr {$y0 + $inset + 0.5}] \
        [expr {$x0 + $inset - 0.5}] [expr {$y1 - $inset - 0.5}] [expr {$x1 - $inset + 0.5}] [expr {$y1 - $inset + 0.5}] \
        [expr {$x0 + $inset - 0.5}] [expr {$y0 + $inset + 0.5}] [expr {$x0 + $inset + 0.5}] [expr {$y1 - $inset - 0.5}] \
        [expr {$x1 - $inset - 0.5}] [expr {$y0 + $inset + 0.5}] [expr {$x1 - $inset + 0.5}] [expr {$y1 - $inset - 0.5}]] {
    tap_strip $xa $ya $xb $yb
}
set taken [lmap item $stacks {expr {abs([lindex $item 2] - $x_vss) < 0.01 ? [lindex $item 3] : -1e9}}]
for {set y [expr {$y0 + 10.0}]} {$y < $y1 - 10.0} {set y [expr {$y + 40.0}]} {
    if {[tcl::mathfunc::min {*}[lmap other $taken {expr {abs($other - $y)}}]] > 4.0} { stack metal1 metal7 $x_vss $y }
}

foreach item $stacks { draw_stack {*}$item }

# PORTS
set index 1
foreach net $ports {
    set at [lsearch -exact $pins $net]
    lassign [lrange $pins [expr {$at + 1}] [expr {$at + 3}]] layer x y
    pin $net $index $layer $x $y
    incr index
}

# ORIGIN
# The outline's lower left corner goes to (0, 0), as the LEF abstract has it.
box [um [expr {$x0 - 10.0}]] [um [expr {$y0 - 10.0}]] [um [expr {$x1 + 10.0}]] [um [expr {$y1 + 10.0}]]
select area
move to -10um -10um
select top cell
lassign [box values] x0 y0
if {abs($x0) > 0.001 || abs($y0) > 0.001} { error "the macro's outline starts at $x0 $y0, not at the origin" }

write_gds
