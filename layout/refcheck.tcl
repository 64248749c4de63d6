# SIZES
# Transistors as {w l}, the pair as unit fingers. R1 and R2 are rhigh segments of one size in one row.
set size [dict create \
    pair    {w 4 l 2 units 2} \
    M1      {w 2 l 8} \
    M6      {w 2 l 16} \
    logic_p {w 2 l 0.45} \
    logic_n {w 1 l 0.45} \
    M4      {w 1 l 4} \
    M7      {w 1 l 1} \
    M14     {w 1 l 12} \
    segment {w 0.5 l 20} \
    C1      {w 11 l 11} \
]
# Segment order left to right, between a dummy at each end: R1 (45 segments, 900 um) with R2 (7, 140 um)
# spread through it. The R2 centroid sits 0.07 pitch left of the array's centre and the R1 centroid
# 0.01 pitch right of it, so a linear gradient moves the ratio by a negligible amount.
set r2_at {4 11 18 25 33 40 47}
set segments 52

# NETS
# drain gate source of every device; CHECK is M2's drain, TIMER the top plate of C1
set nets [dict create \
    M1  {TAIL VBP VDD}      M6  {TIMER VBP VDD} \
    M8  {NAND TIMER VDD}    M9  {NAND POR_GOOD VDD}  M12 {PGOOD NAND VDD} \
    M2  {CHECK VREF TAIL}   M3  {DIODE TH TAIL} \
    M5  {DIODE DIODE VSS}   M4  {CHECK DIODE VSS}    M7  {TIMER CHECK VSS} \
    M10 {NAND TIMER STACK}  M11 {STACK POR_GOOD VSS} M13 {PGOOD NAND VSS} \
    M14 {VREF VBN VSS} \
]

set gap 0.6             ;# diffusion gap between unit fingers
set pitch 1.0           ;# track pitch in every channel
set margin 1.2          ;# device edge to the nearest track
set rail_h 2.6          ;# metal3 supply rails
set pad 1.2             ;# side of a port pad
set seg_pitch 1.5       ;# resistor segment pitch
set ports {VDD VSS VREF POR_GOOD PGOOD VBP VBN}

# DRAWING HELPERS
set top_cell refcheck
source [file join [file dirname [info script]] draw.tcl]

# Every unit is an nf=1 device with gate heads at top and bottom. On a short device the gate pad stands
# 0.5 um out and towards a terminal that leaves the other way, so that gate and drain stubs keep their
# spacing. Terminals leave the row up on metal4 or down on metal2, or stay local for a strap in metal1.
set pins {}
set unit_x [dict create]
proc draw_unit {type name w l x y dirs} {
    global nets pins unit_x
    set sdx [expr {$l / 2.0 + 0.19}]
    set head_y [expr {$w / 2.0 + 0.22}]
    place sg13_hv_$type [list w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 doports 0] $x $y
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - $sdx - 0.15}] [expr {$y - $head_y - 0.15}] [expr {$x + $sdx + 0.15}] [expr {$y + $head_y + 0.15}]
        return
    }
    dict set unit_x $name $x
    foreach terminal {D G S} net [dict get $nets $name] {
        set dir [dict get $dirs $terminal]
        if {$dir eq "local"} continue
        set sign [expr {$dir eq "up" ? 1 : -1}]
        if {$terminal eq "G"} {
            set short [expr {$l < 1}]
            set side [expr {[dict get $dirs D] ne $dir ? -1 : 1}]
            set px [expr {$short ? $x + $side * 0.3 : $x}]
            set py [expr {$y + $sign * ($head_y + ($short ? 0.5 : 0))}]
            rect metal1 [expr {min($x, $px) - 0.15}] [expr {$y + $sign * $head_y}] [expr {max($x, $px) + 0.15}] $py
            # the unused head of a short device is too small for the metal1 area rule
            if {$short} { rect metal1 [expr {$x - $l / 2.0 + 0.02}] [expr {$y - $sign * ($head_y - 0.08)}] [expr {$x + $l / 2.0 - 0.02}] [expr {$y - $sign * ($head_y + 0.18)}] }
            via metal1 via1 metal2 $px $py
        } else {
            set px [expr {$terminal eq "D" ? $x - $sdx : $x + $sdx}]
            set py [expr {$y + $sign * ($w / 2.0 - 0.15)}]
        }
        lappend pins [list $net $dir $px $py]
    }
}

