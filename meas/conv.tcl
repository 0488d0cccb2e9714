#!/usr/bin/env tclsh
# Conversion figures from the conversion bench's record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]

set table [signal::read_table [file join [run_directory] conv.dat]]
set time [signal::column $table time]

# sequencer clamp opens on its falling edge
set release [crossing $time [signal::column $table clamp] [expr {[supply vddd] / 2.0}] fall]

# one IF period once the TIA has settled after release
set start [expr {$release + 30e-9}]
set stop [expr {$start + 25e-9}]
set lo 5.8e9
set if 40e6
set rf [expr {$lo + $if}]

lassign [signal::tone $time [signal::column $table ifd] $if $start $stop] ifAmplitude ifPhase
lassign [signal::tone $time [signal::column $table rfd] $rf $start $stop] rfAmplitude rfPhase
lassign [signal::tone $time [signal::column $table lod] $lo $start $stop] loAmplitude loPhase
lassign [signal::tone $time [signal::column $table prim] $rf $start $stop] primaryAmplitude primaryPhase
lassign [signal::tone $time [signal::column $table emf] $rf $start $stop] emfAmplitude emfPhase

figure gain_db [signal::db20 [expr {$ifAmplitude / $primaryAmplitude}]]
figure gain_emf_db [signal::db20 [expr {$ifAmplitude / $emfAmplitude}]]
figure if_phase_deg [signal::wrap180 [expr {$rfPhase - $loPhase - $ifPhase}]]
figure if_amplitude_mv [expr {1e3 * $ifAmplitude}]
figure ring_rf_amplitude_mv [expr {1e3 * $rfAmplitude}]
figure if_offset_mv [expr {1e3 * [signal::mean $time [signal::column $table ifd] $start $stop]}]

# gate drive over the same window, against the ring's DC level
set ringLevel [signal::mean $time [signal::column $table ringcm] $start $stop]
set threshold [signal::mean $time [signal::column $table vt] $start $stop]
lassign [signal::window $time [signal::column $table lop] $start $stop] - positive
lassign [signal::window $time [signal::column $table lon] $start $stop] - negative
lassign [signal::lower_peak lop $positive lon $negative] peak -
figure gate_peak_vgs [expr {$peak - $ringLevel}]
figure gate_overdrive [expr {$peak - $ringLevel - $threshold}]
figure gate_mean [expr {([signal::mean $time [signal::column $table lop] $start $stop] + [signal::mean $time [signal::column $table lon] $start $stop]) / 2.0}]
figure all_off_fraction [signal::fraction_below $time [list [signal::column $table lop] [signal::column $table lon]] [expr {$ringLevel + $threshold}] $start $stop]

# bias and common mode at the instant of release, against their settled values
set supplySettled [signal::mean $time [signal::column $table idd] $start $stop]
set supplyRelease [signal::mean $time [signal::column $table idd] [expr {$release - 5e-9}] $release]
set commonSettled [signal::mean $time [signal::column $table ifcm] $start $stop]
set commonRelease [signal::at $time [signal::column $table ifcm] $release]
figure release_ns [expr {1e9 * $release}]
figure release_bias_error_pct [expr {100.0 * abs($supplyRelease - $supplySettled) / $supplySettled}]
figure release_cm_error_mv [expr {1e3 * abs($commonRelease - $commonSettled)}]
figure idd_ma [expr {1e3 * $supplySettled}]
