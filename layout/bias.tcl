# -----------------------------------------------------------------------------
# bias.tcl
# Beta-multiplier bias with its mirror arrays and rsil resistor
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------- sizes
# Devices, nets and sizes come from the schematic, so that the drawing follows it
set devices [dict create]
set netlist [open netlist/bias.spice]
foreach line [split [read $netlist] "\n"] {
    if {[regexp {^(X\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sg13_lv_[np]mos)} $line -> instance drain gate source body model]} {
        dict set devices $instance nets [list $drain $gate $source $body]
        dict set devices $instance model $model
    } elseif {[regexp {^(X\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+rsil} $line -> instance first second body]} {
        dict set devices $instance nets [list $first $second $body]
        dict set devices $instance model rsil
    } else {
        continue
    }
    foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $line] {
        dict set devices $instance $key $value
    }
}
close $netlist

proc size {instance key} {
    return [expr {double([dict get $::devices $instance $key])}]
}

proc nets {instance} {
    return [dict get $::devices $instance nets]
}

load bias
box values 0 0 0 0

# ---------------------------------------------------------------- trunks
# One Metal5 trunk a net west of the blocks; every bus runs west to its trunk
set trunk_nets {PD PDB IREF NBIAS VDD VSS VP VN VD2 VR VC VCB SU}
set index 0
foreach net $trunk_nets {
    set x_trunk($net) [expr {-2.5 - $index * 1.2}]
    set y_trunk_low($net)  1e9
    set y_trunk_high($net) -1e9
    incr index
}

# A bus on layer (metal3 or metal4) from its trunk to x_end at y
proc bus {net layer y x_end} {
    global x_trunk y_trunk_low y_trunk_high
    rect $layer [expr {$x_trunk($net) - 0.3}] [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    if {$layer eq "metal3"} {
        via via3 $x_trunk($net) $y 0.2 0.2
    }
    via via4 $x_trunk($net) $y 0.2 0.2
    set y_trunk_low($net)  [expr {min($y_trunk_low($net), $y)}]
    set y_trunk_high($net) [expr {max($y_trunk_high($net), $y)}]
}

# ---------------------------------------------------------------- mirror arrays
# Units of four fingers in abutting guard rings. Each row carries Metal3
# buses over the units, at the offsets given, and the gate bus over the
# north gate pads.
proc mirror_array {cell pitch_x pitch_y finger_pitch units source_of offsets gate y0} {
    global x_array_east
    set rows [llength $units]
    set columns [llength [lindex $units 0]]
    set ring_x [expr {$pitch_x / 2 + 0.08}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        set used [dict create]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x + $ring_x}]
            set instance [lindex $units $row $column]
            place $cell $x $y
            lassign [nets $instance] drain - source
            for {set k 0} {$k <= 4} {incr k} {
                set net [expr {$k % 2 ? $drain : $source}]
                via via2 [expr {$x + ($k - 2) * $finger_pitch}] [expr {$y + [dict get $offsets $net]}] 0.1 0.145
                dict set used $net 1
            }
            for {set j 0} {$j < 4} {incr j} {
                via via2 [expr {$x + ($j - 1.5) * $finger_pitch}] [expr {$y + 2.72}]
            }
        }
        set x_east [expr {$columns * $pitch_x}]
        set x_array_east [expr {max($x_array_east, $x_east)}]
        foreach net [dict keys $used] {
            bus $net metal3 [expr {$y + [dict get $offsets $net]}] $x_east
        }
        bus $gate metal3 [expr {$y + 2.72}] $x_east

        # Guard rings to the body bus, west of the first unit
        set x_tab [expr {-0.8}]
        rect metal1 [expr {$x_tab - 0.3}] [expr {$y + [dict get $offsets $source_of] - 0.3}] 0.16 [expr {$y + [dict get $offsets $source_of] + 0.3}]
        stack $x_tab [expr {$y + [dict get $offsets $source_of]}] 1 3
    }
    return [expr {$y0 + ($rows - 1) * $pitch_y}]
}

set x_array_east 0

