# Prints the figures and row verdicts of the typical-corner bench runs as one table.
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/table.tcl RESULTS_DIR BENCH ..."
    exit 2
}
set folder [lindex $argv 0]
set failed 0
puts [format "%-8s %-24s %s" bench item value]
foreach bench [lrange $argv 1 end] {
    set path [file join $folder $bench.tt.txt]
    if {![file exists $path]} {
        puts [format "%-8s %-24s %s" $bench - "no run"]
        incr failed
        continue
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # signoff sim gives one line of figures per run and one line per row
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^$bench \[^:\]+: (.*)\$" $line -> figures]} {
            foreach pair [split $figures ,] {
                if {[regexp {^\s*(\w+)=(.+)$} $pair -> name value]} {
                    puts [format "%-8s %-24s %s" $bench $name $value]
                    incr found
                }
            }
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            puts [format "%-8s %-24s %s" $bench "row $row" "$verdict: $detail"]
            incr found
        }
    }
    if {![regexp {exit 0} $text] || $found == 0} {
        puts [format "%-8s %-24s %s" $bench - "failed: see $path"]
        incr failed
    }
}
exit [expr {$failed > 0}]
