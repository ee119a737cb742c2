# OpenROAD flow of odilc_ctrl on sky130hd: tclsh flow/flow.tcl ?-synth? WORK_DIR
#
# -synth stops after synthesis and copies the gate netlist to WORK_DIR/odilc_ctrl.v.

set root [file normalize [file join [file dirname [info script]] ..]]
set synth_only [expr {[lindex $argv 0] eq "-synth"}]
if {$synth_only} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/flow.tcl ?-synth? WORK_DIR"
    exit 2
}
set work [file normalize [lindex $argv 0]]
file mkdir $work

set flow_home $::env(FLOW_HOME)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# One thread unless NUM_CORES says otherwise: signoff runs the flow beside other benches, and
# the detailed router's second thread cost about a third more CPU for its time (design note
# flow-cpu).
if {[info exists ::env(NUM_CORES)]} {
    set cores $::env(NUM_CORES)
} else {
    set cores 1
}

# The kit has no view at our 1.71 V, 125 C and 1.89 V, -40 C corners, so each flow corner
# takes the nearest view beyond ours (1.60 V and 1.95 V).
# The core is 40 % full and placed at a density of 0.50, so that the detailed router starts
# from fewer conflicts. The detailed router takes its pin access from the global route's
# instead of working it out again, and its antenna repair runs in flow/post_drt.tcl, which
# lets the router find pin access for the diodes it adds (design note flow-cpu).
# ODILC_KIT_CELLS puts the kit's own cells where the RTL names them (the clock gate).
set settings [dict create \
    DESIGN_NAME odilc_ctrl \
    DESIGN_NICKNAME odilc_ctrl \
    PLATFORM sky130hd \
    VERILOG_FILES [lsort [glob $root/rtl/*.sv]] \
    SYNTH_HDL_FRONTEND slang \
    VERILOG_DEFINES -DODILC_KIT_CELLS \
    SYNTH_ARGS -noabc \
    SDC_FILE $root/flow/odilc_ctrl.sdc \
    ODILC_SDC $root/flow/odilc_ctrl.sdc \
    ABC_CLOCK_PERIOD_IN_PS 13333 \
    CORNERS {slow fast} \
    SLOW_LIB_FILES $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    FAST_LIB_FILES $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    CORE_UTILIZATION 40 \
    CORE_ASPECT_RATIO 1 \
    CORE_MARGIN 4 \
    PLACE_DENSITY 0.50 \
    SETUP_SLACK_MARGIN 0.1 \
    HOLD_SLACK_MARGIN 0.1 \
    SKIP_CTS_REPAIR_TIMING 1 \
    DETAILED_ROUTE_ARGS {-no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5} \
    SKIP_ANTENNA_REPAIR_POST_DRT 1 \
    POST_DETAIL_ROUTE_TCL $root/flow/post_drt.tcl \
    POST_CTS_TCL $root/flow/post_cts.tcl \
    NUM_CORES $cores \
]

# settings as a design configuration
set config [open $work/config.mk w]
dict for {name value} $settings {
    puts $config "export $name = $value"
}
close $config

set results $work/results/sky130hd/odilc_ctrl/base
set goal [expr {$synth_only ? "$results/1_2_yosys.v" : "finish"}]

# Yosys's abc hangs under a long TMPDIR, so it gets /tmp.
set ::env(TMPDIR) /tmp
exec make -C $flow_home --no-print-directory DESIGN_CONFIG=$work/config.mk WORK_HOME=$work \
    $goal >@ stdout 2>@ stderr

if {$synth_only} {
    file copy -force $results/1_2_yosys.v $work/odilc_ctrl.v
    exit
}

# final timing, one corner loaded at a time
foreach corner {slow fast} {
    set ::env(ODILC_RESULTS) $results
    set ::env(ODILC_SDC) [dict get $settings ODILC_SDC]
    set ::env(ODILC_CORNER) $corner
    set ::env(ODILC_LIB) [dict get $settings [string toupper $corner]_LIB_FILES]
    set ::env(ODILC_REPORT) $work/reports/sky130hd/odilc_ctrl/base/odilc_$corner.rpt
    exec openroad -exit -no_init -threads 1 $root/flow/timing.tcl >@ stdout 2>@ stderr
}