# K devices: XMN1 in the centre column of both rows, XMN2 around it
set n_w  [expr {[size XMN1 w] / [size XMN1 ng]}]
set n_l  [size XMN1 l]
set n_unit [device bias sg13_lv_nmos [list w $n_w l $n_l nf 4 guard 1]]
units microns
set n_pitch_x [expr {2 * (2 * ($n_l + 0.38) + 0.59 - 0.08)}]
set n_pitch_y [expr {2 * ($n_w / 2 + 0.67 - 0.08)}]
set k_units [expr {int([size XMN2 ng] / 4)}]
set unit_units [expr {int([size XMN1 ng] / 4)}]
set k_columns [expr {($k_units + $unit_units) / 2}]
set k_rows {}
for {set row 0} {$row < 2} {incr row} {
    set line {}
    for {set column 0} {$column < $k_columns} {incr column} {
        lappend line [expr {$column == $k_columns / 2 ? "XMN1" : "XMN2"}]
    }
    lappend k_rows $line
}
set n_offsets [dict create VSS -2.0 VR -1.2 VN -0.4 VD2 0.4]
set y_k 0.0
set y_k_top [mirror_array $n_unit $n_pitch_x $n_pitch_y [expr {$n_l + 0.38}] $k_rows VSS $n_offsets VN $y_k]

# PMOS mirror: 28 units common-centroid about the array's centre, XMP1 and
# XMP2 on the centre cross, XMPN on the diagonals, XMPI around them
set p_w  [expr {[size XMP1 w] / [size XMP1 ng]}]
set p_l  [size XMP1 l]
set p_unit [device bias sg13_lv_pmos [list w $p_w l $p_l nf 4 guard 1]]
units microns
set p_pitch_x [expr {2 * (2 * ($p_l + 0.38) + 0.59 - 0.08)}]
set p_pitch_y [expr {2 * ($p_w / 2 + 0.67 - 0.08)}]
set p_rows {
    {XMPI XMPI XMPI XMPN XMPI XMPI XMPI}
    {XMPI XMPN XMP2 XMP1 XMPI XMPI XMPI}
    {XMPI XMPI XMPI XMP1 XMP2 XMPN XMPI}
    {XMPI XMPI XMPI XMPN XMPI XMPI XMPI}
}
set p_offsets [dict create VDD -2.0 VN -1.2 VP -0.4 IREF 0.4 NBIAS 1.2]
set y_p [expr {$y_k_top + $n_pitch_y / 2 + 2.0 + $p_pitch_y / 2 + 0.4}]
set y_p_top [mirror_array $p_unit $p_pitch_x $p_pitch_y [expr {$p_l + 0.38}] $p_rows VDD $p_offsets VP $y_p]

