# ARRAY
# Nine rows of 20 units with a dummy at both ends of every row. Row 4 holds the trim segments, each one placed
# symmetrically about the array's centre column, with TAP in the channel below it. R_T (T), R_B (B) and
# R_H (H) fill the other eight rows. R_H sits at the left end of row 3, so its lower pads reach the ring
# through the dummies' ties. The script checks the two legs' centroids at every trim code before it draws.
set pattern [dict create \
    0 TBTTTTBTTTBTTBTTBTTT \
    1 TTBTTTTTTBTTTTTBTTTT \
    2 TTBTBTTTTTBTTTBTTTBT \
    3 HHHBTTTTBTTTTBTTTTBT \
    5 TTTTTTTBTTTTTBTBTTTT \
    6 TTTBTTTTBTTTTTTTBTTT \
    7 TTBTTTBTTBTTTBTTTBTT \
    8 TTBTTTBTTTBTTTBTTTBT]
# Trim row: {col bit top_net bottom_net}. Bits 0 and 1 are parallel units, bits 3 and 4 series units, and
# the unit in column 10 is a dummy with both pads on s2, so the row is symmetric but for bit 2.
set trim {
    {3 4 t4_2 t4_3} {4 4 s4 t4_3} {5 3 s4 t3_1} {6 0 s1 TAP} {7 0 s1 TAP} {8 1 s1 s2} {9 2 s3 s2}
    {11 1 s1 s2} {12 0 s1 TAP} {13 0 s1 TAP} {14 3 s3 t3_1} {15 4 trim_top t4_1} {16 4 t4_2 t4_1}}
set trim_weight {0.0625 0.25 1 1 1}   ;# one unit's share of the leg's resistance, in units
# Each chain is a list of row passes {row direction entry}: the units of its letter in that row, left to
# right or right to left, the first entered from the top or bottom channel.
set chains [dict create \
    T {first VMON last trim_top passes {{0 left top} {1 right top} {8 left bottom} {7 right bottom} \
        {6 left bottom} {5 right bottom} {2 left top} {3 right top}}} \
    B {first TAP last NH passes {{5 right top} {6 left top} {7 right top} {8 left top} {0 right top} \
        {1 left top} {2 right top} {3 left top}}}]
# nets that leave the array: {channel end}, the end being a side, a switch node or the capacitor stack
set exits [dict create VMON {0 right} NH {3 mh} trim_top {4 node} s4 {4 node} s3 {4 node} s1 {4 node} \
    s2 {5 node} TAP {5 stack}]
set unit {w 3 l 7.7}
set dx 4.0              ;# unit pitch
set half_h 4.28         ;# unit centre to poly end
set pad_y 4.09          ;# unit centre to its end pads
set track_pitch 1.0
set margin 0.7          ;# poly end to the nearest track

# SIZES OUTSIDE THE ARRAY, as in the schematic
set size [dict create CT {w 36.5 l 36.5} CB {w 64.3 l 64.3} CK {w 2.6 l 2.6} RK {w 0.5 l 68 segments 4}]
set switch {w 7 l 0.45 nf 8 guard 0 topc 1 botc 0 viagate 0 doports 0}
set mh {w 10 l 0.45 nf 8 guard 0 topc 1 botc 0 viagate 0 doports 0}
# Driver rows top down, {name gate drain}, each a single device with its source on the rail at its right end.
set drivers_n {
    {MN0 TRIM0 g0} {MN1 TRIM1 g1} {MN2 TRIM2 g2} {MN3 TRIM3 g3} {MN4 trim4_n g4} {MN5 TRIM4 trim4_n}
    {MD0 VBN TRIM0} {MD1 VBN TRIM1} {MD2 VBN TRIM2} {MD3 VBN TRIM3} {MD4 VBN TRIM4}}
set drivers_p {{MP0 TRIM0 g0} {MP1 TRIM1 g1} {MP2 TRIM2 g2} {MP3 TRIM3 g3} {MP4 trim4_n g4} {MP5 TRIM4 trim4_n}}
set ports {VMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BOR KICK VDD VBN VSS TAP}

# DRAWING HELPERS
set top_cell divider_io
source [file join [file dirname [info script]] draw.tcl]

load divider_io -quiet
tech unlock *
units microns

