# SIZES
# w is the device's total width, units the number of unit fingers it is split into (even for common centroid)
set size [dict create \
    tail   {w 12 l 4 units 6} \
    degen  {w 14 l 6 units 4} \
    input  {w 20 l 5 units 4} \
    mirror {w 48 l 16 units 2} \
    MX     {w 4 l 4 units 2} \
    MY     {w 2 l 4 units 1} \
    MD     {w 4 l 3 units 1} \
    MR     {w 7 l 5 units 1} \
    MNB    {w 1 l 4 units 1} \
    MNS    {w 1 l 4 units 1} \
    RO     {w 0.5 l 560 segments 14} \
    CCP    {w 14 l 14} \
    CCN    {w 14 l 14} \
    CBS    {w 26 l 26} \
]

# NETS
# drain gate source of every device, as in the schematic
set nets [dict create \
    MT   {TM VBP VDD}    MTP  {TP VBP VDD}      MTN  {TN VBP VDD} \
    MS1  {S1 GATEP TM}   MS2  {S2 GATEN TM} \
    MS1P {S1P GATEP TP}  MS2P {S2P VBS TP} \
    MS1N {S1N GATEN TN}  MS2N {S2N VBS TN} \
    M1   {OUTP INP S1}   M2   {OUTN INN S2} \
    M1P  {CTRLP INP S1P} M2P  {DP INP_LP S2P} \
    M1N  {CTRLN INN S1N} M2N  {DN INN_LP S2N} \
    MN1  {OUTP OUTN VSS} MN2  {OUTN OUTN VSS} \
    MN1P {CTRLP DP VSS}  MN2P {DP DP VSS} \
    MN1N {CTRLN DN VSS}  MN2N {DN DN VSS} \
    MX   {X VBP VDD}     MY   {NB VBP VDD} \
    MD   {VBS VBS X}     MR   {VSS INN X} \
    MNB  {NB NB VSS}     MNS  {VBS NB VSS} \
]

set gap 0.6             ;# diffusion gap between unit fingers
set pitch 1.0           ;# track pitch in every channel
set margin 1.2          ;# device edge to the nearest track
set ports {VDD VSS INP INN INP_LP INN_LP OUTP OUTN CTRLP GATEP CTRLN GATEN VBS VBP}

# DRAWING HELPERS
set top_cell preamp
source [file join [file dirname [info script]] draw.tcl]

# PLACEMENT OF ONE ROW
# Every unit is an nf=1 device with gate heads at top and bottom. Terminals leave the row up on metal4
# or down on metal2, so stubs from the rows above and below a channel never meet.
set pins {}
set span {}

proc draw_unit {type name w l x y dirs override} {
    global nets pins
    place sg13_hv_$type [list w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 doports 0] $x $y
    set sdx [expr {$l / 2.0 + 0.19}]
    set gate_y [expr {$w / 2.0 + 0.22}]
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - $sdx - 0.15}] [expr {$y - $gate_y - 0.15}] [expr {$x + $sdx + 0.15}] [expr {$y + $gate_y + 0.15}]
        return
    }
    foreach terminal {D G S} net [dict get $nets $name] {
        set dir [dict get $dirs $terminal]
        if {[dict exists $override $net]} { set dir [dict get $override $net] }
        set sign [expr {$dir eq "up" ? 1 : -1}]
        if {$terminal eq "G"} {
            set px $x
            set py [expr {$y + $sign * $gate_y}]
            square metal1 $px $py 0.2
            via metal1 via1 metal2 $px $py
        } else {
            set px [expr {$terminal eq "D" ? $x - $sdx : $x + $sdx}]
            set py [expr {$y + $sign * ($w / 2.0 - 0.15)}]
        }
        lappend pins [list $net $dir $px $py]
    }
}

# units: list of {name w l}, placed left to right from x0, or centred on x = 0 when x0 is empty
proc draw_row {type units y x0 dirs {override {}}} {
    global gap
    set width [expr {-$gap}]
    foreach unit $units { lassign $unit name w l; set width [expr {$width + $l + 0.68 + $gap}] }
    set x [expr {$x0 eq "" ? -$width / 2.0 : $x0}]
    set edges [list $x [expr {$x + $width}]]
    foreach unit $units {
        lassign $unit name w l
        set half [expr {$l / 2.0 + 0.34}]
        draw_unit $type $name $w $l [expr {$x + $half}] $y $dirs $override
        set x [expr {$x + 2 * $half + $gap}]
    }
    return $edges
}

