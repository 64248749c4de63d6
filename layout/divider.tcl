# Divider: 96 rhigh units of one size in one array, C_T, C_B, M_H and the kick network, as xschem/divider.sch.

# ARRAY
# Six rows of 16 units, a dummy at both ends of every row. The ladder fills the two middle rows, so TAP4 sits
# in the channel between them. R_T (T), R_B (B) and R_H (H) are interleaved in the outer rows, left to right.
# Gradient: the top leg is R_T plus the upper ladder (30 units), the bottom leg R_B, R_H and the lower ladder
# (36), a ladder unit counting a sixteenth. Their centroids fall together in y, and in x they differ by 1/33 of
# a pitch (29 units cannot centre on a grid of even width), so a 1 % gradient across the array moves the trip
# by about 10 uV. The script checks both before it draws.
set pattern [dict create \
    0 TBTBTBTBBTBTBTBT \
    1 BTBBTBBTTBBTBBTB \
    4 BTBTBTBTTBTBTBTB \
    5 HHTBTBTBTTBTBTBB]
# Each chain is a list of row passes {row direction entry}: the units of its letters in that row, left to right
# or right to left, the first entered from the top or bottom channel. The nets follow the schematic.
set chains [dict create \
    T {letters T first VMON last TAP0 inner T passes {{0 right top} {5 left bottom} {4 right bottom} {1 left bottom}}} \
    B {letters BH first TAP8 last VSS inner B passes {{4 right top} {1 left top} {0 right bottom} {5 left top}} \
       tail {NH hold}}]
# Ladder: row 2 holds steps 0 to 3, row 3 steps 4 to 7 (right to left), four parallel units a step, so the
# pads of each step's units share one strap: {row first_col net_top net_bottom} for each step.
set ladder {
    {2 0 TAP1 TAP0} {2 4 TAP1 TAP2} {2 8 TAP3 TAP2} {2 12 TAP3 TAP4}
    {3 12 TAP4 TAP5} {3 8 TAP6 TAP5} {3 4 TAP6 TAP7} {3 0 TAP8 TAP7}}
set unit {w 3 l 7.7}
set dx 4.0              ;# unit pitch
set half_h 4.28         ;# unit centre to poly end
set pad_y 4.09          ;# unit centre to its end pads
set track_pitch 1.0
set margin 0.7          ;# poly end to the nearest track
set spine_pitch 1.0

# SIZES OUTSIDE THE ARRAY, as in the schematic
set size [dict create CT {w 51.5 l 51.5} CB {w 41.8 l 41.8} CK {w 4.72 l 4.72} MH {w 5 l 0.45 nf 2} \
    RK {w 0.5 l 68 segments 4}]
set ports {VMON TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 BOR KICK VSS}

# DRAWING HELPERS
set top_cell divider
source [file join [file dirname [info script]] draw.tcl]

load divider -quiet
tech unlock *
units microns

# UNITS AND NETS
# A pin is {row col side}; a unit's top pin faces channel row, its bottom pin channel row + 1.
proc col_x {col} { global dx; return [expr {$col * $dx}] }
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
proc channel_of {pin} { lassign $pin row col side; return [expr {$side eq "top" ? $row : $row + 1}] }

set pins {}      ;# net -> pins
set units {}     ;# {row col letter}
foreach {row letters} $pattern {
    for {set col 0} {$col < 16} {incr col} { lappend units [list $row $col [string index $letters $col]] }
}
foreach step $ladder {
    lassign $step row first top bottom
    for {set col $first} {$col < $first + 4} {incr col} { lappend units [list $row $col L] }
}

# weighted centroids of the two legs, in pitches from the array's centre (rows count as pitches too)
set sums [dict create top {0 0 0} bottom {0 0 0}]
foreach item $units {
    lassign $item row col letter
    set leg [expr {$letter eq "T" || ($letter eq "L" && $row == 2) ? "top" : "bottom"}]
    set weight [expr {$letter eq "L" ? 1 / 16.0 : 1.0}]
    lassign [dict get $sums $leg] w x y
    dict set sums $leg [list [expr {$w + $weight}] [expr {$x + $weight * ($col - 7.5)}] [expr {$y + $weight * (2.5 - $row)}]]
}
lassign [dict get $sums top] wt xt yt
lassign [dict get $sums bottom] wb xb yb
puts [format "divider: legs of %g and %g units, centroids differ by %.4f pitch in x and %.4f in y" $wt $wb \
    [expr {$xt / $wt - $xb / $wb}] [expr {$yt / $wt - $yb / $wb}]]
