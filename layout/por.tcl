# SIZES
# w l of every device, as in the schematic
set size [dict create \
    M1 {1 4}  M2 {1 4}  M5 {1 4}  M7 {0.5 4}  M9 {2 16}  M11 {1 20}  M13 {1 1} \
    M3 {1 4}  M4 {1 16} M6 {1 32} M8 {0.5 4}  M10 {1 1}  M12 {1 20}  M14 {1 1} \
    C1 {w 2 l 2} \
    C2 {w 30 l 30} \
    C9 {w 5 l 5} \
]

# NETS
# drain gate source of every device, and the direction each leaves the row in
set nets [dict create \
    M1 {N1 N1 VDD}       M2 {N2 N2 N1}      M5 {GOOD N1 VDD}     M7 {RESET GOOD VDD} \
    M9 {RAMP VBP VDD}    M11 {HOLD RAMP VDD} M13 {PGOOD HOLD VDD} \
    M3 {N2 N2 SENSE}     M4 {SENSE VBN VSS} M6 {GOOD VBN VSS}    M8 {RESET GOOD VSS} \
    M10 {RAMP RESET VSS} M12 {HOLD RAMP VSS} M14 {PGOOD HOLD VSS} \
]
set ports {VDD VSS PGOOD VBP VBN}

set gap 0.6             ;# diffusion gap between devices
set rail_h 2.4          ;# VDD and VSS rails on metal3
set x_pad -3.5          ;# centre of the port pads on the left edge

# VERTICAL PLAN, top down
set y_vdd -1.2
set y_p -3.4
set names {VBP N1 N2 VBN SENSE GOOD PGOOD RESET RAMP HOLD}
set track [dict create VDD $y_vdd]
set y -6.0
foreach net $names { dict set track $net $y; set y [expr {$y - 1.0}] }
set y_n -17.2
set y_ptie -19.0
set y_vss -36.0

# DRAWING HELPERS
set top_cell por
source [file join [file dirname [info script]] draw.tcl]

load por -quiet
tech unlock *
units microns

