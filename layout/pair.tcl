# -----------------------------------------------------------------------------
# pair.tcl
# Common-centroid NMOS input pair with end dummies
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------- finger cell
# Each side is four single fingers of 4 um, each a separate device
load pair
box values 0 0 0 0

set width  4.0
set length 1.6
set cell   [device pair sg13_lv_nmos [list w $width l $length nf 1 guard 1]]

# ---------------------------------------------------------------- placement
# Neighbouring fingers share one guard-ring bar. Row order D A B B A A B B A D:
# A is M1 (INP, D1), B is M2 (INN, D2).
# Buses run INP, D1, TAIL, D2, INN, so each gate sees its own drain alike.
set ring    [expr {$length / 2 + 0.7}]
set pitch   [expr {2 * $ring}]
set strip   [expr {$length / 2 + 0.19}]
set pad     [expr {$width / 2 + 0.22}]
set order   {D A B B A A B B A D}

set y_tail   0.0
set y_d1    -1.1
set y_d2     1.1

set index 0
foreach kind $order {
    set x [expr {$index * $pitch}]
    place $cell $x 0

    switch $kind {
        A - B {
            via via2 [expr {$x - $strip}] $y_tail
            via via2 [expr {$x + $strip}] [expr {$kind eq "A" ? $y_d1 : $y_d2}]
            via via2 $x [expr {$kind eq "A" ? -$pad : $pad}]
        }
        D {
            # Drain, source and gate shorted on Metal2 and tied to the guard ring
            rect metal2 [expr {$x - $strip - 0.1}] [expr {-$pad - 0.145}] [expr {$x + $strip + 0.1}] [expr {$pad + 0.145}]
            set x_ring [expr {$index == 0 ? $x - $ring : $x + $ring}]
            rect metal2 [expr {min($x, $x_ring) - 0.145}] -0.3 [expr {max($x, $x_ring) + 0.145}] 0.3
            via via1 $x_ring 0
        }
    }
    incr index
}

# ---------------------------------------------------------------- buses
set x_first [expr {$pitch - $strip - 0.3}]
set x_last  [expr {($index - 2) * $pitch + $strip + 0.3}]

rect metal3 $x_first [expr {$y_tail - 0.25}] $x_last [expr {$y_tail + 0.25}]
rect metal3 $x_first [expr {$y_d1 - 0.25}]   $x_last [expr {$y_d1 + 0.25}]
rect metal3 $x_first [expr {$y_d2 - 0.25}]   $x_last [expr {$y_d2 + 0.25}]
rect metal3 $x_first [expr {-$pad - 0.145}]  $x_last [expr {-$pad + 0.145}]
rect metal3 $x_first [expr {$pad - 0.145}]   $x_last [expr {$pad + 0.145}]

# ---------------------------------------------------------------- ports
pin INP  metal3 $x_first [expr {-$pad - 0.145}] [expr {$x_first + 0.5}] [expr {-$pad + 0.145}]
pin INN  metal3 $x_first [expr {$pad - 0.145}]  [expr {$x_first + 0.5}] [expr {$pad + 0.145}]
pin D1   metal3 $x_first [expr {$y_d1 - 0.25}]  [expr {$x_first + 0.5}] [expr {$y_d1 + 0.25}]
pin D2   metal3 $x_first [expr {$y_d2 - 0.25}]  [expr {$x_first + 0.5}] [expr {$y_d2 + 0.25}]
pin TAIL metal3 $x_first [expr {$y_tail - 0.25}] [expr {$x_first + 0.5}] [expr {$y_tail + 0.25}]
pin VSS  metal1 [expr {-$ring - 0.08}] [expr {-$pad - 0.45}] [expr {-$ring + 0.08}] -1.0

# ---------------------------------------------------------------- output
select top cell
gds write $out/pair.gds
quit -noprompt