if {$wt != 30 || $wb != 36 || abs($xt / $wt - $xb / $wb) > 0.05 || abs($yt / $wt - $yb / $wb) > 1e-9} {
    error "divider: the interleave pattern does not give 30 and 36 units with common centroids"
}

dict for {name chain} $chains {
    set order {}
    foreach pass [dict get $chain passes] {
        lassign $pass row direction entry
        set cols {}
        for {set col 0} {$col < 16} {incr col} {
            if {[string first [string index [dict get $pattern $row] $col] [dict get $chain letters]] >= 0} { lappend cols $col }
        }
        if {$direction eq "left"} { set cols [lreverse $cols] }
        set side $entry
        foreach col $cols { lappend order [list $row $col $side]; set side [other $side] }
    }
    set count [llength $order]
    set nets [list [dict get $chain first]]
    set tail [expr {[dict exists $chain tail] ? [dict get $chain tail] : {}}]
    for {set i 1} {$i < $count} {incr i} {
        set from_end [expr {$count - $i}]
        if {$from_end <= [llength $tail]} {
            lappend nets [lindex $tail end-[expr {$from_end - 1}]]
        } else {
            lappend nets "[dict get $chain inner]$i"
        }
    }
    lappend nets [dict get $chain last]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $order $i] row col side
        dict lappend pins [lindex $nets $i] [list $row $col $side]
        dict lappend pins [lindex $nets [expr {$i + 1}]] [list $row $col [other $side]]
    }
}
# the ladder meets its chains at the outer column, and R_H's lower end meets the dummy beside it
dict lappend pins TAP0 {2 0 bottom}
dict lappend pins TAP8 {3 0 top}
dict lappend pins VSS {5 -1 bottom}

# ROUTES
# Two pins side by side on one side of a row are strapped at the pads; every other net runs on metal3 tracks
# in the channels, and from channel to channel on a metal4 spine beside the array.
set strap {}
set spans {}     ;# channel -> list of {net x0 x1}
set spines {}    ;# net -> {x channels}
set spine_count [dict create left 0 right 0]
set extra [dict create VMON {0 right} NH {6 left}]
proc stub_x {pin} { lassign $pin row col side; return [expr {[col_x $col] + ($side eq "top" ? 0.7 : -0.7)}] }

dict for {net list} $pins {
    if {$net eq "VSS" || ([llength $list] == 2 && ![dict exists $extra $net])} {
        lassign $list a b
        if {[lindex $a 0] == [lindex $b 0] && [lindex $a 2] eq [lindex $b 2] && abs([lindex $a 1] - [lindex $b 1]) == 1} {
            dict set strap $net $list
            continue
        }
    }
    set xs [dict create]
    foreach pin $list { dict lappend xs [channel_of $pin] [stub_x $pin] }
    if {[dict exists $extra $net]} {
        lassign [dict get $extra $net] chan edge
        dict lappend xs $chan $edge
    }
    if {[dict size $xs] > 1} {
        set mean 0.0
        foreach pin $list { set mean [expr {$mean + [lindex $pin 1] / double([llength $list])}] }
        set edge [expr {$mean < 7.5 ? "left" : "right"}]
        set k [dict get $spine_count $edge]
        dict incr spine_count $edge
        dict set spines $net [list $edge $k [dict keys $xs]]
        foreach chan [dict keys $xs] { dict lappend xs $chan $edge }
    }
    dict for {chan list_x} $xs { dict lappend spans $chan [list $net $list_x] }
}

# x of the array's sides, the spines and the external ends
set x_left [expr {[col_x -1] - 1.5 - 2.0}]
set x_right [expr {[col_x 16] + 1.5 + 2.0}]
proc edge_x {edge} {
    global x_left x_right spines spine_pitch spine_count
    if {$edge eq "left"} { return [expr {$x_left - 1.5 - [dict get $spine_count left] * $spine_pitch - 2.0}] }
    return [expr {$x_right + 1.5 + [dict get $spine_count right] * $spine_pitch + 1.0}]
}
proc spine_x {edge k} {
    global x_left x_right spine_pitch
    if {$edge eq "left"} { return [expr {$x_left - 1.5 - $k * $spine_pitch}] }
    return [expr {$x_right + 1.5 + $k * $spine_pitch}]
}
proc resolve {net value} {
    global spines
    if {$value eq "left" || $value eq "right"} {
        if {[dict exists $spines $net] && [lindex [dict get $spines $net] 0] eq $value} {
            return [spine_x $value [lindex [dict get $spines $net] 1]]
        }
        return [edge_x $value]
    }
    return $value
}