# UNITS AND NETS
# A pin is {row col side}; a unit's top pin faces channel row, its bottom pin channel row + 1.
proc col_x {col} { global dx; return [expr {$col * $dx}] }
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
proc channel_of {row side} { return [expr {$side eq "top" ? $row : $row + 1}] }

set units {}     ;# {row col letter weight}
dict for {row letters} $pattern {
    for {set col 0} {$col < 20} {incr col} {
        set letter [string index $letters $col]
        lappend units [list $row $col $letter [expr {$letter eq "H" ? 1 / 9.0 : 1.0}]]
    }
}

set pins {}      ;# net -> pins
dict for {name chain} $chains {
    set order {}
    foreach pass [dict get $chain passes] {
        lassign $pass row direction side
        set cols {}
        for {set col 0} {$col < 20} {incr col} {
            if {[string index [dict get $pattern $row] $col] eq $name} { lappend cols $col }
        }
        if {$direction eq "left"} { set cols [lreverse $cols] }
        foreach col $cols { lappend order [list $row $col $side]; set side [other $side] }
    }
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $order $i] row col side
        set from [expr {$i == 0 ? [dict get $chain first] : "$name$i"}]
        set to [expr {$i == $count - 1 ? [dict get $chain last] : "$name[expr {$i + 1}]"}]
        dict lappend pins $from [list $row $col $side]
        dict lappend pins $to [list $row $col [other $side]]
    }
}
foreach segment $trim {
    lassign $segment col bit top bottom
    dict lappend pins $top [list 4 $col top]
    dict lappend pins $bottom [list 4 $col bottom]
}
dict lappend pins s2 {4 10 bottom}
foreach item $units {
    lassign $item row col letter
    if {$letter eq "H"} { dict lappend pins NH [list $row $col top] }
}

# ROUTES
# A run is a net's pins side by side on one side of a row, strapped at the pads. A net with more than one
# run, or one that leaves the array, takes a metal3 track in each channel it reaches, with one stub for each
# run, and goes from channel to channel on a metal4 spine beside the array.
proc runs_of {list} {
    set groups {}
    foreach pin [lsort -integer -index 1 $list] { lassign $pin row col side; dict lappend groups [list $row $side] $col }
    set runs {}
    dict for {key cols} $groups {
        lassign $key row side
        set first [lindex $cols 0]
        set last $first
        foreach col [concat [lrange $cols 1 end] end] {
            if {$col ne "end" && $col == $last + 1} { set last $col; continue }
            lappend runs [list $row $side $first $last]
            set first $col
            set last $col
        }
    }
    return $runs
}
proc stub_x {row col side} { return [expr {[col_x $col] + ($side eq "top" ? 0.7 : -0.7)}] }

set straps {}
set stubs {}     ;# net -> {channel x pad_row side}
set spans {}     ;# channel -> list of {net x...}
set spines {}    ;# net -> {side index channels}
set spine_count [dict create left 0 right 0]
dict for {net list} $pins {
    set runs [runs_of $list]
    foreach run $runs {
        lassign $run row side first last
        if {$last > $first} { lappend straps $run }
    }
    if {[llength $runs] == 1 && ![dict exists $exits $net]} continue
    set xs [dict create]
    foreach run $runs {
        lassign $run row side first
        set chan [channel_of $row $side]
        set x [stub_x $row $first $side]
        dict lappend xs $chan $x
        dict lappend stubs $net [list $chan $x $row $side]
    }
    if {[dict exists $exits $net]} {
        lassign [dict get $exits $net] chan end
        dict lappend xs $chan $end
    }
    if {[dict size $xs] > 1} {
        set mean 0.0
        foreach pin $list { set mean [expr {$mean + [lindex $pin 1] / double([llength $list])}] }
        set edge [expr {$mean < 9.5 ? "left" : "right"}]
        dict set spines $net [list $edge [dict get $spine_count $edge] [dict keys $xs]]
        dict incr spine_count $edge
        foreach chan [dict keys $xs] { dict lappend xs $chan $edge }
    }
    dict for {chan list_x} $xs { dict lappend spans $chan [list $net $list_x] }
}