# one device; pins go up on metal4 or down on metal2 to the track of their net
proc device {type name x y dirs} {
    global nets size
    lassign [dict get $size $name] w l
    place sg13_hv_$type [list w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0 doports 0] $x $y
    set sdx [expr {$l / 2.0 + 0.19}]
    set gate_y [expr {$w / 2.0 + 0.22}]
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

# VSS leaves down onto the substrate tie under the NMOS row, VDD up onto the rail
proc stub {net dir x y} {
    global track y_ptie
    if {$net eq "VSS"} {
        rect metal2 [expr {$x - 0.1}] $y_ptie [expr {$x + 0.1}] $y
        via metal1 via1 metal2 $x $y_ptie
        return
    }
    set ty [dict get $track $net]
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

# devices left to right from x0; returns the right edge
proc row {type names x0 y dirs {override {}}} {
    global gap size
    set x $x0
    foreach name $names {
        set half [expr {[lindex [dict get $size $name] 1] / 2.0 + 0.34}]
        set d $dirs
        if {[dict exists $override $name]} { set d [dict get $override $name] }
        device $type $name [expr {$x + $half}] $y $d
        set x [expr {$x + 2 * $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# LEVEL DETECTOR CHAIN, M2
# M2's body is its source, so it sits in an n-well of its own on N1, tied beside it. N1 is the quiet chain
# node held by the M1 diode, so the well junction there does no harm.
set x_m2 4.34
row pmos {M2} [expr {$x_m2 - 2.34}] $y_p {down down down}
set x_n1_tie [expr {$x_m2 + 3.64}]
tap n [expr {$x_n1_tie - 0.5}] [expr {$y_p - 1.0}] [expr {$x_n1_tie + 0.5}] [expr {$y_p + 1.0}]
rect metal1 [expr {$x_m2 + 2.04}] [expr {$y_p - 0.3}] $x_n1_tie [expr {$y_p + 0.3}]
rect nwell [expr {$x_m2 - 3.3}] [expr {$y_p - 1.8}] [expr {$x_n1_tie + 1.2}] [expr {$y_p + 1.8}]

# PMOS ROW
# every other PMOS in one n-well on VDD, tied under the rail
set x_well [expr {$x_n1_tie + 1.2 + 3.0}]
set p_right [row pmos {M1 M5 M7 M9 M11 M13} [expr {$x_well + 1.5}] $y_p {down down up}]
rect nwell $x_well -0.05 [expr {$p_right + 1.0}] [expr {$y_p - 2.0}]
tap n [expr {$x_well + 0.7}] [expr {$y_vdd - 0.5}] [expr {$p_right + 0.3}] [expr {$y_vdd + 0.5}]
foreach {cut upper} {via1 metal2 via2 metal3} {
    rect $upper [expr {$x_well + 0.7}] [expr {$y_vdd - 0.3}] [expr {$p_right + 0.3}] [expr {$y_vdd + 0.3}]
    rect $cut [expr {$x_well + 0.9}] [expr {$y_vdd - 0.1}] [expr {$p_right + 0.1}] [expr {$y_vdd + 0.1}]
}

# NMOS ROW
set n_right [row nmos {M3 M4 M6 M8 M10 M12 M14} 2.0 $y_n {up up down} {M3 {up up up}}]
tap p 1.5 [expr {$y_ptie - 0.5}] [expr {$n_right + 0.5}] [expr {$y_ptie + 0.5}]
foreach x [list 2.0 [expr {($n_right + 2.0) / 2.0}] $n_right] {
    rect metal1 [expr {$x - 0.3}] $y_vss [expr {$x + 0.3}] $y_ptie
}

# CAPACITORS
# Top plates leave on TopMetal1 from a stack at the end of their track's metal4 leg; bottom plates reach
# their rail on metal5. C2 stands to the right of C9 and C1.
set x_cap [expr {$n_right + 8.5}]
set x_c2 [expr {$x_cap + [dict get $size C9 w] + 1.2 + 2.0}]
set caps [dict create \
    C9 [list HOLD [expr {$x_cap + 3.1}] -6.0 [expr {$n_right + 6.0}] VDD] \
    C1 [list GOOD [expr {$x_cap + 1.6}] -13.0 [expr {$n_right + 2.0}] VSS] \
    C2 [list RAMP [expr {$x_c2 + 15.6}] -19.0 [expr {$n_right + 4.0}] VSS]]
dict for {name cap} $caps {
    lassign $cap net cx cy xs bottom
    place cap_cmim [list w [dict get $size $name w] l [dict get $size $name l] doports 0] $cx $cy
    set ty [dict get $track $net]
    via metal3 via3 metal4 $xs $ty
    rect metal4 [expr {$xs - 0.15}] $ty [expr {$xs + 0.15}] $cy
    via metal4 via4 metal5 $xs $cy
    square metal5 $xs $cy 0.6
    square via5 $xs $cy 0.31
    square metal6 $xs $cy 0.9
    rect metal6 $xs [expr {$cy - 0.9}] $cx [expr {$cy + 0.9}]
    reach $net $xs
    set x_tab [expr {$cx - [dict get $size $name w] / 2.0 - 0.6}]
    set y_rail [expr {$bottom eq "VDD" ? $y_vdd : $y_vss}]
    rect metal5 $x_tab $cy [expr {$x_tab + 2.0}] $y_rail
    via_stack metal3 metal5 [expr {$x_tab + 1.0}] $y_rail
}
set x_right [expr {$x_c2 + [dict get $size C2 w] + 1.2}]

# RAILS AND TRACKS
set x_left [expr {$x_pad - 0.5}]
tap p [expr {$x_left + 0.5}] [expr {$y_vss - 0.5}] [expr {$x_right - 0.5}] [expr {$y_vss + 0.5}]
foreach {cut upper} {via1 metal2 via2 metal3} {
    rect $upper [expr {$x_left + 0.5}] [expr {$y_vss - 0.3}] [expr {$x_right - 0.5}] [expr {$y_vss + 0.3}]
    rect $cut [expr {$x_left + 0.7}] [expr {$y_vss - 0.1}] [expr {$x_right - 0.7}] [expr {$y_vss + 0.1}]
}
rect metal3 $x_left [expr {$y_vdd - $rail_h / 2.0}] $x_right [expr {$y_vdd + $rail_h / 2.0}]
rect metal3 $x_left [expr {$y_vss - $rail_h / 2.0}] $x_right [expr {$y_vss + $rail_h / 2.0}]
foreach net {PGOOD VBP VBN} { reach $net $x_pad }
dict for {net ends} $span {
    if {$net eq "VDD"} continue
    lassign $ends x0 x1
    set y [dict get $track $net]
    rect metal3 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
}
foreach net {PGOOD VBP VBN} { square metal3 $x_pad [dict get $track $net] 0.5 }

# PORTS
set port_place [dict create VDD [list 0 $y_vdd] VSS [list 0 $y_vss]]
foreach net {PGOOD VBP VBN} { dict set port_place $net [list $x_pad [dict get $track $net]] }
set index 1
foreach net $ports {
    lassign [dict get $port_place $net] x y
    pin $net $index metal3 $x $y
    incr index
}

write_gds
