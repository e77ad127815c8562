# ==============================================================================
# synth.tcl  Yosys synthesis of seslog_ctrl to sky130_fd_sc_hd
# ==============================================================================

# Paths
set root     [file normalize [file join [file dirname [info script]] .. ..]]
set rtl      [file join $root rtl seslog_ctrl.sv]
set dont_use [file join $root scripts ctrl dont_use.txt]
set out_dir  [file join $root build ctrl]
if {[info exists ::env(CTRL_OUT)]} {
    set out_dir [file normalize $::env(CTRL_OUT)]
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 1
}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                 sky130_fd_sc_hd__tt_025C_1v80.lib]
foreach path [list $rtl $dont_use $liberty] {
    if {![file readable $path]} {
        puts stderr "synth.tcl: cannot read $path"
        exit 1
    }
}
file mkdir $out_dir

# TMPDIR is forced to /tmp here and in mk/ctrl.mk because abc hangs when
# TERM is unset or dumb and TMPDIR is a long path.
set ::env(TMPDIR) /tmp

# Read
yosys read_liberty -lib $liberty
yosys read_slang $rtl
yosys hierarchy -check -top seslog_ctrl

# Generic synthesis
yosys proc
yosys flatten
yosys opt -purge
yosys techmap
yosys opt -purge

# Cell mapping
# The excluded cells are listed in dont_use.txt, which the flow reads too
# (ONB would otherwise map to clkinv_1).
set excluded {}
set file [open $dont_use]
foreach line [split [read $file] \n] {
    set pattern [string trim [regsub {#.*} $line {}]]
    if {$pattern ne ""} {
        lappend excluded -dont_use $pattern
    }
}
close $file
if {![llength $excluded]} {
    puts stderr "synth.tcl: no pattern in $dont_use"
    exit 1
}
yosys abc -liberty $liberty {*}$excluded
yosys opt_clean -purge

# ON and ONB drivers
# ON and ONB switch complementary gates together, so both end in a buf_2.
# The inverter of ONB is moved onto an inner net ENB, which leaves ONB a
# plain wire for insbuf below, as ON is.
yosys select -assert-count 1 w:ONB %ci1 t:sky130_fd_sc_hd__inv_1 %i
yosys rename -wire -suffix _inverter w:ONB %ci1 t:sky130_fd_sc_hd__inv_1 %i
yosys add -wire ENB 1
yosys connect -port ONB_inverter Y ENB
yosys connect -set ONB ENB

# Constants and output buffers
# abc reduces ON to a plain wire from EN. A buf_2 is inserted on every such
# wire because ON and ONB drive switch gates across the macro.
yosys hilomap -singleton \
    -hicell sky130_fd_sc_hd__conb_1 HI \
    -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge
foreach port {ON ONB} {
    yosys select -assert-count 1 w:$port %ci1 t:sky130_fd_sc_hd__buf_2 %i
}

# Checks and reports
yosys check -assert
yosys stat -liberty $liberty

# Write
yosys write_verilog -noattr -noexpr [file join $out_dir seslog_ctrl.v]
yosys write_json [file join $out_dir seslog_ctrl.json]
