# Routed odilc_ctrl at one corner, with that corner's Liberty alone and the flow's extraction

set results $::env(ODILC_RESULTS)
set report $::env(ODILC_REPORT)
read_liberty $::env(ODILC_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(ODILC_SDC)
set sta_recovery_removal_checks_enabled 1

set file [open $report w]
puts $file "corner $::env(ODILC_CORNER)"
puts $file "liberty [file tail $::env(ODILC_LIB)]"
lassign [ord::get_die_area] x0 y0 x1 y1
puts $file [format "die %.3f x %.3f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
close $file

sta::redirect_file_append_begin $report
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_design_area
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
sta::redirect_file_end

# the constraints in effect, derates among them
write_sdc -no_timestamp [file rootname $report].sdc
