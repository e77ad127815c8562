# ==============================================================================
# seslog_logcell.tcl  Log cell layout: log pair and four OTA slices
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes, as in xschem/seslog_logcell.sch (W total, um)
# ------------------------------------------------------------------------------

set pair_W    1000
set pair_L    0.5
set pair_nf   50
set load_W    10
set load_L    20
set load_nf   2
set casc_W    6
set casc_L    2
set casc_nf   2
set input_W   2.5
set input_L   10
set input_nf  2
set diode_W   100
set diode_L   5
set diode_nf  10

# ------------------------------------------------------------------------------
# Placement and wiring pitches (um)
# ------------------------------------------------------------------------------

set cell_gap    0.3
set row_gap     0.5
set column_gap  3.0
set ring_margin 1.2
set ring_gap    2.5
set load_group  2
set diode_per_row 4
set bus_width   0.5
set line_width  0.5
set line_pitch  1.0
set bus_pitch   0.8
set slices      4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hbus {x1 x2 y} {
    global bus_width
    set half [expr {$bus_width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {x y1 y2} {
    global line_width
    set half [expr {$line_width / 2.0}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# One generated cell per device kind, size and gate contact side; fingers are
# wired to their nets in this script, so one cell may hold the fingers of two
# matched devices.
proc device_cell {type w l nf contacts} {
    global device_cells
    set key "$type $w $l $nf $contacts"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::$type \
            w $w l $l nf $nf guard 0 \
            topc [expr {$contacts ne "bottom"}] botc [expr {$contacts ne "top"}]]
    }
    return $device_cells($key)
}

# Geometry of a placed device, from the kit generator's rules: finger pitch
# l + 0.29, contact strips between fingers, gate pads above and below. With
# pads on one side only, the generator centres the cell and not the
# diffusion, which then sits 0.155 um off the origin (nfet), away from the pads.
proc place_device {type w l nf cx cy {flip 0} {contacts both}} {
    if {$contacts ne "both" && ![string match *nfet* $type]} {
        error "one-sided gate contacts are drawn for nfets only"
    }
    set cell [device_cell $type $w $l $nf $contacts]
    set y [expr {$cy + [dict get {both 0 top 0.155 bottom -0.155} $contacts]}]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [um $cx] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $cx] [um $y]
    }
    set pad [expr {[string match *pfet* $type] ? 0.205 : 0.16}]
    return [dict create cx $cx cy $cy w $w l $l nf $nf pitch [expr {$l + 0.29}] \
        sign [expr {$flip ? -1 : 1}] pad $pad]
}

proc strip_x {device k} {
    dict with device {}
    return [expr {$cx + $sign * ($k - $nf / 2.0) * $pitch}]
}

proc gate_x {device f} {
    dict with device {}
    return [expr {$cx + $sign * ($f - ($nf - 1) / 2.0) * $pitch}]
}

# y range of the top (side 1) or bottom (side -1) gate pads
proc pad_y {device side} {
    dict with device {}
    set near [expr {$w / 2.0 + $pad}]
    set far  [expr {$near + 0.23}]
    if {$side > 0} {
        return [list [expr {$cy + $near}] [expr {$cy + $far}]]
    }
    return [list [expr {$cy - $far}] [expr {$cy - $near}]]
}

# m1 bar joining the gate pads of fingers first..last on one side
proc gate_bar {device side first last} {
    set l [dict get $device l]
    lassign [pad_y $device $side] y1 y2
    set xa [gate_x $device $first]
    set xb [gate_x $device $last]
    set x1 [expr {min($xa, $xb) - $l / 2.0 + 0.02}]
    set x2 [expr {max($xa, $xb) + $l / 2.0 - 0.02}]
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $x2 $y1 $y2]
}

# A via from a gate bar to an m2 line laid just outside it. The via's m1
# grows away from the device, so that it keeps its spacing to the strips.
proc bar_via {x bar side} {
    lassign $bar x1 x2 y1 y2
    if {$side > 0} {
        via1 $x [expr {$y1 + 0.16}]
    } else {
        via1 $x [expr {$y2 - 0.16}]
    }
}

