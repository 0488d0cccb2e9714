#!/usr/bin/env tclsh
# Beat frequency, phase and sideband of the converted chirp

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]

set table [signal::read_table [file join [run_directory] chirp.dat]]
set time [signal::column $table time]
set intermediate [signal::column $table ifd]

# slope times delay of the bench's chirp
set expected 40e6
set start 100e-9
set stop [lindex $time end]

set beat [signal::peak_frequency $time $intermediate 10e6 100e6 $start $stop]
figure beat_mhz [expr {$beat / 1e6}]
figure beat_error_pct [expr {100.0 * abs($beat - $expected) / $expected}]

# ring phase over whole beat periods, referred to the product of RF and LO at the ring
set periods [expr {int(floor(($stop - $start) * $beat))}]
set stop [expr {$start + $periods / $beat}]
set mixed [signal::product [signal::column $table rfd] [signal::column $table lod]]
lassign [signal::tone $time $mixed $beat $start $stop] - productPhase
lassign [signal::tone $time $intermediate $beat $start $stop] - ifPhase
figure if_phase_deg [signal::wrap180 [expr {$productPhase - $ifPhase}]]

# sideband: RF must sit above the falling LO
set probeStart [expr {$stop - 40e-9}]
set rf [signal::peak_frequency $time [signal::column $table rfd] 5.5e9 6.1e9 $probeStart $stop]
set lo [signal::peak_frequency $time [signal::column $table lod] 5.5e9 6.1e9 $probeStart $stop]
figure rf_minus_lo_mhz [expr {($rf - $lo) / 1e6}]