# units: list of {name w l dirs}, centred on x = 0; returns the row's edges and the centre of each dummy
proc draw_row {type units y} {
    global gap
    set width [expr {-$gap}]
    foreach unit $units { set width [expr {$width + [lindex $unit 2] + 0.68 + $gap}] }
    set x [expr {-$width / 2.0}]
    set result [list $x [expr {$x + $width}]]
    foreach unit $units {
        lassign $unit name w l dirs
        set half [expr {$l / 2.0 + 0.34}]
        draw_unit $type $name $w $l [expr {$x + $half}] $y $dirs
        if {$name eq "dummy"} { lappend result [expr {$x + $half}] }
        set x [expr {$x + 2 * $half + $gap}]
    }
    return $result
}

proc row_half {units} {
    set height 0
    foreach unit $units { set height [expr {max($height, [lindex $unit 1] + 0.74)}] }
    return [expr {$height / 2.0}]
}

# tracks: channel -> net -> y, filled from the channel's top edge down
proc channel {name top nets_in_order} {
    global track pitch margin
    set y [expr {$top - $margin}]
    foreach net $nets_in_order {
        dict set track $name $net $y
        set y [expr {$y - $pitch}]
    }
    return [expr {$y + $pitch - $margin}]
}

# stubs into the channel above (up) or below (down); every x that a track must reach is kept in reach
proc connect {above below} {
    global track pins reach
    foreach pin $pins {
        lassign $pin net dir x y
        set chan [expr {$dir eq "up" ? $above : $below}]
        set ty [dict get $track $chan $net]
        if {$dir eq "up"} {
            via_stack metal2 metal4 $x $y
            rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via metal3 via3 metal4 $x $ty
        } else {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
            via metal2 via2 metal3 $x $ty
        }
        dict lappend reach [list $chan $net] $x
    }
    set pins {}
}

load refcheck -quiet
tech unlock *
units microns

# ROWS
proc units_of {key names dirs} {
    global size
    set w [dict get $size $key w]
    if {[dict exists $size $key units]} { set w [expr {$w / double([dict get $size $key units])}] }
    return [lmap name $names {list $name $w [dict get $size $key l] $dirs}]
}
set p_dirs {D down G up S up}
set n_dirs {D up G up S down}
set source_row [concat [units_of M1 M1 $p_dirs] [units_of M6 M6 $p_dirs] [units_of logic_p {M8 M9 M12} $p_dirs]]
set pair_row [units_of pair [list dummy {*}[centroid {M2 M3} 2] dummy] {D down G down S up}]
set low_row [concat [units_of M4 {M5 M4} $n_dirs] [units_of M7 M7 $n_dirs] \
    [units_of logic_n M10 {D up G up S local}] [units_of logic_n M11 {D local G up S down}] \
    [units_of logic_n M13 $n_dirs] [units_of M14 M14 $n_dirs]]

# CHANNELS, TOP DOWN
set y_vdd 0.0
set bottom [channel top [expr {$y_vdd - $rail_h / 2.0}] {VBP TIMER POR_GOOD NAND}]
dict set track top VDD $y_vdd
set y_source [expr {$bottom - [row_half $source_row]}]
set bottom [channel sources [expr {$y_source - [row_half $source_row]}] {TAIL TIMER NAND PGOOD}]
set y_pair [expr {$bottom - [row_half $pair_row]}]
set bottom [channel middle [expr {$y_pair - [row_half $pair_row]}] {VREF TH DIODE CHECK TIMER NAND POR_GOOD PGOOD VBN}]
set y_well [expr {$y_pair - [row_half $pair_row] - 3.5}]
set y_low [expr {$bottom - [row_half $low_row]}]
set y_vss [expr {$y_low - [row_half $low_row] - $margin - $rail_h / 2.0}]
dict set track rail_bottom VSS $y_vss

