proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# one via, with pads large enough for the minimum metal area
proc via {lower cut upper x y} {
    square $lower $x $y 0.2
    square $upper $x $y 0.2
    square $cut $x $y 0.1
}

proc via_stack {from to x y} {
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i 2} {
        via [lindex $levels $i] [lindex $levels [expr {$i + 1}]] [lindex $levels [expr {$i + 2}]] $x $y
    }
}

# metal3 up to TopMetal1
proc top_stack {x y} {
    via_stack metal3 metal5 $x $y
    square metal5 $x $y 0.6
    square via5 $x $y 0.31
    square metal6 $x $y 0.9
}

# substrate tie of the resistor arrays, in plain p+ diffusion
proc tap_strip {xa ya xb yb} {
    lassign [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]] x0 y0 x1 y1
    rect psd $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect psc [expr {$x0 + 0.2}] [expr {$ym - 0.15}] [expr {$x1 - 0.2}] [expr {$ym + 0.15}]
        rect metal1 $x0 [expr {$ym - 0.3}] $x1 [expr {$ym + 0.3}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect psc [expr {$xm - 0.15}] [expr {$y0 + 0.2}] [expr {$xm + 0.15}] [expr {$y1 - 0.2}]
        rect metal1 [expr {$xm - 0.3}] $y0 [expr {$xm + 0.3}] $y1
    }
}

# tie for the high-voltage devices, n or p, horizontal or vertical
proc tap {kind xa ya xb yb} {
    lassign [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]] x0 y0 x1 y1
    set diff [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set cont [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect $cont [expr {$x0 + 0.2}] [expr {$ym - 0.15}] [expr {$x1 - 0.2}] [expr {$ym + 0.15}]
        rect metal1 $x0 [expr {$ym - 0.3}] $x1 [expr {$ym + 0.3}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect $cont [expr {$xm - 0.15}] [expr {$y0 + 0.2}] [expr {$xm + 0.15}] [expr {$y1 - 0.2}]
        rect metal1 [expr {$xm - 0.3}] $y0 [expr {$xm + 0.3}] $y1
    }
}

# horizontal tie carried up to metal3, used as a supply rail
proc rail {kind x0 y x1} {
    tap $kind $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    foreach {cut upper} {via1 metal2 via2 metal3} {
        rect $upper $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
        rect $cut [expr {$x0 + 0.2}] [expr {$y - 0.1}] [expr {$x1 - 0.2}] [expr {$y + 0.1}]
    }
}

# common-centroid order: mirrored copies of the device list
proc centroid {devices units} {
    if {$units % 2} { error "common centroid needs an even unit count, not $units" }
    set order {}
    for {set i 0} {$i < $units / 2} {incr i} {
        lappend order {*}$devices {*}[lreverse $devices]
    }
    return $order
}

# The kit's generators draw at the origin of the cell being edited, so each size is drawn once in a
# cell of its own and placed as an instance centred on (x, y). The sourcing script names its own cell in
# top_cell, which is loaded again after each drawing.
proc place {generator parameters x y} {
    global made top_cell
    set name [string map {. p} "${generator}_[join [dict values $parameters] _]"]
    if {![info exists made($name)]} {
        load $name -quiet
        box values 0 0 0 0
        sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
        load $top_cell -quiet
        set made($name) 1
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# one port as a point label, numbered in the order of the schematic's ports
proc pin {net index layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net center $layer
    port make $index
}

proc write_gds {} {
    select top cell
    gds write $::env(GDS_OUT)
    quit -noprompt
}