# m2 line over the bar's vias, returns its centre
proc bar_line {x1 x2 bar side} {
    lassign $bar bx1 bx2 y1 y2
    if {$side > 0} {
        rect metal2 $x1 $y1 $x2 [expr {$y1 + 0.5}]
        return [expr {$y1 + 0.25}]
    }
    rect metal2 $x1 [expr {$y2 - 0.5}] $x2 $y2
    return [expr {$y2 - 0.25}]
}

# Ties the top gate pad of finger f to strip k beside it
proc gate_to_strip {device f k} {
    set l [dict get $device l]
    set w [dict get $device w]
    set cy [dict get $device cy]
    lassign [pad_y $device 1] y1 y2
    set xs [strip_x $device $k]
    set xg [gate_x $device $f]
    rect metal1 [expr {$xs - 0.115}] [expr {$cy + $w / 2.0 - 0.1}] [expr {$xs + 0.115}] $y2
    set x1 [expr {min($xs - 0.115, $xg - $l / 2.0 + 0.02)}]
    set x2 [expr {max($xs + 0.115, $xg + $l / 2.0 - 0.02)}]
    rect metal1 $x1 $y1 $x2 $y2
}

# m2 bus centres spread over the strip height of a device row
proc bus_rows {device count} {
    set w [dict get $device w]
    set cy [dict get $device cy]
    set span [expr {$w / 2.0 - 0.5}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$cy - $span + 2.0 * $span * $i / ($count - 1)}]
    }
    return $rows
}

proc strip_vias {device strips y} {
    foreach k $strips {
        via1 [strip_x $device $k] $y
    }
}

# Finger order ABBA ABBA ..., cut to the number of fingers
proc abba {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [lindex {A B B A} [expr {$i % 4}]]
    }
    return $order
}

# ABBA row of two separate devices: A in halves at the ends, B whole between
proc split_row {type w l nf x0 width y} {
    global cell_gap
    set half_width [row_width $l [expr {$nf / 2}]]
    set whole_width [row_width $l $nf]
    set row [expr {2 * $half_width + $whole_width + 2 * $cell_gap}]
    set x [expr {$x0 + ($width - $row) / 2.0}]
    set a1 [place_device $type $w $l [expr {$nf / 2}] [expr {$x + $half_width / 2.0}] $y]
    set x [expr {$x + $half_width + $cell_gap}]
    set b  [place_device $type $w $l $nf [expr {$x + $whole_width / 2.0}] $y]
    set x [expr {$x + $whole_width + $cell_gap}]
    set a2 [place_device $type $w $l [expr {$nf / 2}] [expr {$x + $half_width / 2.0}] $y 1]
    return [list $a1 $b $a2]
}

proc even_strips {device} {
    set strips {}
    for {set k 0} {$k <= [dict get $device nf]} {incr k 2} {lappend strips $k}
    return $strips
}

proc odd_strips {device} {
    set strips {}
    for {set k 1} {$k <= [dict get $device nf]} {incr k 2} {lappend strips $k}
    return $strips
}

# m1 from a strip out of the diffusion on the side without gate pads, and a
# via to the bus there
proc strip_exit {device k y} {
    set x [strip_x $device $k]
    set cy [dict get $device cy]
    rect metal1 [expr {$x - 0.115}] [expr {min($cy, $y) - 0.16}] [expr {$x + 0.115}] [expr {max($cy, $y) + 0.16}]
    via1 $x $y
}

# Tap ring on the box edges, drawn by the kit's own procedure. Rings that
# share a side paint it twice, which leaves one tap line between them.
proc tap_ring {x1 y1 x2 y2 contact diffusion} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::guard_ring_draw $contact $diffusion
}

# m1 over a vertical tap line, for vias from the supply buses
proc tap_metal {x y1 y2} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.4}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.4}]]
    sky130::mcon_draw vert
}

