# SIZES
# M1 and M2 are unit fingers of w 1, M3 and M4 single fingers of w 2, as every copy of VBP in the other
# cells is built of 2 um fingers. M7 is twelve series pieces, R1 ten series rppd segments.
set size [dict create \
    M7 {w 0.3 l 50 pieces 12} \
    M6 {w 1 l 16} \
    M5 {w 1 l 1} \
    R1 {w 0.5 l 262 segments 10} \
    C3 {w 20 l 20} \
    C1 {w 14 l 14} \
    C2 {w 14 l 14} \
]

# NETS
# drain gate source of every device, as in the schematic
set nets [dict create \
    M3 {VBP VBP VDD}  M4 {VBN VBP VDD} \
    M2 {VBP VBN RS}   M1 {VBN VBN VSS} \
    M6 {KICK VBN VSS} M5 {VBP KICK VBN} \
]
set ports {VDD VSS VBP VBN}

set gap 0.6             ;# diffusion gap between unit fingers
set pitch 1.5           ;# M7 piece pitch and R1 segment pitch
set rail_h 2.4          ;# VDD and VSS rails on metal3
set x_spine -1.5        ;# VSS spine on metal4, left of everything but the port pads
set x_pad -4.5          ;# centre of the VBP and VBN pads on the left edge

# VERTICAL PLAN, top down
set y_vdd -1.2
set y_m7 -3.6           ;# first M7 piece
set y_tie -22.2         ;# n-well tie between M7 and the PMOS row
set y_p -24.6
set track [dict create VDD $y_vdd KICK -27.0 VBP -29.5 VBN -32.2 RS -38.0 VSS -39.0]
set y_n -34.4
set y_ptie -36.1        ;# substrate tie under the NMOS row
set y_r1_top -40.5      ;# centre of R1's upper heads
set y_vss -69.7

# DRAWING HELPERS
set top_cell bias
source [file join [file dirname [info script]] draw.tcl]

load bias -quiet
tech unlock *
units microns

# one unit finger; pins go up on metal4 or down on metal2 to the track of their net
proc unit {type name w l x y dirs} {
    global nets
    place sg13_hv_$type [list w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 doports 0] $x $y
    set sdx [expr {$l / 2.0 + 0.19}]
    set gate_y [expr {$w / 2.0 + 0.22}]
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - $sdx - 0.15}] [expr {$y - $gate_y - 0.15}] [expr {$x + $sdx + 0.15}] [expr {$y + $gate_y + 0.15}]
        return
    }
    foreach terminal {D G S} net [dict get $nets $name] dir $dirs {
        set sign [expr {$dir eq "up" ? 1 : -1}]
        if {$terminal eq "G"} {
            set px $x
            set py [expr {$y + $sign * $gate_y}]
            square metal1 $px $py 0.2
            via metal1 via1 metal2 $px $py
        } else {
            set px [expr {$terminal eq "D" ? $x - $sdx : $x + $sdx}]
            set py $y
        }
        stub $net $dir $px $py
    }
}

proc stub {net dir x y} {
    global track y_tie y_ptie
    set ty [dict get $track $net]
    # PMOS sources pick up the n-well tie on their way to the rail, NMOS sources on VSS the substrate tie
    if {$net eq "VDD"} { via_stack metal1 metal4 $x $y_tie }
    if {$net eq "VSS"} { via metal1 via1 metal2 $x $y_ptie }
    if {$dir eq "up"} {
        via_stack metal2 metal4 $x $y
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
        via metal3 via3 metal4 $x $ty
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        via metal2 via2 metal3 $x $ty
    }
    reach $net $x
}

# tracks are drawn last, over the span of everything that lands on them
proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] x0 x1
        dict set span $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
set span {}

