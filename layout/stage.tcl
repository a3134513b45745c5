# -----------------------------------------------------------------------------
# stage.tcl
# Op-amp stage less its input pair, sized from its schematic
# -----------------------------------------------------------------------------

source layout/draw.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------- sizes
set sizes [schematic_sizes $cell]

proc fingers {instance} {
    return [expr {int([size $instance ng])}]
}

# Width of one finger
proc finger {instance} {
    return [expr {[size $instance w] / [fingers $instance]}]
}

load $cell
box values 0 0 0 0

# ---------------------------------------------------------------- rows
# A row is one generator device: its source-drain strips and gate pads come
# out on Metal3 buses, which run east to the trunks. Buses are kept in
# ::buses as net, y and west end.
set buses {}
set gap   2.0

proc pitch {l} {
    return [expr {$l + 0.38}]
}

# Half width and half height of a generator device with its guard ring
proc extent {type w l nf} {
    set well [expr {$type eq "sg13_lv_pmos" ? 0.97 : 0.69}]
    set high [expr {$type eq "sg13_lv_pmos" ? 1.05 : 0.77}]
    return [list [expr {$nf * [pitch $l] / 2 + $well}] [expr {$w / 2 + $high}]]
}

proc bus {net y x} {
    lappend ::buses [list $net $y $x]
}

# strips: net of each strip; gates: net of each finger's top pad, "" for
# none; lower: net of the bottom-pad bus and the fingers it ties. The body
# is tied at the ring's east side on the bottom-pad line.
proc row {type w l strips gates lower tied body x_west y} {
    set nf    [expr {[llength $strips] - 1}]
    lassign [extent $type $w $l $nf] half_x half_y
    set x     [expr {$x_west + $half_x}]
    set cell  [device $::cell $type [list w $w l $l nf $nf guard 1]]
    place $cell $x $y

    set step  [pitch $l]
    set pad   [expr {$w / 2 + 0.22}]
    set x0    [expr {$x - $nf * $step / 2}]

    # A first strip named ring is tied across to the west ring on Metal2
    if {[lindex $strips 0] eq "ring"} {
        rect metal2 [expr {$x0 - 0.655}] [expr {$y - 0.3}] [expr {$x0 + 0.1}] [expr {$y + 0.3}]
        via via1 [expr {$x0 - 0.51}] $y
    }

    # Strip buses spread over the strip length
    set nets  [lsort -unique [lsearch -all -inline -not $strips ring]]
    set count [llength $nets]
    set span  [expr {max($w / 2 - 0.45, 0.3)}]
    foreach net $nets {
        set index [lsearch $nets $net]
        set level($net) [expr {$count == 1 ? 0.0 : -$span + 2 * $span * $index / ($count - 1)}]
    }
    foreach net $nets {
        if {$net eq "ring"} continue
        set first ""
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $strips $k] ne $net} continue
            set xs [expr {$x0 + $k * $step}]
            via via2 $xs [expr {$y + $level($net)}]
            if {$first eq ""} {set first $xs}
        }
        bus $net [expr {$y + $level($net)}] $first
    }

    # Gate pads lengthened outwards for the Metal2 area rule
    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$x0 + ($k + 0.5) * $step}]
        rect metal2 [expr {$xf - 0.145}] [expr {$y + $pad}] [expr {$xf + 0.145}] [expr {$y + $pad + 0.5}]
        rect metal2 [expr {$xf - 0.145}] [expr {$y - $pad - 0.5}] [expr {$xf + 0.145}] [expr {$y - $pad}]
    }

    # Gate buses on the pad rows
    set first ""
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        if {$net eq ""} continue
        set xf [expr {$x0 + ($k + 0.5) * $step}]
        via via2 $xf [expr {$y + $pad}]
        if {$first eq ""} {set first $xf; set gate $net}
    }
    if {$first ne ""} {bus $gate [expr {$y + $pad}] $first}

    set x_ring [expr {$x0 + $nf * $step + 0.51}]
    set first $x_ring
    foreach k $tied {
        set xf [expr {$x0 + ($k + 0.5) * $step}]
        via via2 $xf [expr {$y - $pad}]
        set first [expr {min($first, $xf)}]
    }
    # The body cut is joined to the ring's south side, which leaves no notch
    rect metal1 [expr {$x_ring - 0.145}] [expr {$y - $w / 2 - 0.59}] [expr {$x_ring + 0.145}] [expr {$y - $pad}]
    via via1 $x_ring [expr {$y - $pad}]
    via via2 $x_ring [expr {$y - $pad}]
    rect metal2 $x_ring [expr {$y - $pad - 0.145}] [expr {$x_ring + 0.5}] [expr {$y - $pad + 0.145}]
    bus $body [expr {$y - $pad}] $first

    return [list [expr {$x_west + 2 * $half_x}] $half_y]
}