# ------------------------------------------------------------------------------
# Derived finger sizes and footprints
# ------------------------------------------------------------------------------

foreach kind {pair load casc input diode} {
    set ${kind}_w [expr {[set ${kind}_W] / double([set ${kind}_nf])}]
}
foreach {kind nf} [list load $load_nf casc $casc_nf input $input_nf] {
    if {$nf % 2} {
        error "$kind nf must be even for its ABBA split"
    }
}
if {$pair_nf % 2} {
    error "pair nf must be even: the pair fingers go in source-sharing twos"
}
if {(2 * $diode_nf) % $diode_per_row || $diode_per_row % 4} {
    error "diode fingers must fill whole ABBA rows"
}
set diode_rows [expr {2 * $diode_nf / $diode_per_row}]

proc row_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.54}]
}
proc split_width {l nf} {
    global cell_gap
    return [expr {2 * [row_width $l [expr {$nf / 2}]] + [row_width $l $nf] + 2 * $cell_gap}]
}
set casc_row  [split_width $casc_L $casc_nf]
set input_row [expr {2 * [row_width $input_L [expr {$input_nf / 2}]] + $cell_gap}]
set diode_row [row_width $diode_L $diode_per_row]
set column_width [expr {max($casc_row, $input_row, $diode_row, 9 * $line_pitch) + 1.0}]
set pair_row  [expr {[row_width $pair_L [expr {2 * $pair_nf + 2}]] + 0.1}]
set load_row  [expr {max([row_width $load_L [expr {2 * $load_nf}]], [split_width $load_L $load_nf]) + 0.1}]
set cell_width [expr {max($slices * $column_width + ($slices - 1) * $column_gap, $pair_row, $load_row)}]
set column_start [expr {($cell_width - $slices * $column_width - ($slices - 1) * $column_gap) / 2.0}]

# row half-heights with the m2 gate lines
set casc_half  [expr {$casc_w / 2.0 + 0.7}]
set diode_half [expr {$diode_w / 2.0 + 0.5}]
set load_half  [expr {$load_w / 2.0 + 0.6}]
set pair_half  [expr {$pair_w / 2.0 + 0.6}]

# input block: two rows, each with its gate lines beside the diffusion and
# the strips' buses beyond them, listed from the bottom up
set input_steps [dict create \
    edge  [expr {$bus_width / 2.0}] \
    pitch $bus_pitch \
    gap   [expr {$input_w / 2.0 + 0.41}]]
set input_lines {
    SSB2 edge
    SCB2 pitch
    SA2  pitch
    ROW2 gap
    SB2  gap
    SSA  pitch
    SCA  pitch
    SB1  pitch
    ROW1 gap
    SA1  gap
    SCB1 pitch
    SSB1 pitch
}

# ------------------------------------------------------------------------------
# Rows from the bottom up
# ------------------------------------------------------------------------------

set y_diode {}
set edge $ring_margin
for {set r 0} {$r < $diode_rows} {incr r} {
    lappend y_diode [expr {$edge + $diode_half}]
    set edge [expr {$edge + 2 * $diode_half + $row_gap}]
}
set y_input [dict create]
foreach {name step} $input_lines {
    set edge [expr {$edge + [dict get $input_steps $step]}]
    dict set y_input $name $edge
}
set y_ptap  [expr {$edge + [dict get $input_steps edge] + $ring_margin}]
set y_casc  [expr {$y_ptap + $ring_margin + $casc_half}]
set y_pring [expr {$y_casc + $casc_half + $ring_margin}]
set y_nring [expr {$y_pring + $ring_gap}]

