# odilc_ctrl at 75 MHz (clk_log, the reference halved)

set period 13.333
set div8_period [expr {4 * $period}]

# clocks
create_clock -name clk -period $period [get_ports clk]

# odilc_refmon runs on div8 itself (18.75 MHz at lock), so div8 is a clock as well as a data
# input. Its frequency follows the oscillator, which is tied to clk only in lock, so the two are
# timed as unrelated.
create_clock -name div8 -period $div8_period [get_ports div8]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drive and load
set synchronous_inputs [get_ports {rst_n cfg_addr* cfg_wdata* cfg_we}]
set asynchronous_inputs [get_ports {above below standby}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $synchronous_inputs $asynchronous_inputs [get_ports {clk div8}]]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

# Once the tree is built, port delays count from the clock at a register near the tree's mean
# arrival, as the neighbour's own tree delays its registers alike. Before the tree the clock
# is ideal and the two agree.
proc mean_arrival_pin {clock} {
    set pins [all_registers -clock_pins -clock $clock]
    set arrivals {}
    foreach pin $pins {
        lappend arrivals [expr {([get_property $pin arrival_max_rise] + [get_property $pin arrival_min_rise]) / 2}]
    }
    set mean [expr {[tcl::mathop::+ {*}$arrivals] / [llength $arrivals]}]
    set best 0
    for {set k 1} {$k < [llength $pins]} {incr k} {
        if {abs([lindex $arrivals $k] - $mean) < abs([lindex $arrivals $best] - $mean)} {
            set best $k
        }
    }
    return [lindex $pins $best]
}

set reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set reference [list -reference_pin [mean_arrival_pin clk]]
}

# The register port and the reset release come from a neighbouring 75 MHz block, whose
# register and a few gates take 30 % of the period before our port. Its minimum is the
# neighbour's fastest clock-to-q, so hold is repaired at our inputs.
set_input_delay -clock clk {*}$reference -max [expr {0.3 * $period}] $synchronous_inputs
set_input_delay -clock clk {*}$reference -min 0.3 $synchronous_inputs

# cfg_rdata, a combinational read, goes straight into the neighbour's register, and the codes
# and enables go to the analog blocks, so each output gets 1 ns for the wire and the setup or
# input stage beyond it. The dithered DAC code and its read-back leave no more: their path
# from the precharge registers takes about 12 ns at the slow corner.
set_output_delay -clock clk {*}$reference -max 1.0 [all_outputs]
set_output_delay -clock clk {*}$reference -min 0.0 [all_outputs]

# above, below and standby each go to an odilc_sync first stage, so only the wire to that flop
# is bounded, to one clk period, and their hold is cut.
set_input_delay -clock clk {*}$reference 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency $period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The crossings between clk and div8 all go through odilc_sync pairs (flag, clear, stopped and
# ref_lost, and div8 into clk). Each is bounded to the shorter period and its hold is cut.
set_max_delay -ignore_clock_latency $period -from [get_clocks clk] -to [get_clocks div8]
set_max_delay -ignore_clock_latency $period -from [get_clocks div8] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div8]
set_false_path -hold -from [get_clocks div8] -to [get_clocks clk]
