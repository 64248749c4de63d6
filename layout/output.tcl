# SIZES
# type w l nf, with w per finger as the generators take it, and the nets drain gate source as in the schematic
set size [dict create \
    M1  {p 2 0.45 1}   M2  {p 2 0.45 1}   M3  {n 1 0.45 1}   M4  {n 1 0.45 1} \
    M5  {p 1 4 1}      M6  {n 1 4 1}      M7  {p 2 0.45 1}   M8  {n 1 0.45 1} \
    M9  {p 2 0.45 2}   M10 {p 2 0.45 2}   M11 {n 1 0.45 1}   M12 {n 1 0.45 1} \
    M13 {p 2 0.45 1}   M14 {n 1 0.45 1}   M15 {p 3 0.45 2}   M16 {n 3 0.45 1} \
    M17 {p 2 0.45 1}   M18 {n 1 0.45 1}   M19 {p 1 0.45 1}   M20 {n 0.5 0.45 1} \
    M21 {p 2 0.45 1}   M22 {n 1 0.45 1}   M24 {n 1 0.45 1}   M25 {p 2 0.45 1} \
    M26 {n 1 0.45 1}   M27 {p 1 1 1}      M29 {p 0.5 2 1}    M30 {p 1 16 1} \
    M31 {n 1 4 1}      M32 {n 1 4 1}      M33 {n 1 0.45 1} \
    C8  {w 9 l 9}      C9  {w 20 l 20} \
]
# series units of the long devices, each w=0.3u l=15u
set stacks [dict create \
    M23 {units 7 first TIMER last VDD chain TIMER_CHAIN} \
    M28 {units 10 first HELD last VDD chain HELD_CHAIN} \
]

# NETS
set nets [dict create \
    M1  {UPPER IN VDD}               M2  {TRIGGER IN UPPER}           M3  {TRIGGER IN LOWER} \
    M4  {LOWER IN VSS}               M5  {VSS TRIGGER UPPER}          M6  {VDD TRIGGER LOWER} \
    M7  {HOLD PGOOD VDD}             M8  {HOLD PGOOD VSS}             M9  {SERIES HOLD VDD} \
    M10 {GOOD TRIGGER_DELAYED SERIES} M11 {GOOD TRIGGER_DELAYED VSS}  M12 {GOOD HOLD VSS} \
    M13 {DRIVE GOOD VDD}             M14 {DRIVE GOOD VSS}             M15 {NBOR DRIVE VDD} \
    M16 {NBOR DRIVE VSS}             M17 {BOR GOOD VDD}               M18 {BOR GOOD VSS} \
    M19 {KICK_DRIVE GOOD VDD}        M20 {KICK_DRIVE GOOD VSS}        M21 {KICK KICK_DRIVE VDD} \
    M22 {KICK KICK_DRIVE VSS}        M24 {TIMER TRIGGER VSS}          M25 {TRIGGER_DELAYED TIMER VDD} \
    M26 {TRIGGER_DELAYED TIMER VSS}  M27 {HELD HELD VDD}              M29 {FALL VDD HELD} \
    M30 {SINK VBP VDD}               M31 {SINK SINK VSS}              M32 {FALL SINK VSS} \
    M33 {TIMER FALL VSS} \
]

# left to right, PMOS in the upper row and NMOS in the lower, never at the same x
set order {M7 M8 M1 M3 M2 M4 M5 M6 M24 M25 M26 M9 M11 M10 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22
    M30 M31 M32 M33}
set held_order {M27 M29}

# Ports on the sides take fixed channel tracks three pitches apart, so that each pad keeps 1.5 um clear.
# FALL is held low by an eighth of a unit and TIMER charges from 0.3 uA, so both run at the bottom of the
# channel between quiet tracks. In the first layout a KICK edge on the next track coupled 0.6 V into FALL.
set port_track [dict create NBOR 0 BOR 3 KICK 6 VBP 9 IN 1 PGOOD 4]
set quiet_track [dict create VDD 10 TIMER 11 VSS 12 FALL 13]
set free_tracks {0 1 2 3 4 5 6 7 8 9}
set left_ports {IN PGOOD}
set ports {VDD VSS IN PGOOD NBOR BOR KICK VBP}

