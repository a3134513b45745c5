# -----------------------------------------------------------------------------
# core.tcl
# Detector, replica and mirror arrays with their loads
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------- sizes
# Device sizes come from the schematic, so that the drawing follows it
set sizes [schematic_sizes core]

# ---------------------------------------------------------------- cells
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load core
box values 0 0 0 0

set rt_w   [size XRTD w]
set rt_l   [size XRTD l]
set rb_w   [size XRBD w]
set rb_l   [size XRBD l]
set rl_w   [size XRLD w]
set rl_l   [size XRLD l]
set cc_w   [size XCCD w]
set cb_w   [size XCBB w]
set ch_w   [size XCHD w]
set pm_w   [size XMLD w]
set pm_l   [size XMLD l]
set pm_ng  [expr {int([size XMLD ng])}]

# An odd finger count is split in two, so that each side has an even count
set pm_count [expr {$pm_ng % 2 ? 2 * $pm_ng : $pm_ng}]
set pm_fw    [expr {$pm_w / $pm_count}]

# A coupling cap listed with its base net first has that net on the top plate
set base_on_top [expr {[lindex [dict get $sizes XCCD nodes] 0] eq "BASED"}]

set rt_cell [device core rppd     [list w $rt_w l $rt_l bar 0]]
set rb_cell [device core rppd     [list w $rb_w l $rb_l bar 0]]
set rl_cell [device core rppd     [list w $rl_w l [expr {$rl_l / 2.0}] bar 0]]
set cc_cell [device core cap_cmim [list w $cc_w l [size XCCD l]]]
set cb_cell [device core cap_cmim [list w $cb_w l [size XCBB l]]]
set ch_cell [device core cap_cmim [list w $ch_w l [size XCHD l]]]
set pm_cell [device core sg13_lv_pmos [list w $pm_fw l $pm_l nf 1 guard 1]]

# ---------------------------------------------------------------- HBT array
# Columns M R D D R M, eight rows. Each unit is 6.7 by 7.11 um and has its
# collector on Metal1 1.13 um above the centre, its base 1.14 um below and
# its emitter on Metal2 at the centre. Rows carry Metal2, columns Metal3.
set px       6.7
set py       7.11
set columns  {M R D D R M}
set rows     8
set xm       [expr {2.5 * $px}]
set x_west   [expr {-$px / 2}]
set x_east   [expr {5.5 * $px}]
set y_south  -3.33
set y_north  [expr {($rows - 1) * $py + 3.78}]
set y_middle [expr {($rows - 1) * $py / 2}]

# Metal3 lines over the columns
set x_iref_w   [expr {0 * $px + 0.5}]
set x_iref_e   [expr {5 * $px - 0.5}]
set x_baser_w  [expr {1 * $px - 2.0}]
set x_baser_e  [expr {4 * $px + 2.0}]
set x_colr_w   [expr {1 * $px + 0.5}]
set x_colr_e   [expr {4 * $px - 0.5}]
set x_cold_w   [expr {2 * $px - 0.5}]
set x_cold_e   [expr {3 * $px + 0.5}]

# The spine is 1 um wide. Its series impedance at 61.5 GHz sets how evenly the
# rows are driven, and its width adds capacitance to the base net.
set spine      0.5
set line       0.2

# Substrate taps around the array
set tap_w [expr {$x_west - 0.8}]
set tap_e [expr {$x_east + 0.8}]
set tap_s [expr {$y_south - 0.9}]
set tap_n [expr {$y_north + 0.9}]
rect psc [expr {$tap_w - 0.4}] [expr {$tap_s - 0.4}] [expr {$tap_w + 0.4}] [expr {$tap_n + 0.4}]
rect psc [expr {$tap_e - 0.4}] [expr {$tap_s - 0.4}] [expr {$tap_e + 0.4}] [expr {$tap_n + 0.4}]
rect psc [expr {$tap_w - 0.4}] [expr {$tap_s - 0.4}] [expr {$tap_e + 0.4}] [expr {$tap_s + 0.4}]
rect psc [expr {$tap_w - 0.4}] [expr {$tap_n - 0.4}] [expr {$tap_e + 0.4}] [expr {$tap_n + 0.4}]

