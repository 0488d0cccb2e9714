# Conversion figures over one window of a transient record, shared by the conv and core benches

proc conversion_figures {table start stop {if 40e6}} {
    set time [signal::column $table time]
    set lo 5.8e9
    set rf [expr {$lo + $if}]

    lassign [signal::tone $time [signal::column $table ifd] $if $start $stop] ifAmplitude ifPhase
    lassign [signal::tone $time [signal::column $table rfd] $rf $start $stop] rfAmplitude rfPhase
    lassign [signal::tone $time [signal::column $table lod] $lo $start $stop] loAmplitude loPhase
    lassign [signal::tone $time [signal::column $table prim] $rf $start $stop] primaryAmplitude primaryPhase
    lassign [signal::tone $time [signal::column $table emf] $rf $start $stop] emfAmplitude emfPhase

    figure gain_db [signal::db20 [expr {$ifAmplitude / $primaryAmplitude}]]
    figure gain_emf_db [signal::db20 [expr {$ifAmplitude / $emfAmplitude}]]
    figure gain_ring_db [signal::db20 [expr {$ifAmplitude / $rfAmplitude}]]
    figure if_phase_deg [signal::wrap180 [expr {$rfPhase - $loPhase - $ifPhase}]]
    figure if_amplitude_mv [expr {1e3 * $ifAmplitude}]
    figure ring_rf_amplitude_mv [expr {1e3 * $rfAmplitude}]
    figure if_offset_mv [expr {1e3 * [signal::mean $time [signal::column $table ifd] $start $stop]}]

    # gate drive against the ring's DC level
    set ringLevel [signal::mean $time [signal::column $table ringcm] $start $stop]
    set threshold [signal::mean $time [signal::column $table vt] $start $stop]
    set positive [signal::column $table lop]
    set negative [signal::column $table lon]
    lassign [signal::lower_peak lop [lindex [signal::window $time $positive $start $stop] 1] \
        lon [lindex [signal::window $time $negative $start $stop] 1]] peak -
    figure gate_peak_vgs [expr {$peak - $ringLevel}]
    figure gate_overdrive [expr {$peak - $ringLevel - $threshold}]
    set gateMean [expr {([signal::mean $time $positive $start $stop] + [signal::mean $time $negative $start $stop]) / 2.0}]
    figure gate_mean $gateMean
    figure gate_bias_above_threshold [expr {$gateMean - $ringLevel - $threshold}]
    set gates [list $positive $negative]
    figure all_off_fraction [signal::fraction_all $time $gates below [expr {$ringLevel + $threshold}] $start $stop]
    figure overlap_fraction [signal::fraction_all $time $gates above [expr {$ringLevel + $threshold}] $start $stop]
}
