#!/usr/bin/env tclsh
# Intercept of the transistors' two-tone records at LO + 40 and LO + 41 MHz, -20 and -25 dBm per tone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas twotone.tcl]

proc intercept {path} {
    set table [signal::read_table $path]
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
    dict set figures input_dbm $input
    dict set figures gain_db [signal::db20 [expr {[dict get $figures tone_low] / $primary}]]
    dict set figures products_dbc [expr {-[signal::db20 [expr {min([dict get $figures tone_low] / [dict get $figures product_low], \
        [dict get $figures tone_high] / [dict get $figures product_high])}]]}]
    return $figures
}

set loud [intercept [file join [run_directory] twotone.dat]]
set quiet [intercept [file join [run_directory] twotone_quiet.dat]]

figure input_dbm [dict get $loud input_dbm]
figure iip3_dbm [dict get $loud iip3_dbm]
figure iip3_low_dbm [dict get $loud iip3_low_dbm]
figure iip3_high_dbm [dict get $loud iip3_high_dbm]
figure products_dbc [dict get $loud products_dbc]
figure gain_db [dict get $loud gain_db]
figure quiet_input_dbm [dict get $quiet input_dbm]
figure quiet_iip3_dbm [dict get $quiet iip3_dbm]
figure quiet_products_dbc [dict get $quiet products_dbc]
figure im3_slope [twotone::slope [dict get $loud input_dbm] $loud [dict get $quiet input_dbm] $quiet]