set gap 1.0             ;# thick-oxide edge to edge between neighbours
set pitch 1.0           ;# channel track pitch
set stack_pitch 1.8     ;# series units, centre to centre
set rail_h 2.4          ;# supply rails on metal3

# DRAWING HELPERS
set top_cell output
source [file join [file dirname [info script]] draw.tcl]

load output -quiet
tech unlock *
units microns

# half width of a device's thick oxide, and the x of its drain and source stripes
proc half_width {l nf} { return [expr {$nf == 1 ? $l / 2.0 + 0.61 : $l + 0.8}] }
proc terminals {x l nf} {
    set step [expr {$l / 2.0 + 0.19}]
    if {$nf == 1} { return [list [list D [expr {$x - $step}]] [list S [expr {$x + $step}]]] }
    set outer [expr {2 * $step}]
    return [list [list S [expr {$x - $outer}]] [list D $x] [list S [expr {$x + $outer}]]]
}

# COORDINATES
# y = 0 is the top edge. Gate heads of the upper row face the VDD rail, those of the lower row the VSS rail.
set y_vdd [expr {-$rail_h / 2.0}]
set head_p [expr {$y_vdd - 2.6}]
set stubs {}     ;# {net layer x y_from}, metal2 for drains and sources and metal4 for gates
proc stub {net layer x y} { global stubs; lappend stubs [list $net $layer $x $y] }

# SPINES, LEFT
# VDD and VSS reach their rails on metal4, clear of the IN and PGOOD pads at x = 0 to 1.
set x_spine [dict create VDD_left 3.0 VSS_left 4.0]
set x 5.0

# UPPER ROW, PMOS
proc draw_p {name x} {
    global size nets head_p
    lassign [dict get $size $name] type w l nf
    lassign [dict get $nets $name] drain gate source
    set y [expr {$head_p - $w / 2.0 - 0.125}]
    place sg13_hv_pmos [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0 doports 0] $x $y
    foreach item [terminals $x $l $nf] {
        lassign $item terminal xt
        stub [expr {$terminal eq "D" ? $drain : $source}] metal2 $xt $y
    }
    gate_up $x $l $nf $head_p
    stub $gate metal4 $x [expr {$head_p + 0.6}]
    return [expr {$y - $w / 2.0 - 0.5}]
}

proc gate_up {x l nf head} {
    set reach [expr {$nf == 1 ? 0.205 : $l / 2.0 + 0.395}]
    rect metal1 [expr {$x - $reach}] [expr {$head - 0.08}] [expr {$x + $reach}] [expr {$head + 0.08}]
    rect metal1 [expr {$x - 0.15}] $head [expr {$x + 0.15}] [expr {$head + 0.6}]
    via_stack metal1 metal4 $x [expr {$head + 0.6}]
}

proc gate_down {x l nf head} {
    set reach [expr {$nf == 1 ? 0.205 : $l / 2.0 + 0.395}]
    rect metal1 [expr {$x - $reach}] [expr {$head - 0.08}] [expr {$x + $reach}] [expr {$head + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$head - 0.6}] [expr {$x + 0.15}] $head
    via_stack metal1 metal4 $x [expr {$head - 0.6}]
}

# SHORT DEVICES
# The lower row is placed once the channel is known, so its devices and stubs are only recorded here.
set lower {}
set p_left {}
set upper_bottom 0
foreach name $order {
    lassign [dict get $size $name] type w l nf
    set half [half_width $l $nf]
    set xc [expr {$x + $half}]
    if {$type eq "p"} {
        if {$p_left eq ""} { set p_left [expr {$x - 1.0}] }
        set upper_bottom [expr {min($upper_bottom, [draw_p $name $xc])}]
    } else {
        lappend lower [list $name $xc]
        lassign [dict get $nets $name] drain gate source
        foreach term [terminals $xc $l $nf] {
            lassign $term terminal xt
            stub [expr {$terminal eq "D" ? $drain : $source}] metal2 $xt [list lower $w]
        }
        stub $gate metal4 $xc [list lower_gate]
    }
    set x [expr {$xc + $half + $gap}]
}