# Two load rows a slice, the lower one first. An n tap line under every group
# of load rows and under the pair keeps every pfet within the latch-up
# distance of a tap.
set n_taps [list $y_nring]
set y_load {}
set edge [expr {$y_nring + $ring_margin}]
set load_rows [expr {2 * $slices}]
for {set r 1} {$r <= $load_rows} {incr r} {
    lappend y_load [expr {$edge + $load_half}]
    set edge [expr {$edge + 2 * $load_half + $row_gap}]
    if {$r % $load_group == 0 || $r == $load_rows} {
        set tap [expr {$edge - $row_gap + $ring_margin}]
        lappend n_taps $tap
        set edge [expr {$tap + $ring_margin}]
    }
}
set y_pair [expr {$edge + $pair_half}]
set y_ntop [expr {$y_pair + $pair_half + $ring_margin}]
lappend n_taps $y_ntop

set x_left   [expr {-$ring_margin}]
set x_right  [expr {$cell_width + $ring_margin}]
set x_mid    [expr {$cell_width / 2.0}]
set x_pleft  [expr {$column_start - $column_gap / 2.0}]
set x_vss    [expr {min($x_left, $x_pleft) - 1.0}]

# ------------------------------------------------------------------------------
# Guard rings: p+ taps at VSS around each slice and between its cascodes and
# inputs, n taps at VDD around the pfets
# ------------------------------------------------------------------------------

load seslog_logcell

for {set n 1} {$n <= $slices} {incr n} {
    set x0 [expr {$column_start + ($n - 1) * ($column_width + $column_gap) - $column_gap / 2.0}]
    set x1 [expr {$x0 + $column_width + $column_gap}]
    tap_ring $x0 0 $x1 $y_ptap psc psd
    tap_ring $x0 $y_ptap $x1 $y_pring psc psd
}
tap_metal $x_pleft 0 $y_pring

rect nwell [expr {$x_left - 0.4}] [expr {$y_nring - 0.4}] [expr {$x_right + 0.4}] [expr {$y_ntop + 0.4}]
foreach low [lrange $n_taps 0 end-1] high [lrange $n_taps 1 end] {
    tap_ring $x_left $low $x_right $high nsc nsd
    tap_metal $x_left $low $high
    tap_metal $x_right $low $high
}

# ------------------------------------------------------------------------------
# Log pair: one row of source-sharing finger twos, ABBA, a dummy at each end
# ------------------------------------------------------------------------------

set fingers [expr {2 * $pair_nf + 2}]
set pair [place_device sky130_fd_pr__pfet_01v8 $pair_w $pair_L $fingers $x_mid $y_pair]
lassign [bus_rows $pair 3] y_pair_vss y_pair_sb y_pair_sa

set order [abba $pair_nf]
set sa_strips {}
set sb_strips {}
set vss_strips [list 0 $fingers]
for {set k 1} {$k < $fingers} {incr k 2} {
    lappend vss_strips $k
}
for {set u 0} {$u < $pair_nf} {incr u} {
    if {[lindex $order $u] eq "A"} {
        lappend sa_strips [expr {2 * $u + 2}]
    } else {
        lappend sb_strips [expr {2 * $u + 2}]
    }
}

hbus $x_vss $cell_width $y_pair_vss
hbus 0 $cell_width $y_pair_sa
hbus 0 $cell_width $y_pair_sb
strip_vias $pair $vss_strips $y_pair_vss
strip_vias $pair $sa_strips $y_pair_sa
strip_vias $pair $sb_strips $y_pair_sb

# dummies: gate, drain and source at VSS
gate_to_strip $pair 0 0
gate_to_strip $pair [expr {$fingers - 1}] $fingers
set vg_bar [gate_bar $pair 1 1 [expr {$fingers - 2}]]

# ------------------------------------------------------------------------------
# OTA loads: two rows a slice, every gate at MRn
# ------------------------------------------------------------------------------

