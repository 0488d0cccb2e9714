#!/usr/bin/env tclsh
# Route violations and worst slacks of the sequencer, from the flow's own reports

namespace eval figures {}

proc figures::read_file {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Violation count of the last detailed route in the route step's log (5_2_route.log).
# The router prints it after every pass, and again after each antenna repair, so the
# last count must be followed by the router's own completion line. The route step's
# DRC report (5_route_drc.rpt) must list as many violations.
proc figures::route_violations {logText reportText} {
    set count ""
    set complete 0
    foreach line [split $logText \n] {
        if {[regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $line -> number]} {
            set count $number
            set complete 0
        } elseif {[regexp {^\[INFO DRT-0198\] Complete detail routing\.} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "the route log holds no violation count"
    }
    if {!$complete} {
        error "the route log ends before the detailed route completed"
    }
    set listed [regexp -all -line {^violation type: } $reportText]
    if {$listed != $count} {
        error "the route log counts $count violations and the DRC report lists $listed"
    }
    return $count
}

# sections of the final report, each under a row of = and its title
proc figures::sections {reportText} {
    set lines [split $reportText \n]
    set result [dict create]
    set title ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^=+$} $line] && [regexp {^-+$} [lindex $lines [expr {$i + 2}]]]} {
            set title [string trim [lindex $lines [expr {$i + 1}]]]
            dict set result $title {}
            incr i 2
        } elseif {$title ne ""} {
            dict lappend result $title $line
        }
    }
    return $result
}

# Worst slack of the paths in one report_checks section. Every path must end in a
# slack and be timed at the slow or the fast corner.
proc figures::worst_slack {sections title} {
    if {![dict exists $sections $title]} {
        error "the final report has no section '$title'"
    }
    set paths 0
    set slacks {}
    foreach line [dict get $sections $title] {
        if {[regexp {^Startpoint: } $line]} {
            incr paths
        } elseif {[regexp {^Corner: (\S+)$} $line -> corner]} {
            if {$corner ni {slow fast}} {
                error "'$title' holds a path at the corner '$corner'"
            }
        } elseif {[regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$} $line -> slack]} {
            lappend slacks $slack
        } elseif {[string match *slack* $line]} {
            error "unreadable slack in '$title': [string trim $line]"
        }
    }
    if {$paths == 0 || [llength $slacks] != $paths} {
        error "'$title' holds $paths paths and [llength $slacks] slacks"
    }
    return [lindex [lsort -real $slacks] 0]
}

# Setup and hold slack from the final report (6_finish.rpt), worst over both corners.
# The setup figure must agree with the report's own worst slack.
proc figures::slacks {reportText} {
    set sections [sections $reportText]
    set setup [worst_slack $sections "finish report_checks -path_delay max"]
    set hold [worst_slack $sections "finish report_checks -path_delay min"]
    set title "finish report_worst_slack"
    if {![dict exists $sections $title]
            || ![regexp {worst slack max (-?\d+(?:\.\d+)?)} [join [dict get $sections $title] \n] -> worst]} {
        error "the final report has no readable '$title'"
    }
    if {abs($worst - $setup) > 0.006} {
        error "the worst setup path reads $setup and the worst slack $worst"
    }
    return [list $setup $hold]
}

proc figures::main {work} {
    set reports [file join $work reports ihp-sg13g2 wake_seq base]
    set logs [file join $work logs ihp-sg13g2 wake_seq base]
    set violations [route_violations [read_file [file join $logs 5_2_route.log]] \
        [read_file [file join $reports 5_route_drc.rpt]]]
    lassign [slacks [read_file [file join $reports 6_finish.rpt]]] setup hold
    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]
    if {[catch {figures::main $work} message]} {
        puts stderr "figures.tcl: $message"
        exit 1
    }
}
