#!/usr/bin/env tclsh
# Operating points of a run that ngspice reached only through its transient fallback

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]

namespace eval operating_point {}

# Number of fallbacks in an ngspice log. A log that shows no finished analysis is an error,
# because a run that stopped early would otherwise read as clean.
proc operating_point::fallbacks {path} {
    if {![file readable $path]} {
        error "missing log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {No\. of Data Rows} $text]} {
        error "$path: no analysis finished"
    }
    return [regexp -all {Transient op started} $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    figure transient_op [operating_point::fallbacks [file join [run_directory] run.log]]
}