# SPINES, RIGHT
dict set x_spine VDD_right [expr {$x + 0.5}]
dict set x_spine VSS_right [expr {$x + 1.5}]
set x [expr {$x + 3.0}]

# SERIES UNITS
# A stack of units, the lowest at y_low, joined at alternate ends in metal2. Every gate head is on VSS and is
# strapped by a metal1 bar at the centre, which leaves at the bottom on metal4. The lowest unit's drain end
# carries the first net down into the channel, and the top unit's free end carries VDD up to the rail.
proc stack {name cx} {
    global stacks stack_pitch head_p y_vdd
    set units [dict get $stacks $name units]
    set y_top [expr {$head_p - 0.275}]
    set y_low [expr {$y_top - ($units - 1) * $stack_pitch}]
    set end [expr {15 / 2.0 + 0.19}]
    for {set k 0} {$k < $units} {incr k} {
        set y [expr {$y_low + $k * $stack_pitch}]
        place sg13_hv_pmos {w 0.3 l 15 nf 1 guard 0 topc 1 botc 0 viagate 0 doports 0} $cx $y
        # the generator's end pads are under the metal1 area, so each grows downwards, away from the gate head
        foreach xe [list [expr {$cx - $end}] [expr {$cx + $end}]] {
            rect metal1 [expr {$xe - 0.15}] [expr {$y - 0.45}] [expr {$xe + 0.15}] [expr {$y + 0.01}]
        }
        if {$k < $units - 1} {
            set xj [expr {$k % 2 ? $cx - $end : $cx + $end}]
            rect metal2 [expr {$xj - 0.1}] [expr {$y - 0.1}] [expr {$xj + 0.1}] [expr {$y + $stack_pitch - 0.1}]
        }
    }
    stub [dict get $stacks $name first] metal2 [expr {$cx - $end}] $y_low
    set x_last [expr {$units % 2 ? $cx + $end : $cx - $end}]
    rect metal2 [expr {$x_last - 0.1}] $y_top [expr {$x_last + 0.1}] $y_vdd
    via metal2 via2 metal3 $x_last $y_vdd
    set y_bar [expr {$y_low - 0.9}]
    rect metal1 [expr {$cx - 0.15}] $y_bar [expr {$cx + 0.15}] [expr {$head_p + 0.08}]
    via_stack metal1 metal4 $cx $y_bar
    return $y_bar
}

# capacitor over a stack, its top plate out to a via stack at x_top and its bottom plate down a metal5 tab at cx
proc mim {name cx x_top} {
    global size
    set w [dict get $size $name w]
    set half [expr {$w / 2.0 + 0.6}]
    set cy [expr {-0.3 - $half}]
    place cap_cmim [list w $w l [dict get $size $name l] doports 0] $cx $cy
    top_stack $x_top $cy
    rect metal6 [expr {$x_top - 0.9}] [expr {$cy - 0.9}] $cx [expr {$cy + 0.9}]
    set y_tab [expr {$cy - $half - 0.8}]
    rect metal5 [expr {$cx - 0.5}] [expr {$y_tab - 0.3}] [expr {$cx + 0.5}] [expr {$cy - $half + 0.1}]
    via metal4 via4 metal5 $cx $y_tab
    return [list $cy $y_tab]
}

# DELAY: M23 UNDER C8
set stack_half [half_width 15 1]
set cx8 [expr {$x + $stack_half}]
set y_bar8 [stack M23 $cx8]
set x_top8 [expr {$cx8 - [dict get $size C8 w] / 2.0 - 1.8}]
lassign [mim C8 $cx8 $x_top8] cy8 y_tab8
stub TIMER metal4 $x_top8 $cy8
stub VSS metal4 $cx8 [expr {max($y_bar8, $y_tab8)}]
set vdd_well_right [expr {$cx8 + $stack_half + 1.1}]
set y_stack8 [expr {$y_bar8 - 0.2}]