# Strips of a plain device: sources on the even strips
proc plain {nf source drain} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

proc repeat {count value} {
    return [lrepeat $count $value]
}

# ---------------------------------------------------------------- sizes of the rows
set load_w   [finger XMLOAD1]
set load_l   [size XMLOAD1 l]
set load_ng  [fingers XMLOAD1]
set out_w    [finger XMOUT]
set out_l    [size XMOUT l]
set out_ng   [fingers XMOUT]
set sink_w   [finger XMSINK]
set sinkb_w  [finger XMSINKB]
set tail_w   [finger XMTAIL]
set tailb_w  [finger XMTAILB]
set nmos_l   [size XMSINK l]
set off_w    [size XMOFF w]
set off_l    [size XMOFF l]

# ---------------------------------------------------------------- load mirror
# Two rows of finger pairs that share a drain, A for XMLOAD1 (drain D1) and
# B for XMLOAD2 (drain D2), in the order A B B A on the first row and
# B A A B on the second, so that both centroids meet. A dummy at each end
# has its gate on the VDD line of the bottom pads.
proc load_row {first y} {
    set pairs [expr {$::load_ng / 2}]
    set strips {VDD VDD}
    set gates  {""}
    for {set k 0} {$k < $pairs} {incr k} {
        set a [expr {($k % 4 == 0 || $k % 4 == 3) == ($first eq "A")}]
        lappend strips [expr {$a ? "D1" : "D2"}] VDD
        lappend gates D2 D2
    }
    lappend strips VDD
    lappend gates ""
    set nf [expr {[llength $strips] - 1}]
    return [row sg13_lv_pmos $::load_w $::load_l $strips $gates VDD [list 0 [expr {$nf - 1}]] VDD 0 $y]
}

set nf_load [expr {$load_ng + 2}]
set half    [lindex [extent sg13_lv_pmos $load_w $load_l $nf_load] 1]
set y_load1 [expr {-$half}]
lassign [load_row A $y_load1] east(load1)
set y_load2 [expr {$y_load1 - 2 * $half - $gap}]
lassign [load_row B $y_load2] east(load2)
set y_edge  [expr {$y_load2 - $half - $gap}]

# ---------------------------------------------------------------- output stage
# XMOUT in two rows, the power-down PMOS east of the first
set out_nf  [expr {$out_ng / 2}]
set half    [lindex [extent sg13_lv_pmos $out_w $out_l $out_nf] 1]
set y_out1  [expr {$y_edge - $half}]
lassign [row sg13_lv_pmos $out_w $out_l [plain $out_nf VDD OUT] [repeat $out_nf D1] "" {} VDD 0 $y_out1] east(out1)
lassign [row sg13_lv_pmos $off_w $off_l {ring D1} [list PDB] "" {} VDD [expr {$east(out1) + $gap}] $y_out1] east(off)
set y_out2  [expr {$y_out1 - 2 * $half - $gap}]
lassign [row sg13_lv_pmos $out_w $out_l [plain $out_nf VDD OUT] [repeat $out_nf D1] "" {} VDD 0 $y_out2] east(out2)
set y_edge  [expr {$y_out2 - $half - $gap}]