# The upper row holds MLnAU and MLnBU as one ABBA device with the VDD strips
# shared. No strip can be shared in the lower row, so MLnAL is drawn in halves
# at its ends and MLnBL whole between them. The gate pads of the two rows face
# each other under one m1 slab, which the MLnBL drains tie to MRn.
set load_fingers [expr {2 * $load_nf}]
set load_order [abba $load_fingers]
set loads {}
for {set n 1} {$n <= $slices} {incr n} {
    set y_lower [lindex $y_load [expr {2 * ($slices - $n)}]]
    set y_upper [lindex $y_load [expr {2 * ($slices - $n) + 1}]]

    # upper row: drains NLnA and NLnB
    set upper [place_device sky130_fd_pr__pfet_01v8_lvt $load_w $load_L $load_fingers $x_mid $y_upper]
    lassign [bus_rows $upper 3] y_vdd y_nlb y_nla
    set vdd_strips {}
    set nla_strips {}
    set nlb_strips {}
    for {set k 0} {$k <= $load_fingers} {incr k} {
        if {$k % 2} {
            lappend vdd_strips $k
            continue
        }
        set f [expr {$k < $load_fingers ? $k : $k - 1}]
        if {[lindex $load_order $f] eq "A"} {
            lappend nla_strips $k
        } else {
            lappend nlb_strips $k
        }
    }
    hbus $x_left $x_right $y_vdd
    hbus 0 $cell_width $y_nlb
    hbus 0 $cell_width $y_nla
    strip_vias $upper $vdd_strips $y_vdd
    strip_vias $upper $nla_strips $y_nla
    strip_vias $upper $nlb_strips $y_nlb
    via1 $x_left $y_vdd
    via1 $x_right $y_vdd

    # lower row: A drain OUT, source NLnA; B drain MRn, source NLnB
    set lower [split_row sky130_fd_pr__pfet_01v8_lvt $load_w $load_L $load_nf 0 $cell_width $y_lower]
    lassign $lower a1 b a2
    lassign [bus_rows $b 4] y_nlb_low y_mr y_nla_low y_out
    foreach y [list $y_nlb_low $y_mr $y_nla_low $y_out] {hbus 0 $cell_width $y}
    foreach a [list $a1 $a2] {
        strip_vias $a [even_strips $a] $y_out
        strip_vias $a [odd_strips $a] $y_nla_low
    }
    strip_vias $b [even_strips $b] $y_mr
    strip_vias $b [odd_strips $b] $y_nlb_low

    # gate slab between the rows
    set bars [list [gate_bar $upper -1 0 [expr {$load_fingers - 1}]]]
    foreach device $lower {
        lappend bars [gate_bar $device 1 0 [expr {[dict get $device nf] - 1}]]
    }
    set slab_x1 [tcl::mathfunc::min {*}[lmap bar $bars {lindex $bar 0}]]
    set slab_x2 [tcl::mathfunc::max {*}[lmap bar $bars {lindex $bar 1}]]
    lassign [pad_y $b 1] slab_y1 pad_top
    set slab_y2 [lindex [pad_y $upper -1] 1]
    rect metal1 $slab_x1 $slab_y1 $slab_x2 $slab_y2
    foreach k [even_strips $b] {
        set xs [strip_x $b $k]
        rect metal1 [expr {$xs - 0.115}] [expr {$y_lower + $load_w / 2.0 - 0.1}] [expr {$xs + 0.115}] $pad_top
    }

    lappend loads [dict create y_vdd $y_vdd y_out $y_out y_mr $y_mr \
        NLA [list $y_nla $y_nla_low] NLB [list $y_nlb $y_nlb_low]]
}

# ------------------------------------------------------------------------------
# OTA slices: cascodes, inputs and diodes in a column each
# ------------------------------------------------------------------------------

