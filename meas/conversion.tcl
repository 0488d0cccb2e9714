# Conversion figures over one window of a transient record, shared by the conv and core benches

proc conversion_figures {table probe start stop {if 40e6}} {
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

    # input impedance at the RF balun primary, behind 50 ohm a side
    lassign [input_impedance $emfAmplitude $emfPhase $primaryAmplitude $primaryPhase 100.0] inputReal inputImaginary
    figure input_z_re_ohm $inputReal
    figure input_z_im_ohm $inputImaginary
    figure return_loss_db [return_loss $inputReal $inputImaginary 100.0]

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

    # turn-off of each LO phase, from its gate's trough and peak and the probe unit's conductance
    probe_check $probe $ringLevel
    set offFractions {}
    set ratios {}
    foreach phase {p n} gate [list $positive $negative] {
        set offFraction [signal::fraction_all $time [list $gate] below [expr {$ringLevel + $threshold}] $start $stop]
        set levels [lindex [signal::window $time $gate $start $stop] 1]
        set trough [expr {[tcl::mathfunc::min {*}$levels] - $ringLevel}]
        set peak [expr {[tcl::mathfunc::max {*}$levels] - $ringLevel}]
        set ratio [expr {[conductance_at $probe $trough] / [conductance_at $probe $peak]}]
        figure off_fraction_$phase $offFraction
        figure conductance_ratio_$phase $ratio
        lappend offFractions $offFraction
        lappend ratios $ratio
    }
    figure off_fraction_min [tcl::mathfunc::min {*}$offFractions]
    figure conductance_ratio_max [tcl::mathfunc::max {*}$ratios]
}

# The probe unit must be taken at the ring's level over the window, since its conductance is read
# against the gate's height above that level. Where the table also holds a reading from earlier in
# each hold, the two must agree, or the probe had not settled.
proc probe_check {probe ringLevel} {
    foreach level [signal::column $probe level] {
        if {!(abs($level - $ringLevel) <= 2e-3)} {
            error "probe taken at [format %.4f $level] V, not at the ring's level [format %.4f $ringLevel] V"
        }
    }
    if {[dict exists $probe conductance_early]} {
        foreach height [signal::column $probe height] late [signal::column $probe conductance] \
            early [signal::column $probe conductance_early] {
            if {!(abs($late - $early) <= 0.01 * abs($late))} {
                error "probe at [format %.4f $height] V read [format %.4g $early] S, then [format %.4g $late] S"
            }
        }
    }
}

# Channel conductance of the probe unit with its gate the given height above the ring's level,
# interpolated between two neighbouring rows of its table (a DC sweep, or holds in pairs) that lie
# at most 2 mV apart either side of that height. A conductance at or below zero in either row is
# a failed solution, never an off switch.
proc conductance_at {probe height} {
    set heights [signal::column $probe height]
    set conductances [signal::column $probe conductance]
    if {[llength $conductances] != [llength $heights]} {
        error "probe table columns differ in length"
    }
    for {set i 1} {$i < [llength $heights]} {incr i} {
        set low [lindex $heights [expr {$i - 1}]]
        set high [lindex $heights $i]
        if {$high > $low && $high - $low <= 2.001e-3 && $height >= $low && $height <= $high} {
            set lowConductance [lindex $conductances [expr {$i - 1}]]
            set highConductance [lindex $conductances $i]
            if {!($lowConductance > 0 && $highConductance > 0)} {
                error "probe conductance [format %.3g $lowConductance] S to [format %.3g $highConductance] S at [format %.4f $height] V, not above zero"
            }
            return [expr {$lowConductance + ($highConductance - $lowConductance) * ($height - $low) / ($high - $low)}]
        }
    }
    error "no two rows of the probe table within 2 mV of each other hold the gate at [format %.4f $height] V"
}

# Impedance that a port shows to a source of the given resistance, from the phasors of the
# source EMF and of the port voltage (amplitude and phase in degrees). Returns real and imaginary
# parts in ohm.
proc input_impedance {emfAmplitude emfPhase portAmplitude portPhase resistance} {
    set radian [expr {acos(-1) / 180.0}]
    set emfReal [expr {$emfAmplitude * cos($emfPhase * $radian)}]
    set emfImaginary [expr {$emfAmplitude * sin($emfPhase * $radian)}]
    set portReal [expr {$portAmplitude * cos($portPhase * $radian)}]
    set portImaginary [expr {$portAmplitude * sin($portPhase * $radian)}]
    if {!($emfAmplitude > 0 && $portAmplitude > 0)} {
        error "no RF tone at the source EMF or at the port"
    }

    # current into the port, (EMF - V) / R, then Z = V / I
    set currentReal [expr {($emfReal - $portReal) / $resistance}]
    set currentImaginary [expr {($emfImaginary - $portImaginary) / $resistance}]
    set magnitude [expr {$currentReal * $currentReal + $currentImaginary * $currentImaginary}]
    if {!($magnitude > 1e-6 * ($emfAmplitude / $resistance) ** 2)} {
        error "no current into the port: its voltage equals the source EMF"
    }
    set real [expr {($portReal * $currentReal + $portImaginary * $currentImaginary) / $magnitude}]
    set imaginary [expr {($portImaginary * $currentReal - $portReal * $currentImaginary) / $magnitude}]
    return [list $real $imaginary]
}

# Return loss in dB of an impedance against a real reference
proc return_loss {real imaginary reference} {
    set numerator [expr {hypot($real - $reference, $imaginary)}]
    set denominator [expr {hypot($real + $reference, $imaginary)}]
    if {!($denominator > 0)} {
        error "impedance $real + j$imaginary gives no reflection coefficient"
    }
    if {!($numerator > 0)} {
        error "impedance $real + j$imaginary is matched exactly, so its return loss is unbounded"
    }
    return [expr {-20.0 * log10($numerator / $denominator)}]
}