# ---------------------------------------------------------------- sink and tail
proc nmos_row {instance source drain gate} {
    set nf   [fingers $instance]
    set w    [finger $instance]
    set half [lindex [extent sg13_lv_nmos $w $::nmos_l $nf] 1]
    set y    [expr {$::y_edge - $half}]
    lassign [row sg13_lv_nmos $w $::nmos_l [plain $nf $source $drain] [repeat $nf $gate] "" {} VSS 0 $y] east
    set ::y_edge [expr {$y - $half - $::gap}]
    return $east
}

set east(sink)  [nmos_row XMSINK  SX  OUT  SG]
set east(sinkb) [nmos_row XMSINKB VSS SX   SG]
set east(tail)  [nmos_row XMTAIL  TX  TAIL NBIAS]
set east(tailb) [nmos_row XMTAILB VSS TX   NBIAS]
set y_south [expr {$y_edge + $gap}]

# ---------------------------------------------------------------- trunks
# One Metal4 trunk a net east of the rows. The nets of the passives come
# last, so that their lanes from the east cross few device buses.
set x_rows 0.0
foreach name [array names east] {
    set x_rows [expr {max($x_rows, $east($name))}]
}
set order {D2 TAIL TX SX PDB VDD VSS D1 OUT SG NBIAS}
set x_trunk0 [expr {$x_rows + 1.5}]
foreach net $order {
    set trunk($net) [expr {$x_trunk0 + [lsearch $order $net] * 1.0}]
    set reach($net) {}
}
set x_trunks_east [expr {$trunk([lindex $order end]) + 0.25}]

foreach item $buses {
    lassign $item net y x
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$trunk($net) + 0.2}] [expr {$y + 0.15}]
    via via3 $trunk($net) $y 0.2 0.2
    lappend reach($net) $y
}

# A lane from the passives runs west at y to its trunk; no device bus may
# pass beneath it there
proc lane {net y} {
    foreach item $::buses {
        lassign $item other y_bus
        if {$other ne $net && abs($y_bus - $y) < 0.65 && $::trunk($other) > $::trunk($net) - 0.5} {
            error "lane $net at $y meets the bus of $other at $y_bus"
        }
    }
    lappend ::reach($net) $y
}

# ---------------------------------------------------------------- passives
# RB as two series halves joined at the north, RZ between CB and CC, CB
# south by the sink gate's end of RB and CC north.
set rb_w   [size XRB w]
set rb_l   [expr {[size XRB l] / 2}]
set rz_w   [size XRZ w]
set rz_l   [size XRZ l]
set cb_w   [size XCB w]
set cc_w   [size XCC w]

set rb_cell [device $cell rppd     [list w $rb_w l $rb_l bar 0]]
set rz_cell [device $cell rppd     [list w $rz_w l $rz_l bar 0]]
set cb_cell [device $cell cap_cmim [list w $cb_w l [size XCB l]]]
set cc_cell [device $cell cap_cmim [list w $cc_w l [size XCC l]]]

set rb_pad  [expr {$rb_l / 2 + 0.24}]
set rz_pad  [expr {$rz_l / 2 + 0.24}]
set cb_half [expr {$cb_w / 2 + 0.6}]
set cc_half [expr {$cc_w / 2 + 0.6}]

set x_rba   [expr {$x_trunks_east + 2.5}]
set x_rbb   [expr {$x_rba + 3.0}]
set x_rz    [expr {$x_rbb + 3.0 + $rz_w / 2}]
set x_cap   [expr {$x_rz + 3.0 + $cb_half}]

set y_sg     [expr {$y_south + 1.0}]
set y_rb_bot [expr {$y_sg + 1.6}]
set y_rb     [expr {$y_rb_bot + $rb_pad}]
set y_rb_top [expr {$y_rb + $rb_pad}]
set y_cb     [expr {$y_sg - 1.0 + $cb_half}]
set y_rz     [expr {$y_cb + $cb_half + 2.0}]
set y_cc     [expr {$y_rz + 2.0 + $cc_half}]

