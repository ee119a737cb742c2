# Prints the figures and row verdicts of the typical-corner bench runs as one table.
#
# A missed row fails the table only when it is neither a stretch row nor on the pending
# list, and a bench fails it when its run ended with an error or printed nothing.
if {[llength $argv] < 4} {
    puts stderr "usage: tclsh benches/table.tcl RESULTS_DIR LIMITS PENDING BENCH ..."
    exit 2
}
lassign $argv folder limits pending
set benches [lrange $argv 3 end]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# stretch rows of the limits file, which gate nothing
set stretch {}
set row ""
foreach line [split [slurp $limits] \n] {
    if {[regexp {^\s*\[\[} $line]} {
        set row ""
    } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
        set row $name
    } elseif {$row ne "" && [regexp {^\s*stretch\s*=\s*true} $line]} {
        lappend stretch $row
    }
}

# pending keys, NAME:CHECK:ITEM with * allowed
set keys {}
foreach line [split [slurp $pending] \n] {
    if {[regexp {^\s*([^#\s]\S*)} $line -> key]} {
        lappend keys $key
    }
}
proc listed {keys row} {
    foreach key $keys {
        if {[string match $key "odilc:spec:$row"]} {
            return 1
        }
    }
    return 0
}

set broken {}
set unlisted {}
set listed_misses {}
puts [format "%-8s %-24s %s" bench item value]
foreach bench $benches {
    set path [file join $folder $bench.tt.txt]
    if {![file exists $path]} {
        puts [format "%-8s %-24s %s" $bench - "no run"]
        lappend broken $bench
        continue
    }
    set text [slurp $path]

    # signoff sim gives one line of figures per run and one line per row
    set found 0
    set misses 0
    foreach line [split $text \n] {
        if {[regexp "^$bench \[^:\]+: (.*)\$" $line -> figures]} {
            foreach pair [split $figures ,] {
                if {[regexp {^\s*(\w+)=(.+)$} $pair -> name value]} {
                    puts [format "%-8s %-24s %s" $bench $name $value]
                    incr found
                }
            }
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            set note ""
            if {![string match met* $verdict]} {
                incr misses
                if {$row in $stretch} {
                    set note " (stretch row, gates nothing)"
                } elseif {[listed $keys $row]} {
                    set note " (on the pending list)"
                    lappend listed_misses $row
                } else {
                    set note " (NOT on the pending list)"
                    lappend unlisted $row
                }
            }
            puts [format "%-8s %-24s %s" $bench "row $row" "$verdict: $detail$note"]
            incr found
        }
    }

    # signoff sim exits non-zero for a missed row too, so a bad exit with no miss is a crash
    if {![regexp {exit (\d+)} $text -> code]} {
        set code none
    }
    if {$found == 0 || $code eq "none" || ($code != 0 && $misses == 0)} {
        puts [format "%-8s %-24s %s" $bench - "failed (exit $code): see $path"]
        lappend broken $bench
    }
}

puts ""
if {[llength $listed_misses]} {
    puts "missed, on the pending list: [join [lsort -unique $listed_misses] {, }]"
}
if {[llength $unlisted]} {
    puts "missed, NOT on the pending list: [join [lsort -unique $unlisted] {, }]"
}
if {[llength $broken]} {
    puts "benches that failed to run: [join $broken {, }]"
}
if {[llength $unlisted] || [llength $broken]} {
    exit 1
}
puts "every row met or on the pending list ($pending)"
exit 0
