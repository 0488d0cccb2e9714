#!/usr/bin/env tclsh
# Conversion figures from the core bench's record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas conversion.tcl]

set table [signal::read_table [file join [run_directory] core.dat]]

# one IF period once the gate bias and the TIA have settled from the LO start
set start 50e-9
set stop 75e-9
conversion_figures $table $start $stop
figure idd_ma [expr {1e3 * [signal::mean [signal::column $table time] [signal::column $table idd] $start $stop]}]
