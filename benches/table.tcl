# Prints the figures of the typical-corner bench runs as one table.
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/table.tcl RESULTS_DIR BENCH ..."
    exit 2
}
set folder [lindex $argv 0]
set failed 0
puts [format "%-10s %-22s %s" bench figure value]
foreach bench [lrange $argv 1 end] {
    set path [file join $folder $bench.tt.txt]
    if {![file exists $path]} {
        puts [format "%-10s %-22s %s" $bench - "no run"]
        incr failed
        continue
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found 0
    foreach line [split $text \n] {
        # signoff sim echoes each figure as 'name = value' after the bench's own output
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.eE+-]+)\s*$} $line -> name value]} {
            puts [format "%-10s %-22s %s" $bench $name $value]
            incr found
        }
    }
    if {![regexp {exit 0} $text] || $found == 0} {
        puts [format "%-10s %-22s %s" $bench - "failed: see $path"]
        incr failed
    }
}
exit [expr {$failed > 0}]