# x of the ring, the spines, the switch column, the drivers and the capacitors
set x_left [expr {[col_x -1] - 3.5}]
set x_right [expr {[col_x 20] + 3.5}]
proc spine_x {edge k} {
    global x_left x_right
    return [expr {$edge eq "left" ? $x_left - 1.5 - $k : $x_right + 1.5 + $k}]
}
set edge_left [expr {[spine_x left [dict get $spine_count left]] - 1.0}]
set edge_right [expr {[spine_x right [dict get $spine_count right]] + 1.0}]
set nodes {TAP s1 s2 s3 s4 trim_top}    ;# switch nodes, bottom up
# s1 and s2 stand nearest the switches, so the bars of MS1, which lie level with channel 4, cross no track
set x_node [dict create]
foreach net {trim_top s4 s3 s1 s2} { dict set x_node $net [expr {$edge_right + [dict size $x_node]}] }
set x_tapcol [expr {$edge_right + [dict size $x_node] + 1.5}]
set x_sw [expr {$x_tapcol + 5.5}]
set x_g [lmap k {0 1 2 3 4} {expr {$x_sw + 5.0 + $k}}]
set x_drv [expr {[lindex $x_g 0] - 4.5}]
set x_cap [expr {$x_drv + 14.0}]
set x_stack [expr {$x_cap - 2.0}]
set x_mh [expr {$edge_left - 4.5}]
proc resolve {net value} {
    global spines x_node x_stack x_mh edge_left edge_right
    switch -- $value {
        left - right {
            if {[dict exists $spines $net] && [lindex [dict get $spines $net] 0] eq $value} {
                return [spine_x $value [lindex [dict get $spines $net] 1]]
            }
            return [expr {$value eq "left" ? $edge_left : $edge_right}]
        }
        node { return [dict get $x_node $net] }
        stack { return $x_stack }
        mh { return [expr {$x_mh - 2.49}] }
    }
    return $value
}

# tracks: greedy, leftmost first, in each channel
set tracks {}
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
# channel heights, equal in each pair about row 4
proc channel_h {chan} {
    global track_count margin track_pitch
    set count 1
    foreach c [list $chan [expr {9 - $chan}]] {
        if {[dict exists $track_count $c]} { set count [expr {max($count, [dict get $track_count $c])}] }
    }
    return [expr {2 * $margin + ($count - 1) * $track_pitch}]
}
set row_y(4) 0.0
for {set row 3} {$row >= 0} {incr row -1} { set row_y($row) [expr {$row_y([expr {$row + 1}]) + 2 * $half_h + [channel_h [expr {$row + 1}]]}] }
for {set row 5} {$row <= 8} {incr row} { set row_y($row) [expr {$row_y([expr {$row - 1}]) - 2 * $half_h - [channel_h $row]}] }
proc row_y {row} { global row_y; return $row_y($row) }
proc pad_of {row side} { global pad_y; return [expr {[row_y $row] + ($side eq "top" ? $pad_y : -$pad_y)}] }
proc track_y {chan index} {
    global half_h margin track_pitch
    if {$chan == 0} { return [expr {[row_y 0] + $half_h + $margin + $index * $track_pitch}] }
    return [expr {[row_y [expr {$chan - 1}]] - $half_h - $margin - $index * $track_pitch}]
}
proc net_y {chan net} { global tracks; return [track_y $chan [lindex [dict get $tracks $chan $net] 0]] }