# ---------------------------------------------------------------- small devices
# One row of devices with channels of Metal4 buses: drains, sources and
# bodies below the row, gates above it. Each terminal reaches its bus on a
# Metal3 stub.
proc channel_row {row_instances body y_row x_start} {
    global devices x_array_east

    # Heights and channel nets
    set half 0.0
    set below {}
    set above {}
    foreach instance $row_instances {
        lassign [nets $instance] drain gate source
        set model [dict get $devices $instance model]
        if {$model eq "rsil"} {
            foreach net [list $drain $gate] {
                if {$net ni $below} { lappend below $net }
            }
            continue
        }
        set w [expr {[size $instance w] / [size $instance ng]}]
        set half [expr {max($half, $w / 2 + 0.68)}]
        foreach net [list $drain $source] {
            if {$net ni $below} { lappend below $net }
        }
        if {$gate ni $above} { lappend above $gate }
    }
    if {$body ni $below} { lappend below $body }
    set y_gates [expr {$y_row + $half + 0.6}]
    set index 0
    foreach net $below {
        set y_bus(s,$net) [expr {$y_row - $half - 0.9 - $index * 0.8}]
        set x_end(s,$net) $x_start
        incr index
    }
    set index 0
    foreach net $above {
        set y_bus(g,$net) [expr {$y_gates + 0.9 + $index * 0.8}]
        set x_end(g,$net) $x_start
        incr index
    }

    set x $x_start
    foreach instance $row_instances {
        lassign [nets $instance] drain gate source
        set model [dict get $devices $instance model]

        if {$model eq "rsil"} {
            # Legs of one generator cell joined in series, ends in the south
            set legs [expr {int([size $instance b]) + 1}]
            set leg_w [size $instance w]
            set leg_l [size $instance l]
            set cell [device bias rsil [list w $leg_w l $leg_l nx $legs bar 0 res_diff_spacing 0.7 end_spacing 0.7]]
            units microns
            set leg_pitch [expr {$leg_w + 0.18}]
            set hx [expr {($legs - 1) * $leg_pitch / 2 + $leg_w / 2 + 1.21}]
            set y_pad [expr {$leg_l / 2 + 0.2}]
            set x [expr {max($x, $x_array_east + 2.0)}]
            set xc [expr {$x + $hx}]
            set yc [expr {$y_row + $y_pad}]
            place $cell $xc $yc
            set x_first [expr {$xc - ($legs - 1) * $leg_pitch / 2}]
            for {set k 0} {$k < $legs - 1} {incr k} {
                set x_leg [expr {$x_first + $k * $leg_pitch}]
                set y_end [expr {$yc + ($k % 2 ? -$y_pad : $y_pad)}]
                rect metal2 $x_leg [expr {$y_end - 0.145}] [expr {$x_leg + $leg_pitch}] [expr {$y_end + 0.145}]
            }
            foreach net [list $drain $gate] x_end_leg [list $x_first [expr {$x_first + ($legs - 1) * $leg_pitch}]] {
                rect metal2 [expr {$x_end_leg - 0.18}] [expr {$y_row - 0.5}] [expr {$x_end_leg + 0.18}] [expr {$y_row + 0.145}]
                via via2 $x_end_leg $y_row 0.145 0.145
                rect metal3 [expr {$x_end_leg - 0.1}] $y_bus(s,$net) [expr {$x_end_leg + 0.1}] $y_row
                via via3 $x_end_leg $y_bus(s,$net)
                set x_end(s,$net) [expr {max($x_end(s,$net), $x_end_leg + 0.3)}]
            }
            set x [expr {$x + 2 * $hx + 2.4}]
            continue
        }

        set w  [size $instance w]
        set l  [size $instance l]
        set nf [expr {int([size $instance ng])}]
        set fw [expr {$w / $nf}]
        set ringed [expr {$instance ni {XMINVN XMSUP}}]
        set options [list w $fw l $l nf $nf guard $ringed]
        switch $instance {
            XMSUP  { lappend options topc 0 botc 0 }
            XMINVN { lappend options viasrc 0 viadrn 0 }
        }
        set cell [device bias $model $options]
        units microns
        set finger [expr {$l + 0.38}]
        # The generator sets the contacts of the 20 um start-up gate 30 nm further out
        set edge [expr {$l / 2 + ($l > 10 ? 0.22 : 0.19)}]
        set hx [expr {$nf * $finger / 2 + ($ringed ? 0.59 : 1.3)}]
        set xc [expr {$x + $hx + 1.2}]
        place $cell $xc $y_row

        # Sources on the even strips, drains on the odd ones
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$nf == 1 ? $xc + (2 * $k - 1) * $edge : $xc + ($k - $nf / 2.0) * $finger}]
            set net [expr {$k % 2 ? $drain : $source}]
            set outward [expr {$k == 0 ? -1 : 1}]
            switch $instance {
                XMSUP {
                    # Contacts of a 0.15 um finger are short of the Metal1 and Metal2 areas
                    rect metal1 $xs [expr {$y_row - 0.105}] [expr {$xs + $outward * 0.6}] [expr {$y_row + 0.105}]
                    rect metal2 $xs [expr {$y_row - 0.145}] [expr {$xs + $outward * 0.6}] [expr {$y_row + 0.145}]
                }
                XMSU {
                    rect metal2 $xs [expr {$y_row - 0.22}] [expr {$xs + $outward * 0.45}] [expr {$y_row + 0.22}]
                }
                XMINVN {
                    # Without Metal2 on its strips, whose corners come within
                    # 0.12 um of the gate pads; each strip leaves on Metal1
                    rect metal1 $xs [expr {$y_row - 0.18}] [expr {$xs + $outward * 0.9}] [expr {$y_row + 0.18}]
                    set xs [expr {$xs + $outward * 0.7}]
                    via via1 $xs $y_row
                    rect metal2 [expr {$xs - 0.15}] [expr {$y_row - 0.3}] [expr {$xs + 0.15}] [expr {$y_row + 0.3}]
                }
            }
            via via2 $xs $y_row 0.1 0.145
            rect metal3 [expr {$xs - 0.1}] $y_bus(s,$net) [expr {$xs + 0.1}] $y_row
            via via3 $xs $y_bus(s,$net)
            set x_end(s,$net) [expr {max($x_end(s,$net), $xs + 0.3)}]
        }

        # Gates up to one strap above the ring; south pads lengthened for M2.d
        set pad [expr {$fw / 2 + 0.22}]
        if {$instance eq "XMSUP"} {
            # The generator's gate pads along a 20 um gate come within 0.16 um
            # of the 0.15 um contacts: one poly contact north of the centre instead
            set pad 0.85
            rect poly [expr {$xc - 0.25}] [expr {$y_row + 0.2}] [expr {$xc + 0.25}] [expr {$y_row + 1.1}]
            rect polycont [expr {$xc - 0.08}] [expr {$y_row + 0.77}] [expr {$xc + 0.08}] [expr {$y_row + 0.93}]
            rect metal1 [expr {$xc - 0.2}] [expr {$y_row + 0.6}] [expr {$xc + 0.2}] [expr {$y_row + 1.1}]
            via via1 $xc [expr {$y_row + $pad}]
        }
        for {set j 0} {$j < $nf} {incr j} {
            set xg [expr {$xc + ($j - ($nf - 1) / 2.0) * $finger}]
            rect metal2 [expr {$xg - 0.1}] [expr {$y_row + $pad}] [expr {$xg + 0.1}] [expr {$y_gates + 0.145}]
            via via2 $xg $y_gates 0.1 0.145
            if {$instance ne "XMSUP"} {
                rect metal2 [expr {$xg - 0.1}] [expr {$y_row - $pad - 0.7}] [expr {$xg + 0.1}] [expr {$y_row - $pad}]
            }
        }
        set xg0 [expr {$xc - ($nf - 1) / 2.0 * $finger}]
        rect metal3 [expr {$xg0 - 0.15}] [expr {$y_gates - 0.15}] [expr {$xg0 + ($nf - 1) * $finger + 0.15}] [expr {$y_gates + 0.15}]
        rect metal3 [expr {$xg0 - 0.1}] $y_gates [expr {$xg0 + 0.1}] $y_bus(g,$gate)
        via via3 $xg0 $y_bus(g,$gate)
        set x_end(g,$gate) [expr {max($x_end(g,$gate), $xg0 + 0.3)}]

        # Guard ring west to the body bus; a device with no ring takes its
        # body from the substrate taps of its neighbours
        if {!$ringed} {
            if {$model eq "sg13_lv_pmos"} {
                # Well joined to the ringed devices either side, whose rings tie it
                rect nwell [expr {$x - 2.0}] [expr {$y_row - 0.8}] [expr {$xc + $hx + 3.2}] [expr {$y_row + 0.8}]
            }
            set x [expr {$xc + $hx + 1.2}]
            continue
        }
        set x_tab [expr {$xc - $hx - 0.6}]
        rect metal1 [expr {$x_tab - 0.3}] [expr {$y_row - 0.3}] [expr {$xc - $hx + 0.16}] [expr {$y_row + 0.3}]
        stack $x_tab $y_row 1 3
        rect metal3 [expr {$x_tab - 0.1}] $y_bus(s,$body) [expr {$x_tab + 0.1}] $y_row
        via via3 $x_tab $y_bus(s,$body)
        set x_end(s,$body) [expr {max($x_end(s,$body), $x_tab + 0.3)}]

        set x [expr {$xc + $hx + 1.2}]
    }

    foreach net $below {
        bus $net metal4 $y_bus(s,$net) $x_end(s,$net)
    }
    foreach net $above {
        bus $net metal4 $y_bus(g,$net) $x_end(g,$net)
    }
    return [list [expr {$y_bus(s,[lindex $below end]) - 0.6}] [expr {$y_bus(g,[lindex $above end]) + 0.6}] $x]
}

