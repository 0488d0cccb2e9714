#!/usr/bin/env tclsh
# LO power reaching the RF source, against the LO power available

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]

set table [signal::read_table [file join [run_directory] iso.dat]]
set time [signal::column $table time]

# 29 LO cycles once the baluns have settled
set lo 5.8e9
set stop [lindex $time end]
set start [expr {$stop - 29 / $lo}]

# source resistances of the bench
set loSource 50.0
set rfHalf 50.0

set emf [lindex [signal::tone $time [signal::column $table loemf] $lo $start $stop] 0]
set positive [lindex [signal::tone $time [signal::column $table rfp1] $lo $start $stop] 0]
set negative [lindex [signal::tone $time [signal::column $table rfp2] $lo $start $stop] 0]
set available [expr {$emf * $emf / (8.0 * $loSource)}]
set leaked [expr {($positive * $positive + $negative * $negative) / (2.0 * $rfHalf)}]
if {$available <= 0} {
    error "no LO power available from the source"
}
if {$leaked <= 0} {
    error "no LO power at the RF source"
}
figure lo_available_dbm [expr {10.0 * log10($available / 1e-3)}]
figure lo_rf_db [expr {10.0 * log10($available / $leaked)}]
figure if_offset_mv [expr {1e3 * [signal::mean $time [signal::column $table ifd] $start $stop]}]