set reach {}
set edges [dict create]
foreach {key row y type above below} [list \
        source $source_row $y_source pmos top sources \
        pair $pair_row $y_pair pmos sources middle \
        low $low_row $y_low nmos middle rail_bottom] {
    dict set edges $key [draw_row $type $row $y]
    connect $above $below
}
set x_left [tcl::mathfunc::min {*}[lmap {key e} $edges {lindex $e 0}]]
set x_right [tcl::mathfunc::max {*}[lmap {key e} $edges {lindex $e 1}]]

# STACK: M10's source and M11's drain face each other across the gap
set x_stack [expr {[dict get $unit_x M10] + [dict get $size logic_n l] / 2.0 + 0.19}]
rect metal1 $x_stack [expr {$y_low - 0.15}] [expr {$x_stack + 0.9}] [expr {$y_low + 0.15}]

# WELL, TIES AND DUMMIES
# Tie columns stand outside the widest row, and the pair's dummies reach them on metal1 strips.
set col_left [expr {$x_left - 2.5}]
set col_right [expr {$x_right + 2.5}]
rect nwell [expr {$col_left - 1.5}] [expr {$y_vdd + $rail_h / 2.0}] [expr {$col_right + 1.5}] $y_well
rail n [expr {$col_left - 0.5}] $y_vdd [expr {$col_right + 0.5}]
foreach x [list $col_left $col_right] {
    tap n [expr {$x - 0.5}] [expr {$y_vdd - 0.5}] [expr {$x + 0.5}] [expr {$y_well + 1.2}]
    tap p [expr {$x - 0.5}] [expr {$y_well - 1.5}] [expr {$x + 0.5}] [expr {$y_vss + 0.5}]
}
lassign [dict get $edges pair] left right first last
set y_strip [expr {$y_pair + [row_half $pair_row] - 0.3}]
rect metal1 $col_left [expr {$y_strip - 0.3}] $first [expr {$y_strip + 0.3}]
rect metal1 $last [expr {$y_strip - 0.3}] $col_right [expr {$y_strip + 0.3}]