# HELD SUPPLY: M27, M29 AND M28 UNDER C9, IN A WELL OF THEIR OWN
# The well sits on HELD, which carries C9 and moves only with the supply, so its junction, which the
# extraction leaves out, adds to a node that is quiet and already 0.6 pF.
set held_left [expr {$vdd_well_right + 3.0}]
set x [expr {$held_left + 1.0}]
foreach name $held_order {
    lassign [dict get $size $name] type w l nf
    set half [half_width $l $nf]
    set xc [expr {$x + $half}]
    set upper_bottom [expr {min($upper_bottom, [draw_p $name $xc])}]
    set x [expr {$xc + $half + $gap}]
}
set x_tie [expr {$x + 0.5}]
set cx9 [expr {$x_tie + 0.5 + $gap + $stack_half}]
set y_bar9 [stack M28 $cx9]
set x_top9 [expr {$cx9 - [dict get $size C9 w] / 2.0 - 1.8}]
lassign [mim C9 $cx9 $x_top9] cy9 y_tab9
stub HELD metal4 $x_top9 $cy9
stub VSS metal4 $cx9 [expr {max($y_bar9, $y_tab9)}]

# n-well tie of the HELD well, a column beside M28
set y_tie_top [expr {$head_p - 0.5}]
set y_tie_low [expr {$y_bar9 + 0.4}]
tap n [expr {$x_tie - 0.5}] $y_tie_low [expr {$x_tie + 0.5}] $y_tie_top
via_stack metal1 metal4 $x_tie [expr {$y_tie_low + 0.5}]
stub HELD metal4 $x_tie [expr {$y_tie_low + 0.5}]
set held_right [expr {$cx9 + $stack_half + 1.1}]
set x_max [expr {$cx9 + [dict get $size C9 w] / 2.0 + 1.2}]

# WELLS
set y_upper_low [expr {min($upper_bottom, $y_stack8, $y_bar9 - 0.2, $y_tab8 - 0.3, $y_tab9 - 0.3)}]
rect nwell $p_left [expr {$y_upper_low - 0.6}] $vdd_well_right -0.05
rect nwell $held_left [expr {$y_upper_low - 0.6}] $held_right [expr {$head_p + 0.8}]

# CHANNEL TRACKS
# Each net spans its stubs, and a port runs out to its side. Ports keep their fixed tracks, the rest
# go greedily onto the first track that is free over their span.
set span [dict create]
foreach item $stubs {
    lassign $item net layer xs
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] x0 x1
        dict set span $net [list [expr {min($x0, $xs)}] [expr {max($x1, $xs)}]]
    } else {
        dict set span $net [list $xs $xs]
    }
}
foreach net {VDD VSS} {
    lassign [dict get $span $net] x0 x1
    dict set span $net [list [dict get $x_spine ${net}_left] [expr {max($x1, [dict get $x_spine ${net}_right])}]]
}
dict for {net track} $port_track {
    lassign [dict get $span $net] x0 x1
    if {$net in $left_ports} { set x0 0 } else { set x1 $x_max }
    dict set span $net [list $x0 $x1]
}
set busy [dict create]
set track [dict create]
proc take {index net} {
    global busy track span
    dict lappend busy $index [dict get $span $net]
    dict set track $net $index
}
dict for {net index} [dict merge $port_track $quiet_track] { take $index $net }
foreach item [lsort -real -index 1 [lmap {net s} $span {list $net [lindex $s 0]}]] {
    set net [lindex $item 0]
    if {[dict exists $track $net]} continue
    lassign [dict get $span $net] x0 x1
    foreach index $free_tracks {
        set free 1
        if {[dict exists $busy $index]} {
            foreach used [dict get $busy $index] {
                lassign $used u0 u1
                if {$x0 < $u1 + 1.0 && $x1 > $u0 - 1.0} { set free 0; break }
            }
        }
        if {$free} break
    }
    if {!$free} { error "output: no free channel track for $net" }
    take $index $net
}
set tracks [expr {1 + [tcl::mathfunc::max {*}[dict values $track]]}]
set y_channel [expr {$y_upper_low - 1.4}]
proc track_y {net} { global track y_channel pitch; return [expr {$y_channel - [dict get $track $net] * $pitch}] }
set y_channel_low [expr {$y_channel - ($tracks - 1) * $pitch - 0.8}]