# Collector or base of one unit: cut to Metal2 at x1, cut to Metal3 at x2
proc terminal {x1 x2 y} {
    via via1 $x1 $y 0.145 0.105
    rect metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.105}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.105}]
    via via2 $x2 $y 0.145 0.105
}

# Contacts in the unit's own substrate ring, tied to the emitter bar
proc unit_tap {xc yc} {
    set x1 [expr {$xc - 3.1}]
    set x2 [expr {$xc + 3.1}]
    set y1 [expr {$yc - 3.08}]
    set y2 [expr {$yc + 3.53}]
    rect psc $x1 $y1 [expr {$x1 + 0.4}] $y2
    rect psc [expr {$x2 - 0.4}] $y1 $x2 $y2
    rect psc $x1 $y1 $x2 [expr {$y1 + 0.4}]
    rect psc $x1 [expr {$y2 - 0.4}] $x2 $y2
    via via1 [expr {$x1 + 0.2}] $yc
    via via1 [expr {$x2 - 0.2}] $yc
}

for {set row 0} {$row < $rows} {incr row} {
    set yc [expr {$row * $py}]
    set yc_col  [expr {$yc + 1.13}]
    set yc_base [expr {$yc - 1.14}]

    for {set column 0} {$column < 6} {incr column} {
        set xc [expr {$column * $px}]
        place npn13G2 $xc $yc
        unit_tap $xc $yc

        # side: +1 in the west half, -1 in the east half, towards the centre
        set side [expr {$column < 3 ? 1 : -1}]
        switch [lindex $columns $column] {
            M {
                terminal [expr {$xc - $side * 0.5}] [expr {$xc + $side * 0.5}] $yc_col
                terminal [expr {$xc - $side * 0.5}] [expr {$xc + $side * 0.5}] $yc_base
            }
            R {
                terminal [expr {$xc - $side * 0.5}] [expr {$xc + $side * 0.5}] $yc_col
                terminal [expr {$xc - $side * 0.5}] [expr {$xc - $side * 2.0}] $yc_base
            }
            D {
                terminal [expr {$xc + $side * 0.5}] [expr {$xc - $side * 0.5}] $yc_col
                set x [expr {$xc + $side * 0.5}]
                via via1 $x $yc_base 0.145 0.105
                rect metal2 [expr {$x - 0.2}] [expr {$yc_base - 0.4}] [expr {$x + 0.2}] [expr {$yc_base + 0.105}]
                via via2 $x $yc_base 0.145 0.105
            }
        }
    }

    # Detector bases: one Metal3 bar across both D columns to the Metal5 spine.
    # Metal3 keeps the base bar off the Metal2 emitter bar beside it.
    rect metal3 [expr {2 * $px + 0.355}] [expr {$yc_base - 0.105}] [expr {3 * $px - 0.355}] [expr {$yc_base + 0.105}]
    stack $xm $yc_base 3 5

    # Emitters: one narrow Metal2 bar along the row, tied to the side taps
    rect metal2 [expr {$tap_w - 0.4}] [expr {$yc - 0.3}] [expr {$tap_e + 0.4}] [expr {$yc + 0.3}]
    foreach x [list $tap_w $tap_e] {
        rect metal2 [expr {$x - 0.4}] [expr {$yc - 0.785}] [expr {$x + 0.4}] [expr {$yc + 0.77}]
        via via1 $x [expr {$yc - 0.4}]
        via via2 $x [expr {$yc + 0.4}]
    }
}

set y_top_row  [expr {($rows - 1) * $py}]
set y_col_s    1.13
set y_col_n    [expr {$y_top_row + 1.13}]
set y_base_s   -1.14
set y_base_n   [expr {$y_top_row - 1.14}]

