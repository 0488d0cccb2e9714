#!/usr/bin/env tclsh
# Intercept of the transistors' two-tone record at LO + 40 and LO + 41 MHz

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas twotone.tcl]

set table [signal::read_table [file join [run_directory] twotone.dat]]
set times [signal::column $table time]
set lo [lindex [signal::column $table f_lo] 0]
set low [lindex [signal::column $table f_low] 0]
set high [lindex [signal::column $table f_high] 0]
set stop [lindex $times end]
set start [expr {$stop - 1.0 / ($high - $low)}]

set emf [lindex [signal::tone $times [signal::column $table emf] $low $start $stop] 0]
set input [twotone::available_dbm $emf]
set figures [twotone::figures $times [signal::column $table ifd] [expr {$low - $lo}] [expr {$high - $lo}] $input $start $stop]
set primary [lindex [signal::tone $times [signal::column $table prim] $low $start $stop] 0]

figure input_dbm $input
figure iip3_dbm [dict get $figures iip3_dbm]
figure iip3_low_dbm [dict get $figures iip3_low_dbm]
figure iip3_high_dbm [dict get $figures iip3_high_dbm]
figure products_dbc [expr {-[signal::db20 [expr {min([dict get $figures tone_low] / [dict get $figures product_low], [dict get $figures tone_high] / [dict get $figures product_high])}]]}]
figure gain_db [signal::db20 [expr {[dict get $figures tone_low] / $primary}]]
