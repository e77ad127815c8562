# ----------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of seslog_ctrl to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

# Paths
set root     [file normalize [file join [file dirname [info script]] .. ..]]
set rtl      [file join $root rtl seslog_ctrl.sv]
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
foreach path [list $rtl $liberty] {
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
# Only _1 and _2 drive strengths are allowed. Clock, delay, probe and
# lpflow cells are kept out of the logic because they are meant for other
# flow steps (ONB would otherwise map to clkinv_1).
set excluded {}
foreach pattern {*_0 *_3 *_4 *_6 *_8 *_12 *_16 *clk* *dly* *probe* \
                     *lpflow* *sparecell*} {
    lappend excluded -dont_use $pattern
}
yosys abc -liberty $liberty {*}$excluded
yosys opt_clean -purge

# Constants and output buffers
# abc reduces ON to a plain wire from EN. A buf_2 is inserted on every such
# port-to-port wire because ON and ONB drive switch gates across the macro.
yosys hilomap -singleton \
    -hicell sky130_fd_sc_hd__conb_1 HI \
    -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

# Checks and reports
yosys check -assert
yosys stat -liberty $liberty

# Write
yosys write_verilog -noattr -noexpr [file join $out_dir seslog_ctrl.v]
yosys write_json [file join $out_dir seslog_ctrl.json]
