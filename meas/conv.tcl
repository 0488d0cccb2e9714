#!/usr/bin/env tclsh
# Conversion figures from the conversion bench's record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas conversion.tcl]

set table [signal::read_table [file join [run_directory] conv.dat]]
set probe [signal::read_table [file join [run_directory] conv_probe.dat] height]
set time [signal::column $table time]

# sequencer clamp opens on its falling edge
set release [crossing $time [signal::column $table clamp] [expr {[supply vddd] / 2.0}] fall]

# one IF period once the TIA has settled after release
set start [expr {$release + 20e-9}]
set stop [expr {$start + 25e-9}]
conversion_figures $table $probe $start $stop

# Bias and common mode as the clamp opens, over the 5 ns before release, against their settled
# values. The IF common mode carries LO ripple of about 10 mV, which a single sample would read as
# an error that depends on the LO phase at release.
set supplySettled [signal::mean $time [signal::column $table idd] $start $stop]
set supplyRelease [signal::mean $time [signal::column $table idd] [expr {$release - 5e-9}] $release]
set commonSettled [signal::mean $time [signal::column $table ifcm] $start $stop]
set commonRelease [signal::mean $time [signal::column $table ifcm] [expr {$release - 5e-9}] $release]
figure release_ns [expr {1e9 * $release}]
figure release_bias_error_pct [expr {100.0 * abs($supplyRelease - $supplySettled) / $supplySettled}]
figure release_cm_error_mv [expr {1e3 * abs($commonRelease - $commonSettled)}]
figure idd_ma [expr {1e3 * $supplySettled}]

# IF held by the clamp over the last IF period before release, against the settled IF. The LO has
# to run at its settled amplitude in that period, or the IF would be low for want of conversion.
set clampedStart [expr {$release - 25e-9}]
set gates [signal::column $table lod]
set loClamped [lindex [signal::tone $time $gates 5.8e9 $clampedStart $release] 0]
set loSettled [lindex [signal::tone $time $gates 5.8e9 $start $stop] 0]
if {!(abs($loClamped - $loSettled) <= 0.1 * $loSettled)} {
    error "LO at [format %.3g $loClamped] V before release against [format %.3g $loSettled] V settled"
}
set output [signal::column $table ifd]
set ifClamped [lindex [signal::tone $time $output 40e6 $clampedStart $release] 0]
set ifSettled [lindex [signal::tone $time $output 40e6 $start $stop] 0]
figure clamp_hold_db [signal::db20 [expr {$ifSettled / $ifClamped}]]