# CENTROIDS
# A trim segment is in the top leg while its switch is open: bits 0 to 3 when set, bit 4 when clear.
proc leg_error {code mh_on} {
    global units trim trim_weight
    set sums [dict create top {0 0 0} bottom {0 0 0}]
    set items {}
    foreach item $units {
        lassign $item row col letter weight
        if {$letter eq "H" && $mh_on} continue
        lappend items [list [expr {$letter eq "T" ? "top" : "bottom"}] $row $col $weight]
    }
    set bits [expr {$code & 31}]
    foreach segment $trim {
        lassign $segment col bit
        set set_bit [expr {($bits >> $bit) & 1}]
        if {$set_bit != ($bit == 4)} { lappend items [list top 4 $col [lindex $trim_weight $bit]] }
    }
    foreach item $items {
        lassign $item leg row col weight
        lassign [dict get $sums $leg] w x y
        dict set sums $leg [list [expr {$w + $weight}] [expr {$x + $weight * [col_x [expr {$col - 9.5}]]}] [expr {$y + $weight * [row_y $row]}]]
    }
    lassign [dict get $sums top] wt xt yt
    lassign [dict get $sums bottom] wb xb yb
    return [list [expr {$xt / $wt - $xb / $wb}] [expr {$yt / $wt - $yb / $wb}]]
}
set worst [dict create 0 {0 0} 1 {0 0}]
for {set code -16} {$code < 16} {incr code} {
    foreach mh_on {0 1} {
        lassign [leg_error $code $mh_on] ex ey
        lassign [dict get $worst $mh_on] wx wy
        dict set worst $mh_on [list [expr {max($wx, abs($ex))}] [expr {max($wy, abs($ey))}]]
    }
}
lassign [dict get $worst 0] off_x off_y
lassign [dict get $worst 1] on_x on_y
# falling-trip shift at the pin for a gradient of 1 % per 100 um, from the error with M_H off
set shift [expr {2.90e6 * (1 - 0.207) * 1e-4 * max($off_x, $off_y)}]
puts [format "divider_io: centroids of the legs differ by at most %.3f um in x and %.3f um in y with M_H off, %.3f and %.3f with M_H on; a gradient of 1 %% per 100 um moves the falling trip by %.0f uV" \
    $off_x $off_y $on_x $on_y $shift]
if {max($off_x, $off_y) > 0.15 || max($on_x, $on_y) > 0.5} {
    error "divider_io: the interleave pattern does not centre the two legs"
}

set y_top [expr {[track_y 0 [expr {[dict get $track_count 0] - 1}]] + 1.5}]
set y_bottom [expr {[track_y 9 [expr {[dict get $track_count 9] - 1}]] - 1.5}]

# DRAWING THE ARRAY
set rhigh [dict merge $unit {nx 1 guard 0 bar 0 doports 0}]
for {set row 0} {$row < 9} {incr row} {
    for {set col -1} {$col <= 20} {incr col} { place rhigh $rhigh [col_x $col] [row_y $row] }
}
foreach run $straps {
    lassign $run row side first last
    set y [pad_of $row $side]
    rect metal2 [expr {[col_x $first] - 1.43}] [expr {$y - 0.185}] [expr {[col_x $last] + 1.43}] [expr {$y + 0.185}]
}
# the trim row's dummy in column 10 is shorted across its body
rect metal2 [expr {[col_x 10] - 0.3}] [pad_of 4 bottom] [expr {[col_x 10] + 0.3}] [pad_of 4 top]
dict for {net list} $stubs {
    foreach stub $list {
        lassign $stub chan x row side
        set y [net_y $chan $net]
        rect metal2 [expr {$x - 0.15}] [pad_of $row $side] [expr {$x + 0.15}] $y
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

# SUBSTRATE RING ON VSS
# Every dummy's pads are tied to it in metal1, and so are R_H's lower pads, which sit beside the row-end dummy.
tap_strip [expr {$x_left - 0.5}] [expr {$y_top - 0.5}] [expr {$x_right + 0.5}] [expr {$y_top + 0.5}]
tap_strip [expr {$x_left - 0.5}] [expr {$y_bottom - 0.5}] [expr {$x_right + 0.5}] [expr {$y_bottom + 0.5}]
foreach x [list $x_left $x_right] { tap_strip [expr {$x - 0.5}] [expr {$y_bottom + 0.5}] [expr {$x + 0.5}] [expr {$y_top - 0.5}] }
for {set row 0} {$row < 9} {incr row} {
    foreach side {top bottom} {
        set inner [list -1 20]
        if {$row == 4} { set inner {2 17} }
        if {$row == 3 && $side eq "bottom"} { set inner {2 20} }
        set y [pad_of $row $side]
        rect metal1 $x_left [expr {$y - 0.15}] [col_x [lindex $inner 0]] [expr {$y + 0.15}]
        rect metal1 [col_x [lindex $inner 1]] [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
    }
}

# TRIM SWITCHES
# A column right of the array, MS0 at the bottom with its lower bar on the TAP track. Each switch joins the
# node below it on its even stripes and the node above on its odd stripes, and each node reaches its track
# on a metal4 line. Gates leave to the right on metal1.
set y_tap [net_y 5 TAP]
set switch_pitch 9.5
set node_ys [dict create]
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$y_tap + 1.5 + $k * $switch_pitch}]
    place sg13_hv_nmos $switch $x_sw $y
    foreach net [lrange $nodes $k [expr {$k + 1}]] parity {0 1} bar_y [list [expr {$y - 1.5}] [expr {$y + 1.5}]] {
        for {set j $parity} {$j <= 8} {incr j 2} { via metal2 via2 metal3 [expr {$x_sw - 3.32 + 0.83 * $j}] $bar_y }
        if {$net ne "TAP"} {
            rect metal3 [dict get $x_node $net] [expr {$bar_y - 0.2}] [expr {$x_sw - 3.32 + 0.83 * (8 - $parity)}] [expr {$bar_y + 0.2}]
            dict lappend node_ys $net $bar_y
        }
    }
    set x_gate [lindex $x_g $k]
    rect metal1 [expr {$x_sw - 3.11}] [expr {$y + 3.545}] [expr {$x_gate + 0.2}] [expr {$y + 3.845}]
    via_stack metal1 metal4 $x_gate [expr {$y + 3.695}]
    dict set gate_y $k [expr {$y + 3.695}]
}
dict for {net x} $x_node {
    set chan [expr {$net eq "s2" ? 5 : 4}]
    set ys [concat [dict get $node_ys $net] [net_y $chan $net]]
    rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via metal3 via3 metal4 $x $y }
}
set y_sw_top [expr {$y_tap + 1.5 + 4 * $switch_pitch + 5.0}]