# tracks: greedy, leftmost first, in each channel
set tracks {}    ;# channel -> net -> index
set track_count {}
dict for {chan list} $spans {
    set items {}
    foreach item $list {
        lassign $item net list_x
        set xs [lmap x $list_x {resolve $net $x}]
        lappend items [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net x0 x1
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $x0 - 1.0} { incr index }
        if {$index == [llength $ends]} { lappend ends $x1 } else { lset ends $index $x1 }
        dict set tracks $chan $net [list $index $x0 $x1]
    }
    dict set track_count $chan [llength $ends]
}
set inner 1
for {set chan 1} {$chan <= 5} {incr chan} {
    if {[dict exists $track_count $chan]} { set inner [expr {max($inner, [dict get $track_count $chan])}] }
}
set channel_h [expr {2 * $margin + ($inner - 1) * $track_pitch}]
set row_pitch [expr {2 * $half_h + $channel_h}]
proc row_y {row} { global row_pitch; return [expr {-$row * $row_pitch}] }
proc pad_of {pin} { global pad_y; lassign $pin row col side; return [expr {[row_y $row] + ($side eq "top" ? $pad_y : -$pad_y)}] }
proc track_y {chan index} {
    global half_h margin track_pitch
    if {$chan == 0} { return [expr {[row_y 0] + $half_h + $margin + $index * $track_pitch}] }
    return [expr {[row_y [expr {$chan - 1}]] - $half_h - $margin - $index * $track_pitch}]
}
proc net_y {chan net} { global tracks; return [track_y $chan [lindex [dict get $tracks $chan $net] 0]] }

# DRAWING THE ARRAY
set rhigh [dict merge $unit {nx 1 guard 0 bar 0 doports 0}]
foreach item $units {
    lassign $item row col letter
    place rhigh $rhigh [col_x $col] [row_y $row]
}
for {set row 0} {$row < 6} {incr row} {
    foreach col {-1 16} { place rhigh $rhigh [col_x $col] [row_y $row] }
}

proc pad_strap {row col0 col1 side} {
    set y [pad_of [list $row $col0 $side]]
    rect metal2 [expr {[col_x $col0] - 1.43}] [expr {$y - 0.185}] [expr {[col_x $col1] + 1.43}] [expr {$y + 0.185}]
}
dict for {net list} $strap {
    lassign $list a b
    pad_strap [lindex $a 0] [lindex $a 1] [lindex $b 1] [lindex $a 2]
}
# one strap for each tap on each side of a ladder row, across the steps that share it
set ladder_straps {}
foreach step $ladder {
    lassign $step row first top bottom
    foreach side {top bottom} net [list $top $bottom] {
        dict lappend ladder_straps [list $row $side $net] $first [expr {$first + 3}]
    }
}
dict for {key cols} $ladder_straps {
    lassign $key row side net
    pad_strap $row [tcl::mathfunc::min {*}$cols] [tcl::mathfunc::max {*}$cols] $side
}

dict for {net list} $pins {
    if {[dict exists $strap $net]} continue
    foreach pin $list {
        set chan [channel_of $pin]
        set x [stub_x $pin]
        set y [net_y $chan $net]
        rect metal2 [expr {$x - 0.15}] [pad_of $pin] [expr {$x + 0.15}] $y
        via metal2 via2 metal3 $x $y
    }
}
dict for {chan nets} $tracks {
    dict for {net track} $nets {
        lassign $track index x0 x1
        set y [track_y $chan $index]
        rect metal3 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
    }
}
dict for {net spine} $spines {
    lassign $spine edge k chans
    set x [spine_x $edge $k]
    set ys [lmap chan $chans {net_y $chan $net}]
    rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via metal3 via3 metal4 $x $y }
}

# TAP4: the pads of steps 3 and 4 face each other across the middle channel and are joined there
set y_tap [expr {([row_y 2] + [row_y 3]) / 2.0}]
for {set col 12} {$col < 16} {incr col} {
    rect metal2 [expr {[col_x $col] - 0.5}] [expr {[row_y 3] + $pad_y}] [expr {[col_x $col] + 0.5}] [expr {[row_y 2] - $pad_y}]
}