# Drains on the even strips, sources on the odd ones; A gates go up to the
# SA line above the row, B gates down to the SB line below it.
proc wire_split_row {devices x0 x1 drain_a source_a drain_b source_b} {
    lassign $devices a1 b a2
    lassign [bus_rows $b 4] y0 y1 y2 y3
    set rows [dict create $drain_a $y3 $source_a $y2 $drain_b $y1 $source_b $y0]
    foreach net [list $drain_a $source_a $drain_b $source_b] {
        hbus $x0 $x1 [dict get $rows $net]
    }
    foreach a [list $a1 $a2] {
        strip_vias $a [even_strips $a] [dict get $rows $drain_a]
        strip_vias $a [odd_strips $a] [dict get $rows $source_a]
    }
    strip_vias $b [even_strips $b] [dict get $rows $drain_b]
    strip_vias $b [odd_strips $b] [dict get $rows $source_b]

    foreach a [list $a1 $a2] {
        set bar [gate_bar $a 1 0 [expr {[dict get $a nf] - 1}]]
        bar_via [dict get $a cx] $bar 1
    }
    set y_a [bar_line $x0 $x1 $bar 1]
    set bar [gate_bar $b -1 0 [expr {[dict get $b nf] - 1}]]
    bar_via [dict get $b cx] $bar -1
    set y_b [bar_line $x0 $x1 $bar -1]
    dict set rows SA $y_a
    dict set rows SB $y_b
    return $rows
}

proc input_y {args} {
    global y_input
    return [lmap net $args {dict get $y_input $net}]
}

set diode_order [abba $diode_per_row]
set nfet sky130_fd_pr__nfet_01v8_lvt
set y_bottom -1.5

