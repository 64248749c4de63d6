# SIZES
# w is the device's total width, units the number of unit fingers it is split into (even for common centroid)
set size [dict create \
    pair   {w 20 l 1 units 4} \
    mirror {w 1 l 8 units 2} \
    source {w 2 l 4} \
    M7     {w 0.6 l 0.6} \
    M8     {w 0.5 l 1} \
    M10    {w 1 l 4} \
    C3     {w 14 l 14} \
]

# NETS
# drain gate source of every device, as in the schematic
set nets [dict create \
    M1  {TAIL VBPL VDD}     M6  {OUT VBPL VDD}     M9  {VBPL VBPL VDD} \
    M2  {STAGE1 INP TAIL}   M3  {MIRROR INN TAIL}  M8  {VSS VSS STAGE1} \
    M4  {STAGE1 MIRROR VSS} M5  {MIRROR MIRROR VSS} \
    M7  {OUT STAGE1 VSS}    M10 {VBPL VBN VSS} \
]

set gap 0.6             ;# diffusion gap between unit fingers
set pitch 1.0           ;# track pitch in every channel
set margin 1.2          ;# device edge to the nearest track
set rail_h 2.6          ;# metal3 supply rails
set pad 1.2             ;# side of a port pad
set ports {VDD VSS INP INN OUT VBP VBN}

# DRAWING HELPERS
set top_cell comparator
source [file join [file dirname [info script]] draw.tcl]

# Every unit is an nf=1 device with gate heads at top and bottom. On a short device the gate pad stands
# 0.5 um out and towards the source, so that gate and drain stubs keep their spacing. Terminals
# leave the row up on metal4 or down on metal2, so stubs from the rows above and below a channel never meet.
set pins {}
proc draw_unit {type name w l x y dirs} {
    global nets pins
    set sdx [expr {$l / 2.0 + 0.19}]
    set head_y [expr {$w / 2.0 + 0.22}]
    if {$name eq "dummy"} {
        place sg13_hv_$type [list w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 doports 0] $x $y
        rect metal1 [expr {$x - $sdx - 0.15}] [expr {$y - $head_y - 0.15}] [expr {$x + $sdx + 0.15}] [expr {$y + $head_y + 0.15}]
        rect metal2 [expr {$x - $sdx - 0.1}] [expr {$y - $w / 2.0}] [expr {$x + $sdx + 0.1}] [expr {$y + $w / 2.0}]
        return
    }
    place sg13_hv_$type [list w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 doports 0] $x $y
    foreach terminal {D G S} net [dict get $nets $name] {
        set dir [dict get $dirs $terminal]
        set sign [expr {$dir eq "up" ? 1 : -1}]
        if {$terminal eq "G"} {
            set short [expr {$l < 1}]
            set px [expr {$short ? $x + 0.3 : $x}]
            set py [expr {$y + $sign * ($head_y + ($short ? 0.5 : 0))}]
            rect metal1 [expr {min($x, $px) - 0.15}] [expr {$y + $sign * $head_y}] [expr {max($x, $px) + 0.15}] $py
            # the unused head of a short device is too small for the metal1 area rule
            if {$short} { rect metal1 [expr {$x - $l / 2.0 + 0.02}] [expr {$y - $sign * ($head_y - 0.08)}] [expr {$x + $l / 2.0 - 0.02}] [expr {$y - $sign * ($head_y + 0.12)}] }
            via metal1 via1 metal2 $px $py
        } else {
            set px [expr {$terminal eq "D" ? $x - $sdx : $x + $sdx}]
            set py [expr {$y + $sign * ($w / 2.0 - 0.15)}]
        }
        lappend pins [list $net $dir $px $py]
    }
}

proc row_width {units} {
    global gap
    set width [expr {-$gap}]
    foreach unit $units { set width [expr {$width + [lindex $unit 2] + 0.68 + $gap}] }
    return $width
}

