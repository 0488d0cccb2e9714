#!/usr/bin/env tclsh
# Conversion figures from the core bench's record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas conversion.tcl]

set table [signal::read_table [file join [run_directory] core.dat]]
set probe [signal::read_table [file join [run_directory] core_probe.dat] height]

# whole IF periods of at least 25 ns, once the gate bias and the TIA have settled from the LO start
set if [lindex [signal::column $table ifhz] 0]
if {!([string is double -strict $if] && $if >= 1e6 && $if <= 1e9)} {
    error "IF frequency $if out of range"
}
set start 50e-9
set stop [expr {$start + ceil(25e-9 * $if - 1e-9) / $if}]
conversion_figures $table $probe $start $stop $if
figure if_mhz [expr {$if / 1e6}]
figure idd_ma [expr {1e3 * [signal::mean [signal::column $table time] [signal::column $table idd] $start $stop]}]