# LOWER ROW, NMOS
set widest 0
foreach item $lower { set widest [expr {max($widest, [lindex [dict get $size [lindex $item 0]] 1])}] }
set head_n [expr {$y_channel_low - 0.6 - $widest - 0.19}]
foreach item $lower {
    lassign $item name xc
    lassign [dict get $size $name] type w l nf
    lassign [dict get $nets $name] drain gate source
    set y [expr {$head_n + $w / 2.0 + 0.125}]
    place sg13_hv_nmos [list w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 0 doports 0] $xc $y
    gate_down $xc $l $nf $head_n
}
set y_vss [expr {$head_n - 2.6}]
set y_bottom [expr {$y_vss - $rail_h / 2.0}]

# STUBS AND TRACKS
foreach item $stubs {
    lassign $item net layer xs ys
    if {[lindex $ys 0] eq "lower"} { set ys [expr {$head_n + [lindex $ys 1] / 2.0 + 0.125}] }
    if {$ys eq "lower_gate"} { set ys [expr {$head_n - 0.6}] }
    set yt [track_y $net]
    set width [expr {$layer eq "metal2" ? 0.1 : 0.15}]
    rect $layer [expr {$xs - $width}] $ys [expr {$xs + $width}] $yt
    if {$layer eq "metal2"} { via metal2 via2 metal3 $xs $yt } else { via metal3 via3 metal4 $xs $yt }
}
dict for {net s} $span {
    lassign $s x0 x1
    set y [track_y $net]
    rect metal3 [expr {max(0, $x0 - 0.2)}] [expr {$y - 0.15}] [expr {min($x_max, $x1 + 0.2)}] [expr {$y + 0.15}]
}

# RAILS
# metal3 along the whole edge, with the n-tap under the VDD rail over the VDD well only
rail n [expr {$p_left + 0.7}] $y_vdd [expr {$vdd_well_right - 0.7}]
rail p 0.3 $y_vss [expr {$x_max - 0.3}]
rect metal3 0 -$rail_h $x_max 0
rect metal3 0 $y_bottom $x_max [expr {$y_bottom + $rail_h}]
foreach net {VDD VSS} rail_y [list $y_vdd $y_vss] {
    foreach side {left right} {
        set xs [dict get $x_spine ${net}_$side]
        set yt [track_y $net]
        rect metal4 [expr {$xs - 0.15}] [expr {min($yt, $rail_y)}] [expr {$xs + 0.15}] [expr {max($yt, $rail_y)}]
        via metal3 via3 metal4 $xs $yt
        via metal3 via3 metal4 $xs $rail_y
    }
}

# PORTS
set index 1
foreach net $ports {
    if {$net eq "VDD"} {
        pin VDD $index metal3 [expr {$x_max / 2.0}] $y_vdd
    } elseif {$net eq "VSS"} {
        pin VSS $index metal3 [expr {$x_max / 2.0}] $y_vss
    } else {
        set y [track_y $net]
        set xp [expr {$net in $left_ports ? 0.5 : $x_max - 0.5}]
        square metal3 $xp $y 0.5
        pin $net $index metal3 $xp $y
    }
    incr index
}
puts [format "output: %.2f x %.2f um, %d channel tracks" $x_max [expr {-$y_bottom}] $tracks]

write_gds