# DRIVERS
# Below the TAP track: NMOS rows under a substrate tie, PMOS rows in one well at the bottom with its VDD tie.
# Every row is one device with its drain at the left end and its source on the rail at the right end. Nets
# run down the block on metal3, and the gate tracks stand at the x of the switches' gate lines.
set track_x [dict create]
foreach net {VBN TRIM0 TRIM1 TRIM2 TRIM3 trim4_n TRIM4} k {0 1 2 3 4 5 6} { dict set track_x $net [expr {$x_drv - 8.0 + $k}] }
foreach k {0 1 2 3 4} { dict set track_x g$k [lindex $x_g $k] }
set x_rail [expr {$x_drv + 10.19}]
set y_ptap [expr {$y_tap - 4.5}]
set track_ends [dict create]
proc driver_row {type device y} {
    global x_drv x_rail track_x track_ends
    lassign $device name gate drain
    set short [expr {$name in {MN5 MP5}}]
    set l [expr {$short ? 0.45 : 20}]
    set x [expr {$short ? [dict get $track_x $gate] : $x_drv}]
    place sg13_hv_$type [list w 0.5 l $l nf 1 guard 0 topc 1 botc 0 viagate 0 doports 0] $x $y
    set half [expr {$l / 2.0 + 0.19}]
    set y_sd [expr {$y - 0.095}]
    via_stack metal1 metal3 [dict get $track_x $gate] [expr {$y + ($short ? 0.6 : 0.475)}]
    rect metal1 [expr {$x - $half}] [expr {$y_sd - 0.15}] [dict get $track_x $drain] [expr {$y_sd + 0.15}]
    via_stack metal1 metal3 [dict get $track_x $drain] $y_sd
    # the generator's terminal pads on metal2 are under the minimum area where nothing else covers them
    set x_pad [expr {$short ? [dict get $track_x $drain] : $x - $half - 0.2}]
    rect metal2 $x_pad [expr {$y_sd - 0.22}] [expr {$x - $half + 0.2}] [expr {$y_sd + 0.22}]
    if {$short} {
        rect metal2 [expr {$x + $half - 0.2}] [expr {$y_sd - 0.22}] [expr {$x + $half + 0.2}] [expr {$y_sd + 0.22}]
        rect metal1 [expr {$x + $half}] [expr {$y_sd - 0.15}] $x_rail [expr {$y_sd + 0.15}]
        via metal1 via1 metal2 $x_rail $y_sd
    }
    foreach net [list $gate $drain] { dict lappend track_ends $net $y }
}
set y $y_ptap
foreach device $drivers_n { set y [expr {$y - 2.0}]; driver_row nmos $device $y }
set y_ptap2 [expr {$y - 2.0}]
set y_well [expr {$y_ptap2 - 2.0}]
set y [expr {$y_well - 1.5}]
foreach device $drivers_p { driver_row pmos $device $y; set y [expr {$y - 2.0}] }
set y_ntap $y
set y_block [expr {$y_ntap - 1.5}]
foreach y_tie [list $y_ptap $y_ptap2] {
    tap_strip [expr {$x_drv - 10.5}] [expr {$y_tie - 0.5}] [expr {$x_drv + 10.5}] [expr {$y_tie + 0.5}]
    via metal1 via1 metal2 $x_rail $y_tie
}
rect metal2 [expr {$x_rail - 0.15}] $y_ptap2 [expr {$x_rail + 0.15}] $y_ptap
rect nwell [expr {$x_drv - 11.6}] $y_well [expr {$x_drv + 11.6}] [expr {$y_ntap - 1.2}]
tap n [expr {$x_drv - 10.5}] [expr {$y_ntap - 0.5}] [expr {$x_drv + 10.5}] [expr {$y_ntap + 0.5}]
via metal1 via1 metal2 $x_rail $y_ntap
rect metal2 [expr {$x_rail - 0.15}] $y_ntap [expr {$x_rail + 0.15}] [expr {$y_well - 1.4}]
# gate lines down from the switches, and every track from its top to the block's lower edge or its last device
dict for {net x} $track_x {
    set ys [dict get $track_ends $net]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
    set bottom [expr {[string match g* $net] ? [tcl::mathfunc::min {*}$ys] - 0.095 : $y_block}]
    if {[string match g* $net]} {
        set top [expr {$y_ptap + 1.0}]
        set k [string index $net 1]
        rect metal4 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [dict get $gate_y $k]
        via metal3 via3 metal4 $x $top
    }
    rect metal3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}