proc unit_row {key devices} {
    global size
    set w [expr {[dict get $size $key w] / double([dict get $size $key units])}]
    set l [dict get $size $key l]
    set row [list [list dummy $w $l]]
    foreach name [centroid $devices [dict get $size $key units]] { lappend row [list $name $w $l] }
    lappend row [list dummy $w $l]
    return $row
}

proc row_height {units} {
    set height 0
    foreach unit $units { set height [expr {max($height, [lindex $unit 1] + 0.74)}] }
    return $height
}

# CHANNELS
# tracks: net -> y. A channel is filled from its top edge down.
proc channel {name top nets_in_order {spacing ""}} {
    global track pitch margin
    if {$spacing eq ""} { set spacing $pitch }
    set y [expr {$top - $margin}]
    foreach net $nets_in_order {
        dict set track $name $net $y
        set y [expr {$y - $spacing}]
    }
    return [expr {$y + $spacing - $margin}]
}

# stubs from a row into the channel above (up) or below (down)
proc connect {pins_of_row above below} {
    global track span
    foreach pin $pins_of_row {
        lassign $pin net dir x y
        set chan [expr {$dir eq "up" ? $above : $below}]
        if {[dict exists $span $chan]} {
            lassign [dict get $span $chan] x0 x1
            dict set span $chan [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set span $chan [list $x $x]
        }
        set ty [dict get $track $chan $net]
        if {$dir eq "up"} {
            via_stack metal2 metal4 $x $y
            rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via metal3 via3 metal4 $x $ty
        } else {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
            via metal2 via2 metal3 $x $ty
        }
    }
}

proc take_pins {} {
    global pins
    set taken $pins
    set pins {}
    return $taken
}

proc track_wire {chan net x0 x1} {
    global track
    set y [dict get $track $chan $net]
    rect metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

load preamp -quiet
tech unlock *
units microns

# ROWS AND CHANNELS, TOP DOWN
set tail_row [unit_row tail {MT MTP MTN}]
set degen_row [unit_row degen {MS1P MS1 MS1N MS2N MS2 MS2P}]
set input_row [unit_row input {M1P M2P M1 M2 M1N M2N}]
set mirror_row [unit_row mirror {MN1P MN2P MN1 MN2 MN1N MN2N}]
set bias_p_row {}
foreach name {MX MY MD MR} {
    set units [dict get $size $name units]
    for {set i 0} {$i < $units} {incr i} {
        lappend bias_p_row [list $name [expr {[dict get $size $name w] / double($units)}] [dict get $size $name l]]
    }
}
set bias_n_row {}
foreach name {MNB MNS} { lappend bias_n_row [list $name [dict get $size $name w] [dict get $size $name l]] }

proc half {row} { return [expr {[row_height $row] / 2.0}] }

set y_vdd 0.0
dict set track top VDD $y_vdd
set bottom [channel top $y_vdd {VBP}]
set y_tail [expr {$bottom - [half $tail_row]}]
set bottom [channel tail_degen [expr {$y_tail - [half $tail_row]}] {TM TP TN GATEP GATEN VBS}]
set y_degen [expr {$bottom - [half $degen_row]}]
# Each source track has a neighbour on both sides at one pitch, so the six see the same surroundings.
# The wider pitch there keeps the coupling between source nodes down.
set bottom [channel sources [expr {$y_degen - [half $degen_row]}] {SHIELD_TOP S1 S1P S1N S2N S2P S2 SHIELD_BOTTOM} 2.0]
set y_input [expr {$bottom - [half $input_row]}]
set bottom [channel drains [expr {$y_input - [half $input_row]}] {INP INN INP_LP INN_LP OUTP OUTN CTRLP DP CTRLN DN}]
set y_well [expr {$y_input - [half $input_row] - 3.5}]
set y_mirror [expr {$bottom - [half $mirror_row]}]
set y_vss [expr {$y_mirror - [half $mirror_row] - $margin - 0.5}]
dict set track bottom VSS $y_vss
set y_bias_n [expr {$y_vss - 0.5 - $margin - [half $bias_n_row]}]
set bottom [channel bias [expr {$y_bias_n - [half $bias_n_row]}] {NB VBS X VBP INN VSS}]
set y_bias_p [expr {$bottom - [half $bias_p_row]}]
set y_vdd_bias [expr {$y_bias_p - [half $bias_p_row] - $margin - 0.5}]
dict set track bias_bottom VDD $y_vdd_bias

set row_edges {}
foreach {key row y type dirs above below} [list \
        tail $tail_row $y_tail pmos {D down G up S up} top tail_degen \
        degen $degen_row $y_degen pmos {D down G up S up} tail_degen sources \
        input $input_row $y_input pmos {D down G down S up} sources drains \
        mirror $mirror_row $y_mirror nmos {D up G up S down} drains bottom] {
    dict set row_edges $key [draw_row $type $row $y "" $dirs]
    connect [take_pins] $above $below
}
set x_left [tcl::mathfunc::min {*}[lmap {key edges} $row_edges {lindex $edges 0}]]
set x_right [tcl::mathfunc::max {*}[lmap {key edges} $row_edges {lindex $edges 1}]]
set bias_x0 [expr {$x_left + 6}]
set bias_n_edges [draw_row nmos $bias_n_row $y_bias_n $bias_x0 {D down G down S up}]
connect [take_pins] bottom bias
set bias_p_edges [draw_row pmos $bias_p_row $y_bias_p $bias_x0 {D up G up S up} {VDD down}]
connect [take_pins] bias bias_bottom
set bias_right [expr {max([lindex $bias_n_edges 1], [lindex $bias_p_edges 1])}]

# WELLS AND TAPS
# Tap columns stand outside the widest row, and every dummy reaches its column in metal1.
set col_left [expr {$x_left - 2.5}]
set col_right [expr {$x_right + 2.5}]
rect nwell [expr {$col_left - 1.5}] [expr {$y_vdd + 1.5}] [expr {$col_right + 1.5}] $y_well
rail n [expr {$col_left - 0.5}] $y_vdd [expr {$col_right + 0.5}]
# columns abut the rails, with their contacts kept clear of the rail contacts
foreach x [list $col_left $col_right] {
    tap n [expr {$x - 0.5}] [expr {$y_vdd - 0.5}] [expr {$x + 0.5}] [expr {$y_well + 1.2}]
    tap p [expr {$x - 0.5}] [expr {$y_well - 1.5}] [expr {$x + 0.5}] [expr {$y_vss + 0.5}]
    rect metal1 [expr {$x - 0.3}] [expr {$y_vdd - 0.8}] [expr {$x + 0.3}] $y_vdd
    rect metal1 [expr {$x - 0.3}] [expr {$y_vss + 0.8}] [expr {$x + 0.3}] $y_vss
}
# n-well ties across the source channel, to keep every PMOS within the latch-up distance of a tie
set y_sources_tie [expr {([dict get $track sources S1N] + [dict get $track sources S2N]) / 2.0}]
tap n [expr {$col_left - 0.5}] [expr {$y_sources_tie - 0.5}] [expr {$col_right + 0.5}] [expr {$y_sources_tie + 0.5}]
rail p [expr {$col_left - 0.5}] $y_vss [expr {$col_right + 0.5}]
# p+ tie across the drain channel, from column to column: the mirror units are 24 um tall, so the VSS
# rail below alone leaves their upper parts more than 20 um from a substrate tie (LU.b). It runs midway
# between the OUTP and OUTN tracks, which see it alike.
set y_drains_tie [expr {([dict get $track drains OUTP] + [dict get $track drains OUTN]) / 2.0}]
tap p [expr {$col_left - 0.5}] [expr {$y_drains_tie - 0.5}] [expr {$col_right + 0.5}] [expr {$y_drains_tie + 0.5}]
foreach {key row y} [list tail $tail_row $y_tail degen $degen_row $y_degen input $input_row $y_input mirror $mirror_row $y_mirror] {
    lassign [dict get $row_edges $key] left right
    set h [half $row]
    rect metal1 [expr {$col_left + 0.3}] [expr {$y - $h}] $left [expr {$y + $h}]
    rect metal1 $right [expr {$y - $h}] [expr {$col_right - 0.3}] [expr {$y + $h}]
}

# VDD bars on metal4 over the columns, tied at every PMOS row, at the rail and at the shields
foreach x [list $col_left $col_right] bottom [list [expr {$y_input - 2}] [expr {$y_vdd_bias - 0.3}]] {
    rect metal4 [expr {$x - 0.5}] [expr {$y_vdd + 0.3}] [expr {$x + 0.5}] $bottom
    foreach y [list $y_tail $y_degen $y_input] { via_stack metal1 metal4 $x $y }
    via metal3 via3 metal4 $x $y_vdd
    foreach shield {SHIELD_TOP SHIELD_BOTTOM} { via metal3 via3 metal4 $x [dict get $track sources $shield] }
}

# VBS generator well and VDD rail, fed from the right bar
set bias_left [expr {$bias_x0 - 1.5}]
rect nwell [expr {$bias_left - 1.5}] [expr {$y_bias_p + [half $bias_p_row] + 1.5}] [expr {$col_right + 1.5}] [expr {$y_vdd_bias - 1.5}]
rail n $bias_left $y_vdd_bias [expr {$col_right + 0.5}]
via metal3 via3 metal4 $col_right $y_vdd_bias

# VSS of the generator channel joins the VSS rail at its left end
set x_tie [expr {$bias_left - 0.5}]
via metal3 via3 metal4 $x_tie [dict get $track bias VSS]
via metal3 via3 metal4 $x_tie $y_vss
rect metal4 [expr {$x_tie - 0.15}] [dict get $track bias VSS] [expr {$x_tie + 0.15}] $y_vss

# SPINES
# VBS, VBP and INN run on metal4 from the core channels down to the generator channel
set x_spine [expr {$col_right + 3}]
foreach net {VBS VBP INN} upper {tail_degen top drains} {
    dict set spine $net $x_spine
    set y0 [dict get $track $upper $net]
    set y1 [dict get $track bias $net]
    rect metal4 [expr {$x_spine - 0.15}] $y0 [expr {$x_spine + 0.15}] $y1
    via metal3 via3 metal4 $x_spine $y0
    via metal3 via3 metal4 $x_spine $y1
    set x_spine [expr {$x_spine + 2}]
}
set x_label [expr {$x_spine + 1}]

# R_O
# rhigh segments in series, both ends at the top, joined in metal2 alternately at the bottom and the top
set segments [dict get $size RO segments]
set segment_l [expr {[dict get $size RO l] / double($segments)}]
set segment_w [dict get $size RO w]
set x_ro [expr {$x_label + 4}]
set y_ro [expr {$y_mirror + [half $mirror_row] - $segment_l / 2.0 - 1}]
set head [expr {$segment_l / 2.0 + 0.24}]
for {set i 0} {$i < $segments} {incr i} {
    set x [expr {$x_ro + 1.5 * $i}]
    place rhigh [list w $segment_w l $segment_l nx 1 guard 0 bar 0 doports 0] $x $y_ro
    if {$i < $segments - 1} {
        set y [expr {$i % 2 ? $y_ro + $head : $y_ro - $head}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 1.68}] [expr {$y + 0.18}]
    }
}
set x_ro_end [expr {$x_ro + 1.5 * ($segments - 1)}]
foreach net {OUTP OUTN} x [list $x_ro $x_ro_end] {
    set y [dict get $track drains $net]
    rect metal2 [expr {$x - 0.15}] [expr {$y_ro + $head}] [expr {$x + 0.15}] $y
    via metal2 via2 metal3 $x $y
    dict set exit drains $net $x
}

# CAPACITORS
# Top plates leave on TopMetal1 to a stack beside the cap; bottom plates reach VSS through a metal5 tab.
proc mim {name cx cy y_conn} {
    global size y_vss
    set half_plate [expr {[dict get $size $name w] / 2.0 + 0.6}]
    place cap_cmim [list w [dict get $size $name w] l [dict get $size $name l] doports 0] $cx $cy
    set xs [expr {$cx - $half_plate - 2.5}]
    rect metal6 [expr {$xs - 0.9}] [expr {$y_conn - 0.9}] $cx [expr {$y_conn + 0.9}]
    square metal5 $xs $y_conn 0.6
    square via5 $xs $y_conn 0.31
    via metal4 via4 metal5 $xs $y_conn
    via metal3 via3 metal4 $xs $y_conn
    set xt [expr {$cx + $half_plate + 1.0}]
    rect metal5 [expr {$cx + $half_plate - 0.5}] [expr {$cy - 2}] [expr {$xt + 0.5}] [expr {$cy + 2}]
    via metal4 via4 metal5 $xt $cy
    rect metal4 [expr {$xt - 0.3}] $cy [expr {$xt + 0.3}] $y_vss
    via metal3 via3 metal4 $xt $y_vss
    return [list $xs $xt]
}

# each connection strip crosses its top plate 2 um inside the plate's upper edge
set x_edge [expr {$x_ro_end + 2}]
foreach name {CCP CCN CBS} chan {drains drains bias} net {CTRLP CTRLN VBS} {
    set half_plate [expr {[dict get $size $name w] / 2.0 + 0.6}]
    set cx [expr {$x_edge + 4.5 + $half_plate}]
    set y_conn [dict get $track $chan $net]
    set cy [expr {$y_conn - [dict get $size $name l] / 2.0 + 2}]
    lassign [mim $name $cx $cy $y_conn] xs xt
    dict set exit $chan $net $xs
    set x_edge [expr {$cx + $half_plate + 2}]
}
rect metal3 [expr {$col_right + 0.5}] [expr {$y_vss - 0.3}] [expr {$xt + 0.3}] [expr {$y_vss + 0.3}]

# TRACKS
# Every track in a core channel spans all the stubs of that channel, so main and replica tracks have one
# length. Only the shields run out to the VDD bars.
foreach chan {top tail_degen sources drains} {
    lassign [dict get $span $chan] x0 x1
    set x0 [expr {$x0 - 0.2}]
    set x_end [expr {$x1 + 0.2}]
    foreach net [dict keys [dict get $track $chan]] {
        set x1 $x_end
        if {$net in {SHIELD_TOP SHIELD_BOTTOM}} { track_wire $chan $net [expr {$col_left - 0.5}] [expr {$col_right + 0.5}]; continue }
        if {[dict exists $spine $net]} { set x1 [dict get $spine $net] }
        if {$net in {GATEP GATEN INP INP_LP INN_LP}} { set x1 $x_label }
        if {[dict exists $exit $chan $net]} { set x1 [dict get $exit $chan $net] }
        track_wire $chan $net $x0 $x1
    }
}
foreach net [dict keys [dict get $track bias]] {
    set x1 $bias_right
    if {[dict exists $spine $net]} { set x1 [dict get $spine $net] }
    if {[dict exists $exit bias $net]} { set x1 [dict get $exit bias $net] }
    track_wire bias $net $x_tie $x1
}

# PORTS
set port_place [dict create \
    VDD [list $x_label $y_vdd] VSS [list $x_label $y_vss] \
    VBP [list [dict get $spine VBP] [dict get $track top VBP]] \
    GATEP [list $x_label [dict get $track tail_degen GATEP]] \
    GATEN [list $x_label [dict get $track tail_degen GATEN]] \
    VBS [list [dict get $spine VBS] [dict get $track tail_degen VBS]] \
    INN [list [dict get $spine INN] [dict get $track drains INN]]]
foreach net {INP INP_LP INN_LP} { dict set port_place $net [list $x_label [dict get $track drains $net]] }
foreach net {OUTP OUTN CTRLP CTRLN} { dict set port_place $net [list [dict get $exit drains $net] [dict get $track drains $net]] }
rect metal3 [expr {$col_right + 0.5}] [expr {$y_vdd - 0.3}] [expr {$x_label + 0.3}] [expr {$y_vdd + 0.3}]
set index 1
foreach net $ports {
    lassign [dict get $port_place $net] x y
    pin $net $index metal3 [expr {$x - 0.6}] $y
    incr index
}

write_gds