# units: list of {name l dirs}, left to right from x0; returns the right edge
proc row {type w units x0 y} {
    global gap
    set x $x0
    foreach item $units {
        lassign $item name l dirs
        set half [expr {$l / 2.0 + 0.34}]
        unit $type $name $w $l [expr {$x + $half}] $y $dirs
        set x [expr {$x + 2 * $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# strip of tie diffusion with its metal1
proc tie {kind x0 x1 y} { tap $kind $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}] }

# START-UP PULL-UP
# Twelve pieces stacked in one n-well, joined on metal2 at alternate ends. The gate strips of neighbouring
# pieces are filled in metal1, so all twelve gates form one VSS plate.
set m7 [dict get $size M7]
set m7_l [dict get $m7 l]
set x_m7 [expr {$m7_l / 2.0 + 2}]
set ends [list [expr {$x_m7 - $m7_l / 2.0 - 1.0}] [expr {$x_m7 + $m7_l / 2.0 + 1.0}]]
set pieces [dict get $m7 pieces]
for {set k 0} {$k < $pieces} {incr k} {
    set y [expr {$y_m7 - $pitch * $k}]
    place sg13_hv_pmos [list w [dict get $m7 w] l $m7_l nf 1 guard 0 topc 1 botc 1 viagate 0 doports 0] $x_m7 $y
    foreach x $ends sign {-1 1} {
        rect metal1 [expr {$x_m7 + $sign * ($m7_l / 2.0 + 0.04)}] [expr {$y - 0.105}] [expr {$x + $sign * 0.2}] [expr {$y + 0.105}]
        rect metal2 [expr {$x_m7 + $sign * ($m7_l / 2.0 + 0.09)}] [expr {$y - 0.145}] [expr {$x + $sign * 0.2}] [expr {$y + 0.145}]
        via metal1 via1 metal2 $x $y
    }
    if {$k < $pieces - 1} {
        set x [lindex $ends [expr {$k % 2}]]
        rect metal2 [expr {$x - 0.2}] [expr {$y - $pitch}] [expr {$x + 0.2}] $y
        rect metal1 [expr {$x_m7 - 20}] [expr {$y - $pitch + 0.29}] [expr {$x_m7 + 20}] [expr {$y - 0.29}]
    }
}
set x_m7_right [lindex $ends 1]
set y_m7_last [expr {$y_m7 - $pitch * ($pieces - 1)}]
# first piece to the VDD rail, last piece down to KICK
rect metal2 [expr {$x_m7_right - 0.2}] $y_m7 [expr {$x_m7_right + 0.2}] $y_vdd
via_stack metal2 metal4 $x_m7_right $y_m7_last
rect metal4 [expr {$x_m7_right - 0.15}] $y_m7_last [expr {$x_m7_right + 0.15}] [dict get $track KICK]
via metal3 via3 metal4 $x_m7_right [dict get $track KICK]
reach KICK $x_m7_right
# gate plate to the VSS spine
set y_plate [expr {$y_m7 - $pitch * 5.5}]
via_stack metal1 metal4 9 $y_plate
rect metal4 $x_spine [expr {$y_plate - 0.15}] 9 [expr {$y_plate + 0.15}]

# MIRROR ROWS
# M3 and M4 side by side, M2 as four units around M1, each row with a dummy at both ends
set p_units {}
foreach name {dummy M3 M4 dummy} { lappend p_units [list $name 4 {down down up}] }
set p_right [row pmos 2 $p_units 12.5 $y_p]

set n_units {}
foreach name {dummy M2 M2 M1 M2 M2 dummy} { lappend n_units [list $name 4 {up up down}] }
lappend n_units [list M6 [dict get $size M6 l] {up up down}] [list M5 [dict get $size M5 l] {up up up}]
set n_right [row nmos 1 $n_units 2 $y_n]

# WELL AND TIES
# One n-well on VDD holds M7 and the PMOS row, tied under the rail and again between M7 and the row.
rect nwell 0.5 -0.05 [expr {$x_m7_right + 1.0}] [expr {$y_p - 2.0}]
tie n 1.5 [expr {$x_m7_right - 0.5}] $y_vdd
foreach {cut upper} {via1 metal2 via2 metal3} {
    rect $upper 1.5 [expr {$y_vdd - 0.3}] [expr {$x_m7_right + 0.2}] [expr {$y_vdd + 0.3}]
    rect $cut 1.7 [expr {$y_vdd - 0.1}] [expr {$x_m7_right - 0.7}] [expr {$y_vdd + 0.1}]
}
tie n 1.5 [expr {$x_m7_right - 0.5}] $y_tie
tie p 2 $n_right $y_ptie

# dummies: PMOS up to the middle tie, NMOS down to the substrate tie
foreach x [list [expr {12.5 + 2.34}] [expr {$p_right - 2.34}]] {
    rect metal1 [expr {$x - 0.3}] $y_p [expr {$x + 0.3}] $y_tie
}
foreach x [list [expr {2 + 2.34}] [expr {2 + 7 * 5.28 - 0.6 - 2.34}]] {
    rect metal1 [expr {$x - 0.3}] $y_ptie [expr {$x + 0.3}] $y_n
}

# R1
# Ten segments between two dummies, joined in metal2 alternately at the bottom and the top, so both ends
# of the resistor leave from the top heads. The dummies are shorted in metal1 and tied to the VSS rail.
set r1 [dict get $size R1]
set segments [dict get $r1 segments]
set segment_l [expr {[dict get $r1 l] / double($segments)}]
set head [expr {$segment_l / 2.0 + 0.24}]
set y_r1 [expr {$y_r1_top - $head}]
set x_r1 4.0
for {set i 0} {$i < $segments + 2} {incr i} {
    set x [expr {$x_r1 + $pitch * $i}]
    place rppd [list w [dict get $r1 w] l $segment_l nx 1 guard 0 bar 0 doports 0] $x $y_r1
    if {$i == 0 || $i == $segments + 1} {
        rect metal1 [expr {$x - 0.23}] $y_vss [expr {$x + 0.23}] [expr {$y_r1 + $head + 0.145}]
        foreach sign {-1 1} { square metal2 $x [expr {$y_r1 + $sign * $head}] 0.2 }
    } elseif {$i < $segments} {
        set y [expr {$i % 2 ? $y_r1 - $head : $y_r1 + $head}]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + $pitch + 0.18}] [expr {$y + 0.18}]
    }
}
foreach net {RS VSS} i [list 1 $segments] {
    set x [expr {$x_r1 + $pitch * $i}]
    rect metal2 [expr {$x - 0.1}] $y_r1_top [expr {$x + 0.1}] [dict get $track $net]
    via metal2 via2 metal3 $x [dict get $track $net]
    reach $net $x
}