# the switches' substrate tie runs up beside them from the block's tie and meets the ring above them
tap_strip [expr {$x_tapcol - 0.5}] [expr {$y_ptap + 0.5}] [expr {$x_tapcol + 0.5}] $y_sw_top
rect metal1 $x_right [expr {$y_sw_top - 0.3}] [expr {$x_tapcol + 0.3}] [expr {$y_sw_top + 0.3}]

# M_H
# Left of the spines, its drains under the NH track, its sources on a tie strip joined to the ring.
set y_nh [net_y 3 NH]
set y_mh [expr {$y_nh - 2.0}]
place sg13_hv_nmos $mh $x_mh $y_mh
for {set j 1} {$j <= 7} {incr j 2} { via metal2 via2 metal3 [expr {$x_mh - 3.32 + 0.83 * $j}] $y_nh }
set y_mh_tie [expr {$y_mh - 7.0}]
for {set j 0} {$j <= 8} {incr j 2} {
    set x [expr {$x_mh - 3.32 + 0.83 * $j}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_mh_tie - 0.3}] [expr {$x + 0.15}] [expr {$y_mh - 5.0}]
}
tap_strip [expr {$x_mh - 4.0}] [expr {$y_mh_tie - 0.5}] [expr {$x_left - 0.5}] [expr {$y_mh_tie + 0.5}]
rect metal1 [expr {$x_mh - 3.11}] [expr {$y_mh + 5.045}] [expr {$x_mh + 3.11}] [expr {$y_mh + 5.345}]
rect metal1 [expr {$x_mh - 0.3}] [expr {$y_mh + 5.045}] [expr {$x_mh + 0.3}] [expr {$y_mh + 6.2}]
via metal1 via1 metal2 $x_mh [expr {$y_mh + 6.0}]
rect metal2 [expr {$x_mh - 0.3}] [expr {$y_mh + 5.8}] [expr {$x_mh + 0.3}] [expr {$y_mh + 7.0}]