# SPINES
# metal4 beside the rows joins a net's tracks in different channels; TH goes on to the resistor array
set x_spine [expr {$col_right + 3.0}]
foreach {net channels} {TIMER {top sources middle} NAND {top sources middle} POR_GOOD {top middle} \
        PGOOD {sources middle}} {
    set ys [lmap chan $channels {dict get $track $chan $net}]
    rect metal4 [expr {$x_spine - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x_spine + 0.15}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys chan $channels {
        via metal3 via3 metal4 $x_spine $y
        dict lappend reach [list $chan $net] $x_spine
    }
    set x_spine [expr {$x_spine + $pitch}]
}
set x_th $x_spine

# C1
# Right of the spines, below the top rail. Its top plate is TIMER, reached on TopMetal1 from a stack at
# the end of the top TIMER track; its bottom plate is VSS, carried down to the bottom rail on metal4.
set c1_w [dict get $size C1 w]
set half_plate [expr {$c1_w / 2.0 + 0.6}]
set y_conn [dict get $track top TIMER]
set x_top [expr {$x_th + 2.0}]
set cx [expr {$x_top + 2.5 + $half_plate}]
set cy [expr {$y_vdd - $rail_h / 2.0 - 0.5 - $half_plate}]
place cap_cmim [list w $c1_w l [dict get $size C1 l] doports 0] $cx $cy
top_stack $x_top $y_conn
dict lappend reach {top TIMER} $x_top
rect metal6 [expr {$x_top - 0.9}] [expr {$y_conn - 0.9}] [expr {$cx + 0.9}] [expr {$y_conn + 0.9}]
rect metal6 [expr {$cx - 0.9}] $cy [expr {$cx + 0.9}] $y_conn
set xt [expr {$cx + $half_plate + 1.0}]
rect metal5 [expr {$cx + $half_plate - 0.5}] [expr {$cy - 2}] [expr {$xt + 0.5}] [expr {$cy + 2}]
via metal4 via4 metal5 $xt $cy
rect metal4 [expr {$xt - 0.3}] $y_vss [expr {$xt + 0.3}] $cy
via metal3 via3 metal4 $xt $y_vss

# RESISTOR ARRAY
# Segments stand between a bottom channel above the VSS rail and a top channel under a substrate tie.
# R1 runs from VDD at its right end to TH at its left end, R2 from TH rightwards to VSS. Neighbouring R1
# segments join in metal2 at their heads; across an R2 segment they join in metal3 over its head. R2's
# joints and TH run on one metal3 track in each channel.
set seg_w [dict get $size segment w]
set seg_l [dict get $size segment l]
set head [expr {$seg_l / 2.0 + 0.24}]
set x_array [expr {$xt + 4.0}]
set y_bottom_track [expr {$y_vss + $rail_h / 2.0 + $margin}]
set y_seg [expr {$y_bottom_track + $margin + $head}]
set y_top_track [expr {$y_seg + $head + $margin}]
set y_tie [expr {$y_top_track + $margin + 0.3}]
proc seg_x {position} { global x_array seg_pitch; return [expr {$x_array + $seg_pitch * $position}] }
for {set position 0} {$position <= $segments + 1} {incr position} {
    place rhigh [list w $seg_w l $seg_l nx 1 guard 0 bar 0 doports 0] [seg_x $position] $y_seg
}

# chains as lists of array positions, each segment entered from the side given
set r1 {}
set r2 {}
for {set i $segments} {$i >= 1} {incr i -1} {
    if {[expr {$i - 1}] in $r2_at} { set r2 [linsert $r2 0 $i] } else { lappend r1 $i }
}
proc head_y {side} { global y_seg head; return [expr {$side eq "top" ? $y_seg + $head : $y_seg - $head}] }
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
proc stub {position side y_track} {
    set x [seg_x $position]
    rect metal2 [expr {$x - 0.15}] [head_y $side] [expr {$x + 0.15}] $y_track
    via metal2 via2 metal3 $x $y_track
}

set side top
for {set k 0} {$k < [llength $r1] - 1} {incr k} {
    set side [other $side]
    set a [lindex $r1 $k]
    set b [lindex $r1 [expr {$k + 1}]]
    set y [head_y $side]
    if {$a - $b == 1} {
        rect metal2 [expr {[seg_x $b] - 0.18}] [expr {$y - 0.18}] [expr {[seg_x $a] + 0.18}] [expr {$y + 0.18}]
    } else {
        via metal2 via2 metal3 [seg_x $a] $y
        via metal2 via2 metal3 [seg_x $b] $y
        rect metal3 [seg_x $b] [expr {$y - 0.2}] [seg_x $a] [expr {$y + 0.2}]
    }
}
set r1_end [other $side]
if {$r1_end ne "bottom"} { error "R1 must end at the bottom channel, where TH runs" }

set track_of [dict create top $y_top_track bottom $y_bottom_track]
set side bottom
for {set k 0} {$k < [llength $r2] - 1} {incr k} {
    set a [lindex $r2 $k]
    set b [lindex $r2 [expr {$k + 1}]]
    set side [other $side]
    stub $a $side [dict get $track_of $side]
    stub $b $side [dict get $track_of $side]
    rect metal3 [seg_x $a] [expr {[dict get $track_of $side] - 0.15}] [seg_x $b] [expr {[dict get $track_of $side] + 0.15}]
}
set r2_end [other $side]

# TH from R1's left end and R2's first segment, out to its spine
stub [lindex $r1 end] bottom $y_bottom_track
stub [lindex $r2 0] bottom $y_bottom_track
rect metal3 [expr {$x_th - 0.2}] [expr {$y_bottom_track - 0.15}] [seg_x [lindex $r2 0]] [expr {$y_bottom_track + 0.15}]
set y_th [dict get $track middle TH]
rect metal4 [expr {$x_th - 0.15}] $y_bottom_track [expr {$x_th + 0.15}] $y_th
foreach y [list $y_bottom_track $y_th] { via metal3 via3 metal4 $x_th $y }
dict lappend reach {middle TH} $x_th

# VDD up from R1's right end to the top rail, VSS from R2's right end to the substrate tie
set x [seg_x [lindex $r1 0]]
rect metal2 [expr {$x - 0.15}] [head_y top] [expr {$x + 0.15}] $y_vdd
via metal2 via2 metal3 $x $y_vdd
set x [seg_x [lindex $r2 end]]
rect metal2 [expr {$x - 0.15}] [head_y $r2_end] [expr {$x + 0.15}] $y_tie
via metal1 via1 metal2 $x $y_tie

# substrate tie on VSS around the array, the dummies' heads joined to its columns
set x_ring_left [expr {[seg_x 0] - 2.0}]
set x_ring_right [expr {[seg_x [expr {$segments + 1}]] + 2.0}]
tap_strip [expr {$x_ring_left - 0.5}] [expr {$y_tie - 0.5}] [expr {$x_ring_right + 0.5}] [expr {$y_tie + 0.5}]
foreach x [list $x_ring_left $x_ring_right] {
    tap_strip [expr {$x - 0.5}] [expr {$y_vss + 0.5}] [expr {$x + 0.5}] [expr {$y_tie - 0.5}]
}
foreach position [list 0 [expr {$segments + 1}]] x_ring [list $x_ring_left $x_ring_right] {
    foreach side {top bottom} {
        set y [head_y $side]
        rect metal1 [expr {min($x_ring, [seg_x $position])}] [expr {$y - 0.15}] [expr {max($x_ring, [seg_x $position])}] [expr {$y + 0.15}]
        square metal2 [seg_x $position] $y 0.2
    }
}
set x_east [expr {$x_ring_right + 0.5}]
rail p [expr {$col_left - 0.5}] $y_vss $x_east

# PORT PADS
# Pads on the west edge, 4 um apart, each fed from its track on a metal2 riser of its own
set x_west [expr {$col_left - 7.0}]
set y_pad [expr {$y_vdd - $rail_h / 2.0 - 4.0}]
set x_riser [expr {$x_west + $pad + 1.8}]
set pad_at [dict create]
foreach {net chan} {VBP top POR_GOOD middle VREF middle PGOOD middle VBN middle} {
    set ty [dict get $track $chan $net]
    if {abs($ty - $y_pad) < 0.6} { set y_pad $ty }
    set xc [expr {$x_west + $pad / 2.0}]
    square metal3 $xc $y_pad [expr {$pad / 2.0}]
    dict set pad_at $net [list $xc $y_pad]
    rect metal3 $xc [expr {$y_pad - 0.2}] $x_riser [expr {$y_pad + 0.2}]
    via metal2 via2 metal3 $x_riser $y_pad
    rect metal2 [expr {$x_riser - 0.15}] $y_pad [expr {$x_riser + 0.15}] $ty
    via metal2 via2 metal3 $x_riser $ty
    dict lappend reach [list $chan $net] $x_riser
    set x_riser [expr {$x_riser + $pitch}]
    set y_pad [expr {$y_pad - 4.0}]
}

# TRACKS
dict for {key xs} $reach {
    lassign $key chan net
    if {$chan eq "rail_bottom"} continue
    set y [dict get $track $chan $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# SUPPLY RAILS ACROSS THE WHOLE CELL
foreach y [list $y_vdd $y_vss] {
    rect metal3 $x_west [expr {$y - $rail_h / 2.0}] $x_east [expr {$y + $rail_h / 2.0}]
}

# PORTS
dict set pad_at VDD [list [expr {$x_west + 1.0}] $y_vdd]
dict set pad_at VSS [list [expr {$x_west + 1.0}] $y_vss]
set index 1
foreach net $ports {
    lassign [dict get $pad_at $net] x y
    pin $net $index metal3 $x $y
    incr index
}

write_gds
