#!/usr/bin/env tclsh
# Sequencer logic bench and reset test in Icarus

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas common.tcl]

namespace eval logic {}

# Count that a testbench printed as "name = N". The last line must be the bench's own
# "finished after N checks", so a run that stopped early or printed a garbled figure is an error.
proc logic::count {path bench name} {
    if {![file readable $path]} {
        error "missing log $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {![regexp "^$bench finished after (\[0-9\]+) checks\$" [lindex $lines end] -> checks] || $checks == 0} {
        error "$path: $bench did not finish"
    }

    set values {}
    foreach line $lines {
        if {[regexp "^\\s*$name\\M" $line]} {
            if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
                error "$path: unreadable line: $line"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "$path: [llength $values] lines of $name"
    }
    return [lindex $values 0]
}

# Compile the sequencer with one testbench and run it; returns the log
proc logic::simulate {root directory bench} {
    set image [file join $directory $bench.vvp]
    set log [file join $directory $bench.log]
    file delete $image $log
    exec iverilog -g2012 -o $image [file join $root rtl wake_seq.sv] [file join $root tests logic $bench.sv] 2>@1
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        set tail {}
        if {[file readable $log]} {
            set channel [open $log r]
            set tail [join [lrange [split [string trim [read $channel]] \n] end-9 end] \n]
            close $channel
        }
        error "$bench: $message\n$tail"
    }
    return $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set directory [run_directory]
        set errors [logic::count [logic::simulate $root $directory wake_seq_tb] wake_seq_tb errors]
        set unknown [logic::count [logic::simulate $root $directory wake_seq_reset_tb] wake_seq_reset_tb unknown_outputs]
    } message]} {
        puts stderr $message
        exit 1
    }
    figure errors $errors
    figure unknown_outputs $unknown
}