# CAPACITORS
# C_T at the top right, C_B under it, C_K and R_K right of C_T. Every top plate is TAP: the TAP track rises to
# TopMetal1 at the stack left of C_B and reaches the plates on TopMetal1.
proc plate {name} { global size; return [expr {[dict get $size $name w] / 2.0 + 0.6}] }
set cx_t [expr {$x_cap + [plate CT]}]
set cy_t [expr {$y_top + 0.5 - [plate CT]}]
set cx_b [expr {$x_cap + [plate CB]}]
set cy_b [expr {$cy_t - [plate CT] - 2.0 - [plate CB]}]
set cx_k [expr {$x_cap + 2 * [plate CT] + 3.0 + [plate CK]}]
set cy_k [expr {$cy_t + [plate CT] - [plate CK]}]
foreach name {CT CB CK} cx [list $cx_t $cx_b $cx_k] cy [list $cy_t $cy_b $cy_k] {
    place cap_cmim [list w [dict get $size $name w] l [dict get $size $name l] doports 0] $cx $cy
}
top_stack $x_stack $y_tap
rect metal6 [expr {$x_stack - 0.9}] [expr {$y_tap - 0.9}] [expr {$cx_t + 0.9}] [expr {$y_tap + 0.9}]
rect metal6 [expr {$cx_t - 0.9}] $y_tap [expr {$cx_t + 0.9}] $cy_k
rect metal6 $cx_t [expr {$cy_k - 0.9}] [expr {$cx_k + 0.9}] [expr {$cy_k + 0.9}]

# bottom plates: C_T's reaches the VMON track, C_B's the ring's right side at row 7
set y_vmon [net_y 0 VMON]
via_stack metal3 metal5 $edge_right $y_vmon
rect metal5 [expr {$edge_right - 0.6}] [expr {$y_vmon - 1.0}] [expr {$x_cap + 1.0}] [expr {$y_vmon + 1.0}]
set y_vss [row_y 7]
via_stack metal1 metal5 $x_right $y_vss
rect metal5 [expr {$x_right - 0.6}] [expr {$y_vss - 1.0}] [expr {$x_cap + 1.0}] [expr {$y_vss + 1.0}]

# R_K: rhigh segments in series below C_K, joined in metal2 alternately at the bottom and the top
set rk [dict get $size RK]
set segments [dict get $rk segments]
set segment_l [expr {[dict get $rk l] / double($segments)}]
set head [expr {$segment_l / 2.0 + 0.24}]
set y_rk_pad [expr {$cy_k - [plate CK] - 2.5}]
set y_rk [expr {$y_rk_pad - $head}]
for {set i 0} {$i < $segments} {incr i} {
    set x [expr {$cx_k + 1.5 * $i}]
    place rhigh [list w [dict get $rk w] l $segment_l nx 1 guard 0 bar 0 doports 0] $x $y_rk
    if {$i < $segments - 1} {
        set y [expr {$i % 2 ? $y_rk + $head : $y_rk - $head}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 1.68}] [expr {$y + 0.18}]
    }
}
set x_kick [expr {$cx_k + 1.5 * ($segments - 1)}]
foreach x [list $cx_k $x_kick] {
    rect metal2 [expr {$x - 0.15}] $y_rk_pad [expr {$x + 0.15}] [expr {$y_rk_pad + 1.2}]
}
via_stack metal2 metal5 $cx_k [expr {$y_rk_pad + 1.2}]
rect metal5 [expr {$cx_k - 0.6}] [expr {$y_rk_pad + 0.6}] [expr {$cx_k + 0.6}] [expr {$cy_k - [plate CK] + 0.6}]
set y_kick [expr {$y_rk_pad + 1.2}]
via metal2 via2 metal3 $x_kick $y_kick
rect metal3 $x_kick [expr {$y_kick - 0.2}] [expr {$x_kick + 1.6}] [expr {$y_kick + 0.2}]

# PORTS
set port_place [dict create \
    VMON [list metal3 $edge_right $y_vmon] BOR [list metal2 $x_mh [expr {$y_mh + 6.7}]] \
    KICK [list metal3 [expr {$x_kick + 1.2}] $y_kick] VDD [list metal2 $x_rail [expr {$y_ntap + 1.0}]] \
    VSS [list metal1 $x_right [expr {$y_vss + 2.0}]] TAP [list metal3 [expr {$x_stack - 2.0}] $y_tap]]
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN} {
    dict set port_place $net [list metal3 [dict get $track_x $net] [expr {$y_block + 0.2}]]
}
set index 1
foreach net $ports {
    lassign [dict get $port_place $net] layer x y
    pin $net $index $layer $x $y
    incr index
}

write_gds
