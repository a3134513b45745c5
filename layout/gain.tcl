# -----------------------------------------------------------------------------
# gain.tcl
# Interleaved rppd units and lead capacitors of the gain network
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------- sizes
# Sizes and nets come from the schematic, so that the drawing follows it
set sizes [schematic_sizes gain]

set unit_w [size XR2 w]
set unit_l [size XR2 l]

# ---------------------------------------------------------------- unit row
# One row of eight units in one guard ring, D R1A R4A R2 R3 R4B R1B D, so
# that R1 and R4 share their centre and R2 and R3 sit either side of it.
# Each unit has the net named here at its north end and its other net at
# its south end; the series middles and VO1 join in the north.
set order {D XR1A XR4A XR2 XR3 XR4B XR1B D}
set north [dict create XR1A R1M XR1B R1M XR4A R4M XR4B R4M XR2 VO1 XR3 VO1]

load gain
box values 0 0 0 0
set row [device gain rppd [list w $unit_w l $unit_l nx [llength $order] bar 0]]
units microns
place $row 0 0

set pitch  [expr {$unit_w + 0.48}]
set x0     [expr {-([llength $order] - 1) * $pitch / 2}]
set y_pad  [expr {$unit_l / 2 + 0.24}]
set x_ring [expr {-$x0 + $unit_w / 2 + 0.64}]
set y_ring [expr {$unit_l / 2 + 1.07}]

# ---------------------------------------------------------------- nets of the ends
# Each net on a side gets its own Metal3 track outside the ring, nearest first
set tracks(1)  {VO1 R4M R1M}
set tracks(-1) {FB2 FB1 OUT VREF}
foreach side {1 -1} {
    set index 0
    foreach net $tracks($side) {
        set y_track($net) [expr {$side * ($y_ring + 0.9 + $index * 0.8)}]
        set x_low($net)  1e9
        set x_high($net) -1e9
        incr index
    }
}

proc track_reach {net x} {
    global x_low x_high
    set x_low($net)  [expr {min($x_low($net), $x)}]
    set x_high($net) [expr {max($x_high($net), $x)}]
}

# Dummies: both ends out over the ring to a Metal1 tab on it
proc dummy_ends {x} {
    global y_pad x_ring
    set x_tab [expr {$x < 0 ? -$x_ring - 0.5 : $x_ring + 0.5}]
    foreach y [list $y_pad [expr {-$y_pad}]] {
        rect metal2 $x [expr {$y - 0.185}] $x_tab [expr {$y + 0.185}]
        if {$x < 0} {
            rect metal1 [expr {$x_tab - 0.3}] [expr {$y - 0.3}] [expr {-$x_ring + 0.16}] [expr {$y + 0.3}]
        } else {
            rect metal1 [expr {$x_ring - 0.16}] [expr {$y - 0.3}] [expr {$x_tab + 0.3}] [expr {$y + 0.3}]
        }
        via via1 $x_tab $y
    }
}

set index 0
foreach instance $order {
    set x [expr {$x0 + $index * $pitch}]
    incr index
    if {$instance eq "D"} {
        dummy_ends $x
        continue
    }
    set top [dict get $north $instance]
    set nodes [dict get $sizes $instance nodes]
    set bottom [lindex $nodes [expr {[lindex $nodes 0] eq $top ? 1 : 0}]]
    foreach net [list $top $bottom] side {1 -1} {
        set y_end [expr {$side * $y_pad}]
        rect metal2 [expr {$x - 0.15}] $y_end [expr {$x + 0.15}] $y_track($net)
        via via2 $x $y_track($net)
        track_reach $net $x
    }
}

# ---------------------------------------------------------------- lead capacitors
# C4 and C2 east of the row, near its south end where FB1, FB2 and OUT
# arrive; VO1 comes down on Metal4 from the north tracks.
set c2_w    [size XC2 w]
set c4_w    [size XC4 w]
set c2_half [expr {$c2_w / 2 + 0.6}]
set c4_half [expr {$c4_w / 2 + 0.6}]
set c2_cell [device gain cap_cmim [list w $c2_w l [size XC2 l]]]
set c4_cell [device gain cap_cmim [list w $c4_w l [size XC4 l]]]
units microns

set x_cap   [expr {$x_ring + 3.0 + $c2_half}]
set y_c4    [expr {-$y_ring + 3.0 + $c4_half}]
set y_c2    [expr {$y_c4 + $c4_half + 2.0 + $c2_half}]
place $c4_cell $x_cap $y_c4
place $c2_cell $x_cap $y_c2

# Top plate from a stack west of the plate; the track turns up on Metal4
proc top_plate {net x_stack y_plate x_plate} {
    global y_track
    via via3 $x_stack $y_track($net)
    rect metal4 [expr {$x_stack - 0.25}] $y_track($net) [expr {$x_stack + 0.25}] $y_plate
    stack $x_stack $y_plate 4 6
    rect metal6 $x_stack [expr {$y_plate - 0.82}] $x_plate [expr {$y_plate + 0.82}]
    track_reach $net $x_stack
}

# Bottom plate from a Metal5 tab off its edge at y_edge
proc bottom_plate {net x y_edge y_stack} {
    global y_track
    via via3 $x $y_track($net)
    rect metal4 [expr {$x - 0.25}] $y_track($net) [expr {$x + 0.25}] $y_stack
    via via4 $x $y_stack 0.2 0.2
    rect metal5 [expr {$x - 0.4}] $y_stack [expr {$x + 0.4}] $y_edge
    track_reach $net $x
}

top_plate    FB2 [expr {$x_cap - $c2_half - 1.2}] $y_c4 $x_cap
top_plate    FB1 [expr {$x_cap - $c2_half - 2.4}] $y_c2 $x_cap
bottom_plate OUT $x_cap [expr {$y_c4 - $c4_half + 0.3}] [expr {$y_c4 - $c4_half - 1.0}]
bottom_plate VO1 $x_cap [expr {$y_c2 + $c2_half - 0.3}] [expr {$y_c2 + $c2_half + 1.0}]

# ---------------------------------------------------------------- tracks
track_reach VREF [expr {-$x_ring - 1.5}]
foreach net [array names y_track] {
    rect metal3 [expr {$x_low($net) - 0.2}] [expr {$y_track($net) - 0.2}] [expr {$x_high($net) + 0.2}] [expr {$y_track($net) + 0.2}]
}

# ---------------------------------------------------------------- ports
proc track_pin {net} {
    global x_low x_high y_track
    set x [expr {$net eq "VREF" ? $x_low($net) : $x_high($net) - 0.6}]
    pin $net metal3 [expr {$x - 0.2}] [expr {$y_track($net) - 0.2}] [expr {$x + 0.6}] [expr {$y_track($net) + 0.2}]
}

foreach net {VREF FB1 VO1 FB2 OUT} {
    track_pin $net
}
pin VSS metal1 [expr {-$x_ring - 0.8}] [expr {$y_pad - 0.3}] [expr {-$x_ring - 0.2}] [expr {$y_pad + 0.3}]

# ---------------------------------------------------------------- output
select top cell
gds write $out/gain.gds
quit -noprompt