# SUBSTRATE RING ON VSS, with every dummy's pads tied to it
set y_top [expr {[track_y 0 [expr {[dict get $track_count 0] - 1}]] + 1.5}]
set y_nh [net_y 6 NH]
set y_bottom [expr {min([track_y 6 [expr {[dict get $track_count 6] - 1}]] - 1.5, $y_nh - 5.0)}]
tap_strip [expr {$x_left - 0.5}] [expr {$y_top - 0.5}] [expr {$x_right + 0.5}] [expr {$y_top + 0.5}]
tap_strip [expr {$x_left - 0.5}] [expr {$y_bottom - 0.5}] [expr {$x_right + 0.5}] [expr {$y_bottom + 0.5}]
foreach x [list $x_left $x_right] { tap_strip [expr {$x - 0.5}] [expr {$y_bottom + 0.5}] [expr {$x + 0.5}] [expr {$y_top - 0.5}] }
for {set row 0} {$row < 6} {incr row} {
    foreach col {-1 16} x [list $x_left $x_right] {
        foreach side {top bottom} {
            set y [pad_of [list $row $col $side]]
            rect metal1 $x [expr {$y - 0.15}] [col_x $col] [expr {$y + 0.15}]
        }
    }
}

# M_H
# Left of the spines, its drain under the NH track, its sources on a tap strip joined to the ring's bottom side.
set mh [dict get $size MH]
set x_mh [edge_x left]
set half_w [expr {[dict get $mh w] / 2.0}]
place sg13_hv_nmos [list w [dict get $mh w] l [dict get $mh l] nf [dict get $mh nf] guard 0 topc 1 botc 0 viagate 0 doports 0] $x_mh $y_nh
via metal2 via2 metal3 $x_mh $y_nh
rect metal1 [expr {$x_mh - 0.62}] [expr {$y_nh + $half_w + 0.14}] [expr {$x_mh + 0.62}] [expr {$y_nh + $half_w + 0.3}]
rect metal1 [expr {$x_mh - 0.3}] [expr {$y_nh + $half_w + 0.14}] [expr {$x_mh + 0.3}] [expr {$y_nh + $half_w + 1.2}]
via metal1 via1 metal2 $x_mh [expr {$y_nh + $half_w + 0.9}]
rect metal2 [expr {$x_mh - 0.3}] [expr {$y_nh + $half_w + 0.7}] [expr {$x_mh + 0.3}] [expr {$y_nh + $half_w + 2.0}]
set x_mh_tap [expr {$x_mh - 3.0}]
foreach sign {-1 1} {
    set x [expr {$x_mh + $sign * 0.83}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_nh - $half_w - 1.0}] [expr {$x + 0.15}] [expr {$y_nh - $half_w}]
}
rect metal1 $x_mh_tap [expr {$y_nh - $half_w - 1.0}] [expr {$x_mh + 0.98}] [expr {$y_nh - $half_w - 0.6}]
tap_strip [expr {$x_mh_tap - 0.5}] [expr {$y_bottom - 0.5}] [expr {$x_left - 0.5}] [expr {$y_bottom + 0.5}]
tap_strip [expr {$x_mh_tap - 0.5}] [expr {$y_bottom + 0.5}] [expr {$x_mh_tap + 0.5}] [expr {$y_nh + $half_w}]

