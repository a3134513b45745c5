# -----------------------------------------------------------------------------
# draw.tcl
# Painting helpers shared by the layout scripts
# -----------------------------------------------------------------------------

# Sizes and the first two nets of each instance in the cell's schematic
proc schematic_sizes {cell} {
    set sizes [dict create]
    set netlist [open netlist/$cell.spice]
    foreach line [split [read $netlist] "\n"] {
        if {[regexp {^(X\w+)\s+(\w+)\s+(\w+)} $line -> instance first second]} {
            dict set sizes $instance nodes [list $first $second]
            foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $line] {
                dict set sizes $instance $key $value
            }
        }
    }
    close $netlist
    return $sizes
}

# One size of an instance, from the sizes the drawing script read
proc size {instance key} {
    return [expr {double([dict get $::sizes $instance $key])}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# One cut with its metals; hx and hy are the half sizes of the cut's area
proc via {cut x y {hx 0.145} {hy 0.145}} {
    rect $cut [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Stacked cuts from metal lower to metal upper (1 to 6)
proc stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        if {$level == 5} {
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            via via5 $x $y 0.31 0.31
        } else {
            via via$level $x $y 0.2 0.2
        }
    }
}

# A kit generator's cell, checked first; the box is left in the new cell,
# so the cell being drawn is loaded again
proc device {top type parameters} {
    set checked [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $parameters]]
    set cell [magic::gencell_makecell sg13g2::$type {*}$checked]
    load $top
    return $cell
}

# Places a cell by its origin
proc place {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
