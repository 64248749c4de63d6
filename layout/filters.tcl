# SIZES
# Long resistors are series rppd segments of one length, joined in metal2 alternately at the two ends.
set size [dict create \
    RLP {w 0.5 l 390 segments 13} \
    RG  {w 0.5 l 290 segments 10} \
    CLP {w 15.3 l 15.3} \
    CG  {w 23 l 23} \
]

# NETS
# input and output of each filter, tap side at -x and reference side mirrored at +x
set nets [dict create \
    -1 {RLP {INP INP_LP} RG {CTRLP GATEP}} \
     1 {RLP {INN INN_LP} RG {CTRLN GATEN}} \
]

set pitch 1.5           ;# resistor segment pitch
set head 0.24           ;# body end to the centre of its contact head
set offset [dict create RLP 2.0 RG 30.0]   ;# axis to the innermost segment
set cap_gap 3.5         ;# resistor body ends to the top edge of the bottom plates
set ports {INP INN INP_LP INN_LP CTRLP CTRLN GATEP GATEN VSS}

# DRAWING HELPERS
set top_cell filters
source [file join [file dirname [info script]] draw.tcl]

load filters -quiet
tech unlock *
units microns

# ONE FILTER
# Resistor bodies stand from y = 0 up, the capacitor below them. The input enters at the innermost
# segment and the output leaves one pitch outside the outermost, on the bottom head. An even segment
# count puts the input on the bottom head too. Returns the capacitor's centre and the pin places.
proc filter {resistor capacitor side} {
    global size nets pitch head offset cap_gap
    lassign [dict get $nets $side $resistor] in out
    set segments [dict get $size $resistor segments]
    set length [expr {[dict get $size $resistor l] / double($segments)}]
    set width [dict get $size $resistor w]
    set inner [dict get $offset $resistor]
    set even [expr {$segments % 2 == 0}]
    set top [expr {$length + $head}]
    set bottom [expr {-$head}]

    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$side * ($inner + $pitch * $i)}]
        place rppd [list w $width l $length nx 1 guard 0 bar 0 doports 0] $x [expr {$length / 2.0}]
        if {$i < $segments - 1} {
            set y [expr {($i + $even) % 2 ? $top : $bottom}]
            rect metal2 [expr {$x - $side * 0.18}] [expr {$y - 0.18}] [expr {$x + $side * ($pitch + 0.18)}] [expr {$y + 0.18}]
        }
    }

    # input pin on metal3 over the first head
    set x_in [expr {$side * $inner}]
    set y_in [expr {$even ? $bottom : $top}]
    via metal2 via2 metal3 $x_in $y_in

    # output: metal2 out of the last head, then up to TopMetal1
    set x_last [expr {$side * ($inner + $pitch * ($segments - 1))}]
    set x_out [expr {$x_last + $side * $pitch}]
    rect metal2 [expr {$x_last - $side * 0.18}] [expr {$bottom - 0.18}] [expr {$x_out + $side * 0.2}] [expr {$bottom + 0.18}]
    via_stack metal2 metal5 $x_out $bottom
    square metal5 $x_out $bottom 0.6
    square via5 $x_out $bottom 0.31
    square metal6 $x_out $bottom 0.9

    # capacitor centred under the array, its top plate reached by a TopMetal1 strap 2 um inside the plate
    set cap_w [dict get $size $capacitor w]
    set cap_l [dict get $size $capacitor l]
    set cx [expr {$side * ($inner + $pitch * ($segments - 1) / 2.0)}]
    set cy [expr {-$cap_gap - $cap_l / 2.0 - 0.6}]
    place cap_cmim [list w $cap_w l $cap_l doports 0] $cx $cy
    set y_strap [expr {$cy + $cap_l / 2.0 - 2}]
    rect metal6 [expr {$x_out - 0.9}] $bottom [expr {$x_out + 0.9}] [expr {$y_strap - 0.9}]
    rect metal6 $x_out [expr {$y_strap - 0.9}] $cx [expr {$y_strap + 0.9}]

    return [list $cx $cy [list $in $x_in $y_in $out $x_out $bottom]]
}

# FILTERS, TAP SIDE THEN MIRRORED
set pins {}
set caps {}
foreach side {-1 1} {
    foreach {resistor capacitor} {RLP CLP RG CG} {
        lassign [filter $resistor $capacitor $side] cx cy places
        lappend pins {*}$places
        lappend caps [list $cx $cy [dict get $size $capacitor w]]
    }
}

# VSS RAIL
# Substrate tie on the whole stack from metal1 to metal5, under the bottom plates' tabs
set y_low 0
foreach cap $caps {
    lassign $cap cx cy cap_w
    set y_low [expr {min($y_low, $cy - $cap_w / 2.0 - 0.6)}]
}
set y_vss [expr {$y_low - 2.5}]
set x_rail [expr {[dict get $offset RG] + $pitch * ([dict get $size RG segments] - 1) / 2.0 + [dict get $size CG w] / 2.0 + 0.6}]
rect psd [expr {-$x_rail}] [expr {$y_vss - 0.5}] $x_rail [expr {$y_vss + 0.5}]
rect psc [expr {0.2 - $x_rail}] [expr {$y_vss - 0.15}] [expr {$x_rail - 0.2}] [expr {$y_vss + 0.15}]
rect metal1 [expr {-$x_rail}] [expr {$y_vss - 0.3}] $x_rail [expr {$y_vss + 0.3}]
foreach {cut upper} {via1 metal2 via2 metal3 via3 metal4 via4 metal5} {
    rect $upper [expr {-$x_rail}] [expr {$y_vss - 0.3}] $x_rail [expr {$y_vss + 0.3}]
    rect $cut [expr {0.2 - $x_rail}] [expr {$y_vss - 0.1}] [expr {$x_rail - 0.2}] [expr {$y_vss + 0.1}]
}

# bottom plates down to the rail on metal5
foreach cap $caps {
    lassign $cap cx cy cap_w
    rect metal5 [expr {$cx - 2}] [expr {$cy - $cap_w / 2.0}] [expr {$cx + 2}] $y_vss
}
# label beyond the via bars, where the rail is plain metal3
lappend pins VSS [expr {$x_rail - 0.1}] $y_vss

# PORTS
set index 1
foreach net $ports {
    set at [lsearch -exact $pins $net]
    lassign [lrange $pins [expr {$at + 1}] [expr {$at + 2}]] x y
    pin $net $index metal3 $x $y
    incr index
}

write_gds
