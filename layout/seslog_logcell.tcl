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
set casc_W    100
set casc_L    0.5
set casc_nf   10
set input_W   20
set input_L   5
set input_nf  2
set diode_W   20
set diode_L   5
set diode_nf  2

# ------------------------------------------------------------------------------
# Placement and wiring pitches (um)
# ------------------------------------------------------------------------------

set cell_gap    0.3
set row_gap     0.5
set column_gap  3.0
set ring_margin 1.2
set ring_gap    2.5
set load_group  2
set bus_width   0.5
set line_width  0.5
set line_pitch  1.0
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

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# One generated cell per device kind and size; fingers are wired to their nets
# in this script, so one cell may hold the fingers of two matched devices.
proc device_cell {type w l nf} {
    global device_cells
    set key "$type $w $l $nf"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::$type \
            w $w l $l nf $nf guard 0]
    }
    return $device_cells($key)
}

# Geometry of a placed device, from the kit generator's rules: finger pitch
# l + 0.29, contact strips between fingers, gate pads above and below.
proc place_device {type w l nf cx cy {flip 0}} {
    set cell [device_cell $type $w $l $nf]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [um $cx] [um $cy]
    } else {
        getcell $cell child 0 0 parent [um $cx] [um $cy]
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
foreach {kind nf} [list casc $casc_nf input $input_nf] {
    if {$nf % 2} {
        error "$kind nf must be even for its ABBA split"
    }
}
if {$pair_nf % 2} {
    error "pair nf must be even: the pair fingers go in source-sharing twos"
}

proc row_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.54}]
}
set casc_row  [expr {2 * [row_width $casc_L [expr {$casc_nf / 2}]] + [row_width $casc_L $casc_nf] + 2 * $cell_gap}]
set input_row [expr {2 * [row_width $input_L [expr {$input_nf / 2}]] + [row_width $input_L $input_nf] + 2 * $cell_gap}]
set diode_row [row_width $diode_L [expr {2 * $diode_nf}]]
set column_width [expr {max($casc_row, $input_row, $diode_row, 9 * $line_pitch) + 1.0}]
set pair_row  [expr {[row_width $pair_L [expr {2 * $pair_nf + 2}]] + 0.1}]
set load_row  [expr {[row_width $load_L [expr {2 * $load_nf}]] + 0.1}]
set cell_width [expr {max($slices * $column_width + ($slices - 1) * $column_gap, $pair_row, $load_row)}]
set column_start [expr {($cell_width - $slices * $column_width - ($slices - 1) * $column_gap) / 2.0}]

# row half-heights with the m2 gate lines
set casc_half  [expr {$casc_w / 2.0 + 0.7}]
set input_half [expr {$input_w / 2.0 + 0.7}]
set diode_half [expr {$diode_w / 2.0 + 0.5}]
set load_half  [expr {$load_w / 2.0 + 0.6}]
set pair_half  [expr {$pair_w / 2.0 + 0.6}]

# ------------------------------------------------------------------------------
# Rows from the bottom up
# ------------------------------------------------------------------------------

set y_diode [expr {$ring_margin + $diode_half}]
set y_input [expr {$y_diode + $diode_half + $row_gap + $input_half}]
set y_ptap  [expr {$y_input + $input_half + $ring_margin}]
set y_casc  [expr {$y_ptap + $ring_margin + $casc_half}]
set y_pring [expr {$y_casc + $casc_half + $ring_margin}]
set y_nring [expr {$y_pring + $ring_gap}]

