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