for {set n 1} {$n <= $slices} {incr n} {
    set x0 [expr {$column_start + ($n - 1) * ($column_width + $column_gap)}]
    set x1 [expr {$x0 + $column_width}]
    set xc [expr {($x0 + $x1) / 2.0}]
    set lines [dict create]
    set i 0
    foreach net {SA SB OUT MR SCA SCB SSA SSB T} {
        dict set lines $net [expr {$xc + ($i - 4) * $line_pitch}]
        incr i
    }

    # self-cascodes: A drain OUT, source SCnA; B drain MRn, source SCnB
    set casc [split_row $nfet $casc_w $casc_L $casc_nf $x0 $column_width $y_casc]
    set casc_rows [wire_split_row $casc $x0 $x1 OUT SCA MR SCB]

    # Inputs in two rows, A B over B A: A drain SCnA, source SSnA; B drain
    # SCnB, source SSnB. The fingers are too narrow for buses over the
    # diffusion, so each cell has its gate pads on one side only and its
    # strips leave on the other side.
    set half [expr {$input_nf / 2}]
    set offset [expr {([row_width $input_L $half] + $cell_gap) / 2.0}]
    set y1 [dict get $y_input ROW1]
    set y2 [dict get $y_input ROW2]
    set a1 [place_device $nfet $input_w $input_L $half [expr {$xc - $offset}] $y1 0 top]
    set b1 [place_device $nfet $input_w $input_L $half [expr {$xc + $offset}] $y1 0 bottom]
    set b2 [place_device $nfet $input_w $input_L $half [expr {$xc - $offset}] $y2 0 top]
    set a2 [place_device $nfet $input_w $input_L $half [expr {$xc + $offset}] $y2 0 bottom]
    foreach {device side} [list $a1 1 $b1 -1 $b2 1 $a2 -1] {
        set bar [gate_bar $device $side 0 [expr {$half - 1}]]
        bar_via [dict get $device cx] $bar $side
        bar_line $x0 $x1 $bar $side
    }
    foreach net {SSB2 SCB2 SSA SCA SCB1 SSB1} {
        hbus $x0 $x1 [dict get $y_input $net]
    }
    foreach {device drain source} [list $a1 SCA SSA $a2 SCA SSA $b1 SCB1 SSB1 $b2 SCB2 SSB2] {
        foreach k [even_strips $device] {strip_exit $device $k [dict get $y_input $drain]}
        foreach k [odd_strips $device] {strip_exit $device $k [dict get $y_input $source]}
    }

    # diodes: rows of ABBA, tail Tn on the odd strips, each gate on its drain
    set diode_points [dict create SSA {} SSB {} T {}]
    foreach y $y_diode {
        set diode [place_device $nfet $diode_w $diode_L $diode_per_row $xc $y]
        lassign [bus_rows $diode 3] y_ssb y_t y_ssa
        foreach net {SSA SSB T} bus [list $y_ssa $y_ssb $y_t] {
            hbus $x0 $x1 $bus
            dict lappend diode_points $net $bus
        }
        strip_vias $diode [odd_strips $diode] $y_t
        for {set k 0} {$k <= $diode_per_row} {incr k 2} {
            set f [expr {$k < $diode_per_row ? $k : $k - 1}]
            via1 [strip_x $diode $k] [expr {[lindex $diode_order $f] eq "A" ? $y_ssa : $y_ssb}]
        }
        for {set f 0} {$f < $diode_per_row} {incr f} {
            gate_to_strip $diode $f [expr {$f % 2 ? $f + 1 : $f}]
        }
    }

    # vertical m3 lines of the column
    set load [lindex $loads [expr {$n - 1}]]
    set net_points [dict create \
        SA  [list $y_pair_sa [dict get $casc_rows SA] {*}[input_y SA1 SA2]] \
        SB  [list $y_pair_sb [dict get $casc_rows SB] {*}[input_y SB1 SB2]] \
        MR  [list [dict get $load y_mr] [dict get $casc_rows MR]] \
        SCA [list [dict get $casc_rows SCA] {*}[input_y SCA]] \
        SCB [list [dict get $casc_rows SCB] {*}[input_y SCB1 SCB2]] \
        SSA [list {*}[input_y SSA] {*}[dict get $diode_points SSA]] \
        SSB [list {*}[input_y SSB1 SSB2] {*}[dict get $diode_points SSB]] \
        T   [dict get $diode_points T]]
    set out_points [list [dict get $casc_rows OUT]]
    foreach other $loads {lappend out_points [dict get $other y_out]}
    dict set net_points OUT $out_points

    dict for {net points} $net_points {
        set x [dict get $lines $net]
        foreach y $points {via2 $x $y}
        set low [tcl::mathfunc::min {*}$points]
        set high [tcl::mathfunc::max {*}$points]
        if {$net eq "T"} {set low $y_bottom}
        vline $x [expr {$low - 0.2}] [expr {$high + 0.2}]
    }

    # m3 jumpers from the upper to the lower load row, where the column has
    # no line of its own over the loads
    foreach net {NLA NLB} over {SCA SCB} {
        set x [dict get $lines $over]
        set points [dict get $load $net]
        foreach y $points {via2 $x $y}
        vline $x [expr {[tcl::mathfunc::min {*}$points] - 0.2}] [expr {[tcl::mathfunc::max {*}$points] + 0.2}]
        net_label NL$n[string index $net 2] metal3 $x [lindex $points 0]
    }

    # internal net names for probes
    foreach net {MR SCA SCB} name [list MR$n SC${n}A SC${n}B] {
        set points [dict get $net_points $net]
        net_label $name metal3 [dict get $lines $net] [lindex $points end]
    }
    port_label T$n metal3 [dict get $lines T] [expr {$y_bottom + 0.3}]
}

# ------------------------------------------------------------------------------
# Supplies and ports
# ------------------------------------------------------------------------------

# VSS from the pair's drains down the left side to the p+ ring
set y_tap [expr {$y_pring / 2.0}]
vline $x_vss [expr {$y_tap - 0.2}] [expr {$y_pair_vss + 0.2}]
via2 $x_vss $y_pair_vss
via2 $x_vss $y_tap
hbus $x_vss $x_pleft $y_tap
via1 $x_pleft $y_tap

set load1 [lindex $loads 0]
port_label VDD metal2 [expr {$x_left + 0.5}] [dict get $load1 y_vdd]
port_label VSS metal3 $x_vss [expr {$y_tap + 1.0}]
port_label VG  metal1 [expr {[lindex $vg_bar 0] + 0.3}] [expr {([lindex $vg_bar 2] + [lindex $vg_bar 3]) / 2.0}]
port_label SA  metal2 0.3 $y_pair_sa
port_label SB  metal2 0.3 $y_pair_sb
port_label OUT metal2 0.3 [dict get $load1 y_out]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
expand
gds write seslog_logcell.gds
quit -noprompt