# an n tap line under every group of load rows and under the pair keeps
# every pfet within the latch-up distance of a tap
set n_taps [list $y_nring]
set y_load {}
set edge [expr {$y_nring + $ring_margin}]
for {set n $slices} {$n >= 1} {incr n -1} {
    set y_load [linsert $y_load 0 [expr {$edge + $load_half}]]
    set edge [expr {$edge + 2 * $load_half + $row_gap}]
    if {($slices - $n + 1) % $load_group == 0 || $n == 1} {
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
# OTA loads: one row a slice, fingers ABBA, every gate at MRn
# ------------------------------------------------------------------------------

set load_fingers [expr {2 * $load_nf}]
set load_order [abba $load_fingers]
set loads {}
for {set n 1} {$n <= $slices} {incr n} {
    set y [lindex $y_load [expr {$n - 1}]]
    set load [place_device sky130_fd_pr__pfet_01v8_lvt $load_w $load_L $load_fingers $x_mid $y]
    lassign [bus_rows $load 3] y_vdd y_mr y_out
    dict set load y_vdd $y_vdd
    dict set load y_mr  $y_mr
    dict set load y_out $y_out
    lappend loads $load

    set vdd_strips {}
    set out_strips {}
    set mr_strips {}
    for {set k 0} {$k <= $load_fingers} {incr k} {
        if {$k % 2} {
            lappend vdd_strips $k
            continue
        }
        set f [expr {$k < $load_fingers ? $k : $k - 1}]
        if {[lindex $load_order $f] eq "A"} {
            lappend out_strips $k
        } else {
            lappend mr_strips $k
        }
    }
    hbus $x_left $x_right $y_vdd
    hbus 0 $cell_width $y_mr
    hbus 0 $cell_width $y_out
    strip_vias $load $vdd_strips $y_vdd
    strip_vias $load $out_strips $y_out
    strip_vias $load $mr_strips $y_mr
    via1 $x_left $y_vdd
    via1 $x_right $y_vdd

    gate_bar $load 1 0 [expr {$load_fingers - 1}]
    lassign [pad_y $load 1] pad_bottom pad_top
    foreach k $mr_strips {
        set xs [strip_x $load $k]
        rect metal1 [expr {$xs - 0.115}] [expr {$y + $load_w / 2.0 - 0.1}] [expr {$xs + 0.115}] $pad_top
    }
}

# ------------------------------------------------------------------------------
# OTA slices: cascodes, inputs and diodes in a column each
# ------------------------------------------------------------------------------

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

set diode_fingers [expr {2 * $diode_nf}]
set diode_order [abba $diode_fingers]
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
    set casc [split_row sky130_fd_pr__nfet_01v8_lvt $casc_w $casc_L $casc_nf $x0 $column_width $y_casc]
    set casc_rows [wire_split_row $casc $x0 $x1 OUT SCA MR SCB]

    # inputs: A drain SCnA, source SSnA; B drain SCnB, source SSnB
    set input [split_row sky130_fd_pr__nfet_01v8_lvt $input_w $input_L $input_nf $x0 $column_width $y_input]
    set input_rows [wire_split_row $input $x0 $x1 SCA SSA SCB SSB]

    # diodes: one row ABBA, tail Tn on the odd strips, each gate on its drain
    set diode [place_device sky130_fd_pr__nfet_01v8_lvt $diode_w $diode_L $diode_fingers $xc $y_diode]
    lassign [bus_rows $diode 3] y_ssb y_t y_ssa
    set diode_rows [dict create SSA $y_ssa SSB $y_ssb T $y_t]
    foreach y [list $y_ssa $y_ssb $y_t] {hbus $x0 $x1 $y}
    strip_vias $diode [odd_strips $diode] $y_t
    for {set k 0} {$k <= $diode_fingers} {incr k 2} {
        set f [expr {$k < $diode_fingers ? $k : $k - 1}]
        via1 [strip_x $diode $k] [expr {[lindex $diode_order $f] eq "A" ? $y_ssa : $y_ssb}]
    }
    for {set f 0} {$f < $diode_fingers} {incr f} {
        gate_to_strip $diode $f [expr {$f % 2 ? $f + 1 : $f}]
    }

    # vertical m3 lines of the column
    set load [lindex $loads [expr {$n - 1}]]
    set net_points [dict create \
        SA  [list $y_pair_sa [dict get $casc_rows SA] [dict get $input_rows SA]] \
        SB  [list $y_pair_sb [dict get $casc_rows SB] [dict get $input_rows SB]] \
        MR  [list [dict get $load y_mr] [dict get $casc_rows MR]] \
        SCA [list [dict get $casc_rows SCA] [dict get $input_rows SCA]] \
        SCB [list [dict get $casc_rows SCB] [dict get $input_rows SCB]] \
        SSA [list [dict get $input_rows SSA] [dict get $diode_rows SSA]] \
        SSB [list [dict get $input_rows SSB] [dict get $diode_rows SSB]] \
        T   [list [dict get $diode_rows T]]]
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