place $rb_cell $x_rba $y_rb
place $rb_cell $x_rbb $y_rb
place $rz_cell $x_rz $y_rz
place $cb_cell $x_cap $y_cb
place $cc_cell $x_cap $y_cc

# RB halves joined at the north
rect metal2 $x_rba [expr {$y_rb_top - 0.185}] $x_rbb [expr {$y_rb_top + 0.185}]

# NBIAS end
stack $x_rba $y_rb_bot 2 3
rect metal3 $trunk(NBIAS) [expr {$y_rb_bot - 0.15}] $x_rba [expr {$y_rb_bot + 0.15}]
via via3 $trunk(NBIAS) $y_rb_bot 0.2 0.2
lane NBIAS $y_rb_bot

# Sink gate end, down to the SG lane and east to the bottom plate of CB
rect metal2 [expr {$x_rbb - 0.18}] $y_sg [expr {$x_rbb + 0.18}] $y_rb_bot
stack $x_rbb $y_sg 2 5
rect metal5 $x_rbb [expr {$y_sg - 0.3}] $x_cap [expr {$y_sg + 0.3}]
rect metal3 $trunk(SG) [expr {$y_sg - 0.15}] $x_rbb [expr {$y_sg + 0.15}]
via via3 $trunk(SG) $y_sg 0.2 0.2
lane SG $y_sg

# RZ: its south end to the top plate of CB (D1), its north end to the top
# plate of CC (CZ)
set y_rz_s [expr {$y_rz - $rz_pad}]
set y_rz_n [expr {$y_rz + $rz_pad}]
stack $x_rz $y_rz_s 2 6
rect metal6 $x_rz [expr {$y_rz_s - 0.82}] $x_cap [expr {$y_rz_s + 0.82}]
stack $x_rz $y_rz_n 2 6
rect metal6 $x_rz [expr {$y_rz_n - 0.82}] $x_cap [expr {$y_rz_n + 0.82}]
rect metal3 $trunk(D1) [expr {$y_rz_s - 0.15}] $x_rz [expr {$y_rz_s + 0.15}]
via via3 $trunk(D1) $y_rz_s 0.2 0.2
lane D1 $y_rz_s

# Bottom plate of CC (OUT) by a tab on its west side
set x_tab [expr {$x_cap - $cc_half - 1.2}]
rect metal5 $x_tab [expr {$y_cc - 0.5}] [expr {$x_cap - $cc_half + 0.5}] [expr {$y_cc + 0.5}]
stack $x_tab $y_cc 3 5
rect metal3 $trunk(OUT) [expr {$y_cc - 0.15}] $x_tab [expr {$y_cc + 0.15}]
via via3 $trunk(OUT) $y_cc 0.2 0.2
lane OUT $y_cc

# Guard rings of the resistors joined on Metal1 and taken to VSS
set rb_ring [expr {$rb_w / 2 + 0.56}]
set rz_ring [expr {$rz_w / 2 + 0.56}]
set y_ring  [expr {$y_rz + 1.0}]
rect metal1 $trunk(VSS) [expr {$y_ring - 0.3}] [expr {$x_rz - $rz_ring}] [expr {$y_ring + 0.3}]
stack $trunk(VSS) $y_ring 1 4
lane VSS $y_ring

# ---------------------------------------------------------------- trunk lines
foreach net $order {
    set low  [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal4 [expr {$trunk($net) - 0.25}] [expr {$low - 0.2}] [expr {$trunk($net) + 0.25}] [expr {$high + 0.2}]
    set top($net) $high
}

# ---------------------------------------------------------------- ports
foreach net {D1 D2 TAIL OUT NBIAS PDB VDD VSS} {
    pin $net metal4 [expr {$trunk($net) - 0.25}] [expr {$top($net) - 0.8}] [expr {$trunk($net) + 0.25}] [expr {$top($net) + 0.2}]
}

# ---------------------------------------------------------------- output
select top cell
gds write $out/$cell.gds
quit -noprompt