# units: list of {name w l dirs}, placed from x0, or centred on x = 0 when x0 is empty; returns the row's
# edges and the centre of each dummy
proc draw_row {type units y {x0 ""}} {
    global gap
    set width [row_width $units]
    set x [expr {$x0 eq "" ? -$width / 2.0 : $x0}]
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

load comparator -quiet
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
set source_row [concat \
    [units_of source {dummy M1 M6 M6} $p_dirs] [units_of source M9 {D up G up S up}] [units_of source {M1 M1 M6 dummy} $p_dirs]]
set pair_row [concat [units_of pair [list dummy {*}[centroid {M2 M3} 4] dummy] {D down G down S up}] \
    [units_of M8 M8 {D down G down S down}]]
set n_dirs {D up G up S down}
set mirror_row [concat [units_of M10 M10 $n_dirs] [units_of M7 M7 $n_dirs] \
    [units_of mirror [list dummy {*}[centroid {M5 M4} 2] dummy] $n_dirs]]

# CHANNELS, TOP DOWN
set y_vdd 0.0
set bottom [channel top [expr {$y_vdd - $rail_h / 2.0}] {VBPL}]
dict set track top VDD $y_vdd
set y_source [expr {$bottom - [row_half $source_row]}]
set bottom [channel sources [expr {$y_source - [row_half $source_row]}] {TAIL OUT}]
set y_pair [expr {$bottom - [row_half $pair_row]}]
set bottom [channel middle [expr {$y_pair - [row_half $pair_row]}] {INP VBPL VSS INN MIRROR STAGE1 VBN OUT}]
set y_well [expr {$y_pair - [row_half $pair_row] - 3.5}]
set y_mirror [expr {$bottom - [row_half $mirror_row]}]
set y_vss [expr {$y_mirror - [row_half $mirror_row] - $margin - $rail_h / 2.0}]
dict set track rail_bottom VSS $y_vss

# The pair row starts at the mirror row's left end, which keeps the input tracks from the west pads short.
set reach {}
set edges [dict create]
set x_pair [expr {-[row_width $mirror_row] / 2.0}]
foreach {key row y type above below x0} [list \
        source $source_row $y_source pmos top sources "" \
        pair $pair_row $y_pair pmos sources middle $x_pair \
        mirror $mirror_row $y_mirror nmos middle rail_bottom ""] {
    dict set edges $key [draw_row $type $row $y $x0]
    connect $above $below
}
set x_left [tcl::mathfunc::min {*}[lmap {key e} $edges {lindex $e 0}]]
set x_right [tcl::mathfunc::max {*}[lmap {key e} $edges {lindex $e 1}]]

# WELL, TIES AND DUMMIES
# Tie columns stand outside the widest row. PMOS dummies reach a column on a metal1 strip along the row's
# upper edge (over M8 on the right of the pair row); NMOS dummies drop to the VSS rail.
set col_left [expr {$x_left - 2.5}]
set col_right [expr {$x_right + 2.5}]
rect nwell [expr {$col_left - 1.5}] [expr {$y_vdd + $rail_h / 2.0}] [expr {$col_right + 1.5}] $y_well
rail n [expr {$col_left - 0.5}] $y_vdd [expr {$col_right + 0.5}]
rail p [expr {$col_left - 0.5}] $y_vss [expr {$col_right + 0.5}]
foreach x [list $col_left $col_right] {
    tap n [expr {$x - 0.5}] [expr {$y_vdd - 0.5}] [expr {$x + 0.5}] [expr {$y_well + 1.2}]
    tap p [expr {$x - 0.5}] [expr {$y_well - 1.5}] [expr {$x + 0.5}] [expr {$y_vss + 0.5}]
}
foreach {key row y} [list source $source_row $y_source pair $pair_row $y_pair] {
    lassign [dict get $edges $key] left right first last
    set y_strip [expr {$y + [row_half $row] - 0.3}]
    rect metal1 $col_left [expr {$y_strip - 0.3}] $first [expr {$y_strip + 0.3}]
    rect metal1 $last [expr {$y_strip - 0.3}] $col_right [expr {$y_strip + 0.3}]
}
foreach x [lrange [dict get $edges mirror] 2 end] {
    rect metal1 [expr {$x - 0.3}] $y_vss [expr {$x + 0.3}] $y_mirror
}

# SPINES
# metal4 beside the rows joins a net's tracks in different channels
set x_spine [expr {$col_right + 3.0}]
foreach {net channels} {OUT {sources middle} VBPL {top middle} VSS {middle rail_bottom}} {
    set ys [lmap chan $channels {dict get $track $chan $net}]
    rect metal4 [expr {$x_spine - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x_spine + 0.15}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys chan $channels {
        via metal3 via3 metal4 $x_spine $y
        dict lappend reach [list $chan $net] $x_spine
    }
    set x_spine [expr {$x_spine + $pitch}]
}

# C3
# Right of the spines, below the top rail. Its top plate is VBPL, reached on TopMetal1 from a stack at the
# end of the VBPL track; its bottom plate is VDD, carried up to the top rail on metal4.
set c3_w [dict get $size C3 w]
set half_plate [expr {$c3_w / 2.0 + 0.6}]
set y_conn [dict get $track top VBPL]
set x_stack [expr {$x_spine + 1.5}]
set cx [expr {$x_stack + 2.5 + $half_plate}]
set cy [expr {$y_vdd - $rail_h / 2.0 - 0.5 - $half_plate}]
place cap_cmim [list w $c3_w l [dict get $size C3 l] doports 0] $cx $cy
top_stack $x_stack $y_conn
dict lappend reach {top VBPL} $x_stack
rect metal6 [expr {$x_stack - 0.9}] [expr {$y_conn - 0.9}] [expr {$cx + 0.9}] [expr {$y_conn + 0.9}]
rect metal6 [expr {$cx - 0.9}] $cy [expr {$cx + 0.9}] $y_conn
set xt [expr {$cx + $half_plate + 1.0}]
rect metal5 [expr {$cx + $half_plate - 0.5}] [expr {$cy - 2}] [expr {$xt + 0.5}] [expr {$cy + 2}]
via metal4 via4 metal5 $xt $cy
rect metal4 [expr {$xt - 0.3}] $cy [expr {$xt + 0.3}] $y_vdd
via metal3 via3 metal4 $xt $y_vdd
set x_east [expr {$xt + 0.5}]

# PORT PADS
# Pads on the west edge at the ends of their own tracks, at least 3 um apart. VBP drives no device here.
set x_west [expr {$col_left - 3.0}]
set xc [expr {$x_west + $pad / 2.0}]
set pad_at [dict create VBP [list $xc $y_source]]
foreach {net chan} {OUT sources INP middle INN middle VBN middle} {
    dict set pad_at $net [list $xc [dict get $track $chan $net]]
    dict lappend reach [list $chan $net] $xc
}
dict for {net at} $pad_at { square metal3 {*}$at [expr {$pad / 2.0}] }

# TRACKS
# as wide as the via pads, so that two stubs of one net close together leave no notch
dict for {key xs} $reach {
    lassign $key chan net
    set y [dict get $track $chan $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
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