# CAPACITORS
# Right of the array: C_T above the TAP4 line and C_B below it, a 4 um gap between their bottom plates.
# TAP4 leaves the middle channel on metal2, rises to TopMetal1 in the gap and reaches the three top plates.
proc plate {name} { global size; return [expr {[dict get $size $name w] / 2.0 + 0.6}] }
set x_cap [expr {[edge_x right] + 2.0}]
set x_stack [expr {$x_cap + 3.0}]
set cy_t [expr {$y_tap + 2.0 + [plate CT]}]
set cy_b [expr {$y_tap - 2.0 - [plate CB]}]
set x_ck [expr {$x_cap + 2 * [plate CB] + 1.5 + [plate CK]}]
set y_ck [expr {$y_tap - 2.0 - [plate CK]}]
foreach name {CT CB CK} cx [list [expr {$x_cap + [plate CT]}] [expr {$x_cap + [plate CB]}] $x_ck] cy [list $cy_t $cy_b $y_ck] {
    place cap_cmim [list w [dict get $size $name w] l [dict get $size $name l] doports 0] $cx $cy
}
rect metal2 [col_x 12] [expr {$y_tap - 0.3}] $x_stack [expr {$y_tap + 0.3}]
via metal2 via2 metal3 $x_stack $y_tap
top_stack $x_stack $y_tap
# top plates: C_T's strip rises from the stack, C_B's falls from it, C_K's leaves along the gap
rect metal6 [expr {$x_stack - 0.9}] $y_tap [expr {$x_stack + 0.9}] $cy_t
rect metal6 [expr {$x_stack - 0.9}] $cy_b [expr {$x_stack + 0.9}] $y_tap
rect metal6 [expr {$x_stack - 0.9}] [expr {$y_tap - 0.9}] [expr {$x_ck + 0.9}] [expr {$y_tap + 0.9}]
rect metal6 [expr {$x_ck - 0.9}] $y_ck [expr {$x_ck + 0.9}] $y_tap

# bottom plates: C_T's reaches the VMON track, C_B's the ring's right side, C_K's the top of R_K
set x_vmon [edge_x right]
set y_vmon [net_y 0 VMON]
via_stack metal3 metal5 $x_vmon $y_vmon
rect metal5 [expr {$x_vmon - 0.6}] [expr {$y_vmon - 1.0}] [expr {$x_cap + 1.0}] [expr {$y_vmon + 1.0}]
set y_vss [row_y 4]
via_stack metal1 metal5 $x_right $y_vss
rect metal5 [expr {$x_right - 0.6}] [expr {$y_vss - 1.0}] [expr {$x_cap + 1.0}] [expr {$y_vss + 1.0}]

# R_K: rhigh segments in series below C_K, joined in metal2 alternately at the bottom and the top
set rk [dict get $size RK]
set segments [dict get $rk segments]
set segment_l [expr {[dict get $rk l] / double($segments)}]
set head [expr {$segment_l / 2.0 + 0.24}]
set y_rk_pad [expr {$y_ck - [plate CK] - 2.5}]
set y_rk [expr {$y_rk_pad - $head}]
for {set i 0} {$i < $segments} {incr i} {
    set x [expr {$x_ck + 1.5 * $i}]
    place rhigh [list w [dict get $rk w] l $segment_l nx 1 guard 0 bar 0 doports 0] $x $y_rk
    if {$i < $segments - 1} {
        set y [expr {$i % 2 ? $y_rk + $head : $y_rk - $head}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 1.68}] [expr {$y + 0.18}]
    }
}
set x_kick [expr {$x_ck + 1.5 * ($segments - 1)}]
foreach x [list $x_ck $x_kick] {
    rect metal2 [expr {$x - 0.15}] $y_rk_pad [expr {$x + 0.15}] [expr {$y_rk_pad + 1.2}]
}
via_stack metal2 metal5 $x_ck [expr {$y_rk_pad + 1.2}]
rect metal5 [expr {$x_ck - 0.6}] [expr {$y_rk_pad + 0.6}] [expr {$x_ck + 0.6}] [expr {$y_ck - [plate CK] + 0.6}]
# the far end of R_K is KICK, on a metal3 tab
set y_kick [expr {$y_rk_pad + 1.2}]
via metal2 via2 metal3 $x_kick $y_kick
rect metal3 $x_kick [expr {$y_kick - 0.2}] [expr {$x_kick + 1.6}] [expr {$y_kick + 0.2}]

# PORTS
set port_place [dict create \
    VMON [list metal3 $x_right $y_vmon] BOR [list metal2 $x_mh [expr {$y_nh + $half_w + 1.7}]] \
    KICK [list metal3 [expr {$x_kick + 1.2}] $y_kick] VSS [list metal1 $x_right [expr {$y_vss + 2.0}]]]
dict for {key cols} $ladder_straps {
    lassign $key row side net
    if {![dict exists $port_place $net]} {
        dict set port_place $net [list metal2 [expr {[col_x [tcl::mathfunc::min {*}$cols]] + 2.0}] [pad_of [list $row 0 $side]]]
    }
}
set index 1
foreach net $ports {
    lassign [dict get $port_place $net] layer x y
    pin $net $index $layer $x $y
    incr index
}

write_gds