# VSS lines over the side taps
foreach x [list $tap_w $tap_e] {
    rect metal3 [expr {$x - 0.3}] [expr {$tap_s - 0.4}] [expr {$x + 0.3}] [expr {$tap_n + 0.4}]
}

# ---------------------------------------------------------------- array wiring
# North of the array the COLD bar, RBD, CcD and RtD; south of it the COLR
# and BASER bars, RBR, CcR and RtR, drawn as the mirror image of the north.
set y_cold_bar   [expr {$tap_n + 1.3}]
set y_colr_bar   [expr {$tap_s - 1.3}]
set y_baser_bar  [expr {$y_colr_bar - 1.2}]
set y_rbr        [expr {$y_baser_bar - 1.5}]
set y_rbd        [expr {$y_south + $y_north - $y_rbr}]

proc vline {x y1 y2 {half 0.2}} {
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hbar {y x1 x2 {half 0.25}} {
    rect metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

vline $x_iref_w  $y_rbr      $y_rbd
vline $x_iref_e  $y_base_s   $y_col_n
vline $x_baser_w $y_baser_bar $y_base_n
vline $x_baser_e $y_baser_bar $y_base_n
vline $x_colr_w  $y_colr_bar $y_col_n
vline $x_colr_e  $y_colr_bar $y_col_n
vline $x_cold_w  $y_col_s    $y_cold_bar
vline $x_cold_e  $y_col_s    $y_cold_bar

# Mirror lines joined across the middle of the array
hbar $y_middle $x_iref_w $x_iref_e
via via3 $x_iref_w $y_middle
via via3 $x_iref_e $y_middle

hbar $y_baser_bar $x_baser_w $x_baser_e
via via3 $x_baser_w $y_baser_bar
via via3 $x_baser_e $y_baser_bar
via via3 $xm $y_baser_bar

via via3 $x_colr_w $y_colr_bar
via via3 $x_colr_e $y_colr_bar
via via3 $x_cold_w $y_cold_bar
via via3 $x_cold_e $y_cold_bar

# ---------------------------------------------------------------- RF groups
# side +1 draws the detector's group north of the array, -1 the replica's
# south of it. Returns the y of the base net's cut under the coupling cap,
# the y of the termination's near end and the layer of the port plate.
set cc_half   [expr {$cc_w / 2 + 0.6}]
set rt_half   [expr {$rt_l / 2 + 1.1}]
set x_link    [expr {$x_iref_w + 2.75}]

proc rf_group {side y_rb y_tap} {
    global xm rb_cell rb_w rb_l cc_cell cc_half rt_cell rt_w rt_l rt_half x_iref_w x_link base_on_top

    # Base resistor, turned so that its base end sits at the spine
    set x_rb_pad [expr {$xm - 1.0}]
    set x_rb     [expr {$x_rb_pad - $rb_l / 2 - 0.24}]
    place $rb_cell $x_rb $y_rb 90
    set x_rb_far [expr {$x_rb - $rb_l / 2 - 0.24}]
    via via2 $x_rb_pad $y_rb
    via via2 $x_rb_far $y_rb
    rect metal3 $x_rb_pad [expr {$y_rb - 0.2}] $xm [expr {$y_rb + 0.2}]
    rect metal3 $x_iref_w [expr {$y_rb - 0.2}] $x_rb_far [expr {$y_rb + 0.2}]
    set y_ring [expr {$y_rb - $side * ($rb_w / 2 + 0.56)}]
    rect metal1 [expr {$x_rb - 0.4}] $y_ring [expr {$x_rb + 0.4}] $y_tap

    # Coupling cap, base net on the plate that the schematic names
    set y_cap [expr {$y_rb + $side * ($rb_w / 2 + 2.3 + $cc_half)}]
    place $cc_cell $xm $y_cap
    set y_edge  [expr {$y_cap - $side * $cc_half}]
    set y_stack [expr {$y_edge - $side * 0.9}]
    if {$base_on_top} {
        rect metal6 [expr {$xm - 0.82}] $y_cap [expr {$xm + 0.82}] [expr {$y_stack - $side * 0.82}]
        stack $xm $y_stack 5 6
    } else {
        rect metal5 [expr {$xm - 0.3}] $y_edge [expr {$xm + 0.3}] $y_stack
    }

    # Termination beyond the cap, its near end up to the other plate
    set y_rt [expr {$y_cap + $side * ($cc_half + 1.5 + $rt_half)}]
    place $rt_cell $xm $y_rt
    set y_near [expr {$y_rt - $side * ($rt_l / 2 + 0.24)}]
    set y_far  [expr {$y_rt + $side * ($rt_l / 2 + 0.24)}]
    if {$base_on_top} {
        rect metal5 [expr {$xm - 1.0}] $y_cap [expr {$xm + 1.0}] [expr {$y_near + $side * 0.31}]
        stack $xm $y_near 2 5
        set port_layer metal5
    } else {
        rect metal6 [expr {$xm - 1.0}] $y_cap [expr {$xm + 1.0}] [expr {$y_near + $side * 0.82}]
        stack $xm $y_near 2 6
        set port_layer metal6
    }

    # Far end to the guard ring, the ring to the array taps on Metal4
    set y_rt_ring [expr {$y_rt + $side * ($rt_l / 2 + 0.99)}]
    rect metal2 [expr {$xm - 0.145}] $y_far [expr {$xm + 0.145}] [expr {$y_rt_ring + $side * 0.145}]
    via via1 $xm $y_rt_ring
    set x_rt_ring [expr {$xm - $rt_w / 2 - 0.56}]
    stack $x_rt_ring $y_rt 1 4
    hbar $y_rt $x_link $x_rt_ring
    rect metal4 [expr {$x_link - 0.25}] $y_rt [expr {$x_link + 0.25}] $y_tap
    stack $x_link $y_tap 1 4

    return [list $y_stack $y_near $port_layer]
}

lassign [rf_group  1 $y_rbd $tap_n] y_spine_top y_rfin rfin_layer
lassign [rf_group -1 $y_rbr $tap_s] y_link_bottom

rect metal5 [expr {$xm - $spine}] [expr {$y_base_s - 0.2}] [expr {$xm + $spine}] $y_spine_top
stack $xm $y_rbd 3 5
vline $xm $y_link_bottom $y_baser_bar $line
stack $xm $y_link_bottom 3 5

# ---------------------------------------------------------------- VBB decoupling
set cb_half [expr {$cb_w / 2 + 0.6}]
set x_cb    [expr {$tap_w - 1.5 - $cb_half}]
place $cb_cell $x_cb $y_middle
set x_cb_tab [expr {$x_cb + $cb_half + 1.2}]
rect metal6 $x_cb [expr {$y_middle - 0.82}] [expr {$x_cb_tab + 0.82}] [expr {$y_middle + 0.82}]
stack $x_cb_tab $y_middle 4 6
hbar $y_middle $x_cb_tab $x_iref_w
set y_cb_vss [expr {$y_middle - $cb_half + 2.0}]
rect metal5 $x_cb [expr {$y_cb_vss - 0.5}] $tap_w [expr {$y_cb_vss + 0.5}]
stack $tap_w $y_cb_vss 3 5

# ---------------------------------------------------------------- loads
# RL halves interleaved A B B A (A is RLD, B is RLR), the PMOS fingers above
# them common-centroid with a dummy at each end, and both hold caps east.
set x_load   [expr {$tap_e + 2.5}]
set rl_pitch [expr {$rl_w + 1.12}]
set rl_pad   [expr {$rl_l / 4 + 0.24}]
set y_rl_top [expr {$y_middle + $rl_pad}]
set y_rl_bot [expr {$y_middle - $rl_pad}]
for {set k 0} {$k < 4} {incr k} {
    set x_rl($k) [expr {$x_load + $rl_w / 2 + 0.8 + $k * $rl_pitch}]
    place $rl_cell $x_rl($k) $y_middle
}
set x_rl_ring [expr {$x_rl(0) - $rl_w / 2 - 0.56}]
rect metal1 [expr {$tap_e - 0.4}] [expr {$y_middle - 0.3}] $x_rl_ring [expr {$y_middle + 0.3}]

rect metal2 $x_rl(0) [expr {$y_rl_top - 0.185}] $x_rl(1) [expr {$y_rl_top + 0.185}]
rect metal2 $x_rl(1) [expr {$y_rl_bot - 0.185}] $x_rl(2) [expr {$y_rl_bot + 0.185}]
via via2 $x_rl(0) $y_rl_bot
via via2 $x_rl(3) $y_rl_bot
rect metal3 $x_rl(0) [expr {$y_rl_bot - 0.2}] $x_rl(3) [expr {$y_rl_bot + 0.2}]

set pm_pitch  [expr {$pm_l + 1.4}]
set pm_strip  [expr {$pm_l / 2 + 0.19}]
set pm_gate   [expr {$pm_fw / 2 + 0.22}]
set pm_ring   [expr {$pm_l / 2 + 0.7}]
set pm_bus    [expr {max($pm_fw / 4, 0.55)}]
set y_pm      [expr {$y_rl_top + 1.5 + $pm_fw / 2 + 1.05}]
set y_pm_cold [expr {$y_pm + $pm_bus}]
set y_pm_colr [expr {$y_pm - $pm_bus}]
set order     D
for {set k 0} {$k < $pm_count} {incr k} {
    lappend order {*}[expr {$k % 2 ? {B A} : {A B}}]
}
lappend order D
set x_pm0 [expr {$x_load + $pm_ring + 0.4}]
set index 0
foreach kind $order {
    set x [expr {$x_pm0 + $index * $pm_pitch}]
    place $pm_cell $x $y_pm
    switch $kind {
        D {
            set ring [expr {$index == 0 ? $x - $pm_ring : $x + $pm_ring}]
            rect metal2 [expr {$x - $pm_strip - 0.1}] [expr {$y_pm - $pm_gate - 0.145}] [expr {$x + $pm_strip + 0.1}] [expr {$y_pm + $pm_gate + 0.145}]
            rect metal2 $x [expr {$y_pm - 0.3}] $ring [expr {$y_pm + 0.3}]
            via via1 $ring $y_pm
            via via2 $ring $y_pm
        }
        default {
            # Both gate pads tied to the drain, down to the bus cut
            foreach sign {1 -1} {
                rect metal2 $x [expr {$y_pm + $sign * $pm_bus}] [expr {$x + $pm_strip + 0.1}] [expr {$y_pm + $sign * ($pm_gate + 0.145)}]
            }
            via via2 [expr {$x - $pm_strip}] $y_pm
            via via2 [expr {$x + $pm_strip}] [expr {$kind eq "A" ? $y_pm_cold : $y_pm_colr}]
        }
    }
    incr index
}
set x_pm_w [expr {$x_pm0 - $pm_ring}]
set x_pm_e [expr {$x_pm0 + ($index - 1) * $pm_pitch + $pm_ring}]
rect metal3 $x_pm_w [expr {$y_pm - 0.15}] $x_pm_e [expr {$y_pm + 0.15}]

# VDD from the RL tops to the PMOS sources
set x_vdd [expr {($x_rl(0) + $x_rl(1)) / 2}]
stack $x_vdd $y_rl_top 2 4
rect metal4 [expr {$x_vdd - 0.25}] $y_rl_top [expr {$x_vdd + 0.25}] $y_pm
via via3 $x_vdd $y_pm

# Collector trunks on Metal4 east of the loads
set x_colr_trunk [expr {max($x_pm_e, $x_rl(3) + $rl_w / 2 + 0.8) + 1.5}]
set x_cold_trunk [expr {$x_colr_trunk + 1.5}]
rect metal3 [expr {$x_pm0 + $pm_strip}] [expr {$y_pm_cold - 0.15}] $x_cold_trunk [expr {$y_pm_cold + 0.15}]
rect metal3 [expr {$x_pm0 + $pm_strip}] [expr {$y_pm_colr - 0.15}] $x_colr_trunk [expr {$y_pm_colr + 0.15}]
via via3 $x_cold_trunk $y_pm_cold
via via3 $x_colr_trunk $y_pm_colr

stack $x_rl(2) $y_rl_top 2 4
hbar $y_rl_top $x_rl(2) $x_colr_trunk
via via2 $x_rl(3) $y_rl_top
rect metal3 $x_rl(3) [expr {$y_rl_top - 0.2}] $x_cold_trunk [expr {$y_rl_top + 0.2}]
via via3 $x_cold_trunk $y_rl_top

hbar $y_cold_bar $x_cold_w $x_cold_trunk
hbar $y_colr_bar $x_colr_w $x_colr_trunk
rect metal4 [expr {$x_cold_trunk - 0.25}] $y_rl_top [expr {$x_cold_trunk + 0.25}] $y_cold_bar
rect metal4 [expr {$x_colr_trunk - 0.25}] $y_colr_bar [expr {$x_colr_trunk + 0.25}] $y_pm_colr

# Hold caps, top plates to the trunks, bottom plates joined to VSS
set ch_half [expr {$ch_w / 2 + 0.6}]
set x_ch    [expr {$x_cold_trunk + 2.0 + $ch_half}]
set y_chd   [expr {$y_middle + $ch_half + 1.0}]
set y_chr   [expr {$y_middle - $ch_half - 1.0}]
place $ch_cell $x_ch $y_chd
place $ch_cell $x_ch $y_chr
rect metal5 [expr {$x_ch - 3}] $y_chr [expr {$x_ch + 3}] $y_chd
rect metal6 $x_cold_trunk [expr {$y_chd - 0.82}] $x_ch [expr {$y_chd + 0.82}]
rect metal6 $x_colr_trunk [expr {$y_chr - 0.82}] $x_ch [expr {$y_chr + 0.82}]
stack $x_cold_trunk $y_chd 4 6
stack $x_colr_trunk $y_chr 4 6

set y_ch_vss [expr {$y_colr_bar - 2.0}]
rect metal5 [expr {$x_ch - 0.5}] $y_chr [expr {$x_ch + 0.5}] $y_ch_vss
stack $x_ch $y_ch_vss 3 5
hbar $y_ch_vss $tap_e $x_ch
rect metal3 [expr {$tap_e - 0.3}] $y_ch_vss [expr {$tap_e + 0.3}] $tap_s
via via3 $tap_e $y_ch_vss

# ---------------------------------------------------------------- ports
pin RFIN $rfin_layer [expr {$xm - 1.0}] [expr {$y_rfin - 0.31}] [expr {$xm + 1.0}] [expr {$y_rfin + 0.31}]
pin IREF metal4 [expr {$x_cb_tab + 1.0}] [expr {$y_middle - 0.25}] [expr {$x_cb_tab + 2.0}] [expr {$y_middle + 0.25}]
pin COLD metal4 [expr {$x_cold_trunk - 1.5}] [expr {$y_cold_bar - 0.25}] [expr {$x_cold_trunk - 0.5}] [expr {$y_cold_bar + 0.25}]
pin COLR metal4 [expr {$x_colr_trunk - 1.5}] [expr {$y_colr_bar - 0.25}] [expr {$x_colr_trunk - 0.5}] [expr {$y_colr_bar + 0.25}]
pin VDD  metal3 $x_pm_w [expr {$y_pm - 0.15}] [expr {$x_pm_w + 1.0}] [expr {$y_pm + 0.15}]
pin VSS  metal1 [expr {$tap_w - 0.4}] [expr {$y_middle - 1.0}] [expr {$tap_w + 0.4}] [expr {$y_middle + 1.0}]

# ---------------------------------------------------------------- output
select top cell
gds write $out/core.gds
quit -noprompt