# Cascode, start-up, power-down and output devices below the K devices,
# PMOS in their own row; the resistor at the east end of the NMOS row
set n_row {XMC XMCD XMCB XMSUS XMSU XMNB XMPDN XMPDC XMPDS XMPDB XMINVN XR1}
set p_row {XMPC XMSUP XMPDP XMINVP}

lassign [channel_row $p_row VDD -12.0 0.0] y_p_south y_p_north
set y_n_row [expr {$y_p_south - 12.0}]
lassign [channel_row $n_row VSS $y_n_row 0.0] y_south y_n_north

# ---------------------------------------------------------------- trunks and ports
foreach net $trunk_nets {
    if {$y_trunk_low($net) > $y_trunk_high($net)} {
        continue
    }
    rect metal5 [expr {$x_trunk($net) - 0.3}] [expr {$y_trunk_low($net) - 0.3}] [expr {$x_trunk($net) + 0.3}] [expr {$y_p_top + 6.0}]
}

set y_port [expr {$y_p_top + 5.0}]
foreach net {PD PDB IREF NBIAS VDD VSS} {
    pin $net metal5 [expr {$x_trunk($net) - 0.3}] $y_port [expr {$x_trunk($net) + 0.3}] [expr {$y_port + 1.0}]
}

# ---------------------------------------------------------------- output
select top cell
gds write $out/bias.gds
quit -noprompt