# CAPACITORS
# Top plates leave on TopMetal1 from a stack at the end of their track's metal4 leg; bottom plates reach
# their rail on metal5. C3 and C1 share the VDD tab.
set x_cap 67.0
set caps [dict create C3 {KICK -13.6 60.5} C1 {VBP -34.6 62.5} C2 {VBN -52.6 64.5}]
foreach name {C3 C1 C2} {
    lassign [dict get $caps $name] net cy xs
    set w [dict get $size $name w]
    set cx [expr {$x_cap + $w / 2.0 + 0.6}]
    place cap_cmim [list w $w l [dict get $size $name l] doports 0] $cx $cy
    set ty [dict get $track $net]
    via metal3 via3 metal4 $xs $ty
    rect metal4 [expr {$xs - 0.15}] $ty [expr {$xs + 0.15}] $cy
    via metal4 via4 metal5 $xs $cy
    square metal5 $xs $cy 0.6
    square via5 $xs $cy 0.31
    square metal6 $xs $cy 0.9
    rect metal6 $xs [expr {$cy - 0.9}] $cx [expr {$cy + 0.9}]
    reach $net $xs
}
set x_tab [expr {$x_cap + 2}]
rect metal5 $x_cap [lindex [dict get $caps C1] 1] [expr {$x_cap + 4}] $y_vdd
via_stack metal3 metal5 $x_tab $y_vdd
rect metal5 $x_cap [lindex [dict get $caps C2] 1] [expr {$x_cap + 4}] $y_vss
via_stack metal3 metal5 $x_tab $y_vss
set x_right [expr {$x_cap + [dict get $size C3 w] + 1.2}]

# VSS
# The spine joins the gate plate of M7, the VSS track and the rail.
rect metal4 [expr {$x_spine - 0.15}] $y_vss [expr {$x_spine + 0.15}] $y_plate
via metal3 via3 metal4 $x_spine [dict get $track VSS]
via metal3 via3 metal4 $x_spine $y_vss
reach VSS $x_spine
set x_left [expr {$x_pad - 0.5}]
tie p [expr {$x_left + 0.5}] [expr {$x_right - 0.5}] $y_vss
foreach {cut upper} {via1 metal2 via2 metal3} {
    rect $upper [expr {$x_left + 0.5}] [expr {$y_vss - 0.3}] [expr {$x_right - 0.5}] [expr {$y_vss + 0.3}]
    rect $cut [expr {$x_left + 0.7}] [expr {$y_vss - 0.1}] [expr {$x_right - 0.7}] [expr {$y_vss + 0.1}]
}

# RAILS AND TRACKS
rect metal3 $x_left [expr {$y_vdd - $rail_h / 2.0}] $x_right [expr {$y_vdd + $rail_h / 2.0}]
rect metal3 $x_left [expr {$y_vss - $rail_h / 2.0}] $x_right [expr {$y_vss + $rail_h / 2.0}]
foreach net {VBP VBN} { reach $net $x_pad }
dict for {net ends} $span {
    if {$net eq "VDD"} continue
    lassign $ends x0 x1
    set y [dict get $track $net]
    rect metal3 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
}
foreach net {VBP VBN} { square metal3 $x_pad [dict get $track $net] 0.5 }

# PORTS
set port_place [dict create VDD [list 0 $y_vdd] VSS [list 0 $y_vss] \
    VBP [list $x_pad [dict get $track VBP]] VBN [list $x_pad [dict get $track VBN]]]
set index 1
foreach net $ports {
    lassign [dict get $port_place $net] x y
    pin $net $index metal3 $x $y
    incr index
}

write_gds
