# Figures of a finished flow run: tclsh flow/report.tcl REPORTS_DIR LOGS_DIR

proc fail {message} {
    puts stderr "report: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no [file tail $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the one match of pattern's group in text
proc single {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] != 2} {
        fail "[expr {[llength $found] / 2}] lines of $what"
    }
    return [lindex $found 1]
}

# the last match of pattern's group in text
proc last {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] == 0} {
        fail "no $what"
    }
    return [lindex $found end]
}

proc number {value what} {
    if {![string is double -strict $value]} {
        fail "$what is not a number: $value"
    }
    return $value
}

# Smallest derate, in percent, over cell and net delays, early and late, data and clock paths.
# A set_timing_derate line without a type or path flag covers all of them.
proc derate_pct {sdc} {
    set derates {}
    foreach line [split $sdc "\n"] {
        if {![string match "set_timing_derate *" $line]} {
            continue
        }
        if {[catch {llength $line}]} {
            fail "garbled derate: $line"
        }
        set kinds {}
        set paths {}
        set sides {}
        foreach word [lrange $line 1 end-1] {
            switch -- $word {
                -cell_delay { lappend kinds cell }
                -net_delay { lappend kinds net }
                -cell_check { }
                -data { lappend paths data }
                -clock { lappend paths clock }
                -early { lappend sides early }
                -late { lappend sides late }
                -rise - -fall { fail "derate split by edge: $line" }
                default { fail "derate on objects or with an unknown option: $line" }
            }
        }
        set value [number [lindex $line end] "derate"]
        if {[llength $sides] != 1} {
            fail "derate without one side: $line"
        }
        if {$kinds eq {}} { set kinds {cell net} }
        if {$paths eq {}} { set paths {data clock} }
        foreach kind $kinds {
            foreach path $paths {
                dict set derates $kind,$path,$sides $value
            }
        }
    }

    set margins {}
    foreach kind {cell net} {
        foreach path {data clock} {
            foreach side {early late} {
                if {![dict exists $derates $kind,$path,$side]} {
                    fail "no $side derate on $kind delays of $path paths"
                }
                set value [dict get $derates $kind,$path,$side]
                lappend margins [expr {$side eq "early" ? 1.0 - $value : $value - 1.0}]
            }
        }
    }
    return [expr {100.0 * [tcl::mathfunc::min {*}$margins]}]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh flow/report.tcl REPORTS_DIR LOGS_DIR"
}
lassign $argv reports logs

# slack at each corner
set figures {}
set derates {}
foreach corner {slow fast} {
    set text [read_text [file join $reports odilc_$corner.rpt]]
    if {[single $text {^corner (\S+)$} "corner"] ne $corner} {
        fail "odilc_$corner.rpt holds another corner"
    }
    set setup [number [single $text {^worst slack max (\S+)$} "setup slack at $corner"] "setup slack"]
    set hold [number [single $text {^worst slack min (\S+)$} "hold slack at $corner"] "hold slack"]
    lappend figures [format "%s_setup_slack_ns = %.3f" $corner $setup]
    lappend figures [format "%s_hold_slack_ns = %.3f" $corner $hold]
    if {$corner eq "slow"} {
        set width [number [single $text {^die (\S+) x \S+ um$} "die size"] "die width"]
        set height [number [single $text {^die \S+ x (\S+) um$} "die size"] "die height"]
        set area [expr {$width * $height}]
    }
    lappend derates [derate_pct [read_text [file join $reports odilc_$corner.sdc]]]
}
lappend figures [format "derate_pct = %.2f" [tcl::mathfunc::min {*}$derates]]

# detailed route and antennas
set route [read_text [file join $logs 5_2_route.log]]
if {![regexp -line {Complete detail routing} $route]} {
    fail "the detailed route did not complete"
}
set violations [last $route {Number of violations = (\d+)} "route violation count"]
set nets [last $route {\[INFO ANT-0002\] Found (\d+) net violations} "antenna net count"]
set pins [last $route {\[INFO ANT-0001\] Found (\d+) pin violations} "antenna pin count"]
if {($nets == 0) != ($pins == 0)} {
    fail "antenna report counts $nets nets and $pins pins"
}
lappend figures "route_violations = $violations" "antenna_violations = $nets" [format "area_um2 = %.0f" $area]

# nothing is printed unless every report was read
puts [join $figures "\n"]
