#!/usr/bin/env tclsh
# Known-answer tests of the measurement procedures in meas/

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas spread.tcl]
source [file join $root tests check.tcl]

set pi [expr {acos(-1)}]

# uneven steps alternate between two sizes, like a simulator's
proc sampled {expression stop shortStep longStep} {
    set times {}
    set values {}
    set t 0.0
    set i 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [expr [string map [list @t $t] $expression]]
        set t [expr {$t + ($i % 2 ? $longStep : $shortStep)}]
        incr i
    }
    if {[lindex $times end] < $stop} {
        lappend times $stop
        lappend values [expr [string map [list @t $stop] $expression]]
    }
    return [list $times $values]
}

# tone amplitude and phase
lassign [sampled {0.3 * cos(2 * acos(-1) * 40e6 * @t + 30.0 * acos(-1) / 180)} 100e-9 0.1e-9 0.23e-9] t v
lassign [signal::tone $t $v 40e6 25e-9 75e-9] amplitude phase
check "tone amplitude 0.3" {[near $amplitude 0.3 3e-4]}
check "tone phase 30" {[near $phase 30.0 0.2]}

set negative {}
foreach x $v { lappend negative [expr {-$x}] }
lassign [signal::tone $t $negative 40e6 25e-9 75e-9] amplitude phase
check "inverted tone reads -150" {[near [signal::wrap180 $phase] -150.0 0.2]}

set doubled {}
foreach x $v { lappend doubled [expr {2.0 * $x}] }
check "doubled tone reads 0.6" {[near [lindex [signal::tone $t $doubled 40e6 25e-9 75e-9] 0] 0.6 6e-4]}

# a 5.8 GHz carrier with coarse uneven steps
lassign [sampled {0.5 * sin(2 * acos(-1) * 5.8e9 * @t)} 10e-9 2e-12 3e-12] t v
lassign [signal::tone $t $v 5.8e9 2e-9 [expr {2e-9 + 29 / 5.8e9}]] amplitude phase
check "carrier amplitude 0.5" {[near $amplitude 0.5 5e-4]}
check "carrier sine reads -90" {[near $phase -90.0 0.5]}
check "no tone at the second harmonic" {[lindex [signal::tone $t $v 11.6e9 2e-9 7e-9] 0] < 5e-3}

# refusals
must_fail "step too long for the tone" { signal::tone $t $v 58e9 2e-9 7e-9 }
must_fail "window outside the record" { signal::tone $t $v 5.8e9 2e-9 20e-9 }
must_fail "empty window" { signal::mean $t $v 5e-9 5e-9 }
must_fail "unequal lists" { signal::tone [lrange $t 1 end] $v 5.8e9 2e-9 7e-9 }

# mean and value at an instant
lassign [sampled {0.2 + 0.1 * sin(2 * acos(-1) * 40e6 * @t)} 60e-9 0.1e-9 0.3e-9] t v
check "mean 0.2 over whole periods" {[near [signal::mean $t $v 10e-9 60e-9] 0.2 1e-4]}
check "value at 12.5 ns" {[near [signal::at $t $v 12.5e-9] 0.2 2e-3]}

# ring phase: IF lags the RF-LO beat by 25 degrees
set rfPhase 70.0
set loPhase -40.0
set ifPhase [expr {$rfPhase - $loPhase - 25.0}]
check "ring lag of 25 reads 25" {[near [signal::wrap180 [expr {$rfPhase - $loPhase - $ifPhase}]] 25.0 1e-9]}
check "swapped IF reads near 180" {abs([signal::wrap180 [expr {$rfPhase - $loPhase - ($ifPhase + 180.0)}]]) > 150.0}
check "wrap 190 to -170" {[near [signal::wrap180 190.0] -170.0 1e-9]}
check "wrap -190 to 170" {[near [signal::wrap180 -190.0] 170.0 1e-9]}

# beat frequency with carrier ripple on top
lassign [sampled {0.2 * cos(2 * acos(-1) * 40e6 * @t + 1.0) + 0.02 * cos(2 * acos(-1) * 5.8e9 * @t)} 160e-9 10e-12 17e-12] t v
check "peak at 40 MHz" {[near [signal::peak_frequency $t $v 10e6 100e6 10e-9 160e-9] 40e6 40e3]}
lassign [sampled {0.2 * cos(2 * acos(-1) * 20e6 * @t)} 160e-9 10e-12 17e-12] t v
check "peak at 20 MHz" {[near [signal::peak_frequency $t $v 10e6 100e6 10e-9 160e-9] 20e6 20e3]}

# worst of two peaks, both orders
check "lower peak second" {[signal::lower_peak lop {0.1 1.0 0.3} lon {0.2 0.8 0.1}] eq {0.8 lon}}
check "lower peak first" {[signal::lower_peak lop {0.2 0.8 0.1} lon {0.1 1.0 0.3}] eq {0.8 lop}}

# all-off fraction of two antiphase waves, each below 0.3 for a quarter of its cycle
lassign [sampled {0.5 + 0.5 * sin(2 * acos(-1) * 1e9 * @t)} 3e-9 1e-12 1e-12] t first
lassign [sampled {0.5 - 0.5 * sin(2 * acos(-1) * 1e9 * @t)} 3e-9 1e-12 1e-12] t second
set level [expr {0.5 + 0.5 * sin(acos(-1) / 4.0)}]
check "both below 0.85 for half the cycle" {[near [signal::fraction_all $t [list $first $second] below $level 1e-9 3e-9] 0.5 0.01]}
check "both below 0.4 never" {[near [signal::fraction_all $t [list $first $second] below 0.4 1e-9 3e-9] 0.0 1e-9]}
check "both above 0.15 for half the cycle" {[near [signal::fraction_all $t [list $first $second] above [expr {1.0 - $level}] 1e-9 3e-9] 0.5 0.01]}
check "both above 0.4 for 12.8%" {[near [signal::fraction_all $t [list $first $second] above 0.4 1e-9 3e-9] [expr {2.0 * asin(0.2) / acos(-1)}] 0.005]}
check "both above 0.6 never" {[near [signal::fraction_all $t [list $first $second] above 0.6 1e-9 3e-9] 0.0 1e-9]}
must_fail "fraction on no side" { signal::fraction_all $t [list $first $second] beside 0.4 1e-9 3e-9 }

# edges: rises through 0.6 at 3 ns, falls through it at 13 ns
set t {0 1e-9 2e-9 4e-9 10e-9 12e-9 14e-9 20e-9}
set v {0 0 0 1.2 1.2 1.2 0 0}
check "rising crossing at 3 ns" {[near [crossing $t $v 0.6 rise] 3e-9 1e-15]}
check "falling crossing at 13 ns" {[near [crossing $t $v 0.6 fall] 13e-9 1e-15]}
must_fail "no crossing above the swing" { crossing $t $v 1.5 rise }
must_fail "figure of nan" { figure broken nan }
must_fail "figure of text" { figure broken abc }
must_fail "figure of infinity" { figure broken -Inf }

# tables
set directory [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas-test-[pid]]
file mkdir $directory
set path [file join $directory tone.dat]
set channel [open $path w]
puts $channel " time v(ifp) v(ifn)"
lassign [sampled {0.2 * cos(2 * acos(-1) * 40e6 * @t - acos(-1) / 3)} 100e-9 0.1e-9 0.17e-9] t v
foreach ti $t vi $v {
    puts $channel [format " %.15e %.15e %.15e" $ti [expr {0.4 + $vi / 2}] [expr {0.4 - $vi / 2}]]
}
close $channel
set table [signal::read_table $path]
set difference [signal::difference [signal::column $table v(ifp)] [signal::column $table v(ifn)]]
lassign [signal::tone [signal::column $table time] $difference 40e6 25e-9 75e-9] amplitude phase
check "table tone 0.2 at -60" {[near $amplitude 0.2 2e-4] && [near $phase -60.0 0.2]}
must_fail "missing vector" { signal::column $table v(lop) }
file delete -force $directory

foreach case {garbled.dat nan.dat noheader.dat absent.dat} {
    must_fail "table $case" { signal::read_table [file join $root tests cases $case] }
}

# spread over samples: extremes named in both orders
lassign [spread {s1 s2 s3 s4} {15.0 16.0 14.0 17.0}] mean sigma low least high greatest
check "spread mean 15.5" {[near $mean 15.5 1e-12]}
check "spread sigma 1.291" {[near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12]}
check "spread least s3, greatest s4" {$low == 14.0 && $least eq "s3" && $high == 17.0 && $greatest eq "s4"}
lassign [spread {s1 s2 s3 s4} {17.0 14.0 16.0 15.0}] mean sigma low least high greatest
check "spread least s2, greatest s1" {$low == 14.0 && $least eq "s2" && $high == 17.0 && $greatest eq "s1"}
must_fail "spread of one sample" { spread {s1} {15.0} }

# bench scripts on synthetic records with known answers
proc run_script {script directory} {
    global root env
    set env(SIGNOFF_DIR) $directory
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_VDDD) 1.2
    set status [catch {exec tclsh [file join $root meas $script]} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures]
}

set directory [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas-scripts-[pid]]
file mkdir $directory

# isolation: 0.5 V LO fundamental from 50 ohm is 0.625 mW; 1 mV and 2 mV on the two
# 50 ohm halves carry 50 nW, so 40.97 dB
set rows {}
for {set i 0} {$i <= 20000} {incr i} {
    set t [expr {$i * 1e-12}]
    set w [expr {2 * $pi * 5.8e9 * $t}]
    lappend rows [list $t [expr {0.5 * cos($w)}] [expr {1e-3 * cos($w + 0.3)}] [expr {-2e-3 * cos($w + 0.3)}] [expr {0.004 + 1e-4 * sin($w)}]]
}
write_table [file join $directory iso.dat] {time loemf rfp1 rfp2 ifd} $rows
lassign [run_script iso.tcl $directory] status figures
check "iso runs" {$status == 0}
check "iso 40.97 dB" {[dict exists $figures lo_rf_db] && [near [dict get $figures lo_rf_db] 40.969 0.02]}
check "iso offset 4 mV" {[dict exists $figures if_offset_mv] && [near [dict get $figures if_offset_mv] 4.0 0.01]}
check "iso available -2.04 dBm" {[dict exists $figures lo_available_dbm] && [near [dict get $figures lo_available_dbm] -2.041 0.01]}

# an idle LO and a missing record must fail
set idle {}
foreach row $rows {
    lset row 1 0.0
    lappend idle $row
}
write_table [file join $directory iso.dat] {time loemf rfp1 rfp2 ifd} $idle
lassign [run_script iso.tcl $directory] status figures
check "iso with no LO power fails" {$status != 0 && ![dict exists $figures lo_rf_db]}
file delete [file join $directory iso.dat]
lassign [run_script iso.tcl $directory] status figures
check "missing iso record fails" {$status != 0}

# conversion: 10 mV at the primary, 30 mV EMF, 8 mV at the ring, 60 mV IF lagging the ring beat
# by 30 degrees, and 0.6 mV of IF (40 dB lower) while clamped. The gate peaks differ (1.25 V and
# 1.23 V), and the supply current steps from 8.2 mA in the last 5 ns before release to 8 mA
# settled. The IF common mode steps from 0.41 V to 0.4 V under 20 mV of LO ripple, which a sample
# at the release instant would misread. An idle LO stays at 0.95 V until release.
proc conversion_rows {lopAmplitude lonAmplitude {primaryAmplitude 10e-3} {primaryPhase 0.0} {loIdle 0}} {
    global pi
    set rows {}
    set release 30e-9
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 2e-12}]
        set wl [expr {2 * $pi * 5.8e9 * $t}]
        set wr [expr {2 * $pi * 5.84e9 * $t}]
        set wi [expr {2 * $pi * 40e6 * $t}]
        set rf [expr {8e-3 * cos($wr + 0.7)}]
        set running [expr {$loIdle && $t < $release ? 0.0 : 1.0}]
        set lop [expr {0.95 + $running * $lopAmplitude * cos($wl - 0.2)}]
        set lon [expr {0.95 - $running * $lonAmplitude * cos($wl - 0.2)}]
        set ifAmplitude [expr {$t < $release ? 0.6e-3 : 60e-3}]
        set if [expr {$ifAmplitude * cos($wi + 0.7 + 0.2 - 30.0 * $pi / 180) - 1e-3}]
        set clamp [expr {$t < $release ? 1.2 : 0.0}]
        set idd [expr {$t < $release - 5e-9 ? 9e-3 : ($t < $release ? 8.2e-3 : 8e-3)}]
        set cm [expr {($t < $release + 1e-9 ? 0.41 : 0.4) + 0.02 * cos($wl + 1.0)}]
        set primary [expr {$primaryAmplitude * cos($wr + $primaryPhase)}]
        lappend rows [list $t $if $cm $rf $lop $lon [expr {$lop - $lon}] 0.4 $primary [expr {30e-3 * cos($wr)}] $idd $clamp 0.45]
    }
    return $rows
}

# The probe unit's DC sweep: a soft threshold at 0.45 V above the ring's level, in steps from
# -0.8 V to 1.4 V, taken at the given level. The conversion bench holds the probe instead 1 mV
# either side of each gate's trough and peak, reading it twice in each hold.
proc probe_conductance {height} {
    expr {20e-3 * log(1.0 + exp(($height - 0.45) / 0.04))}
}
proc probe_rows {{low -0.8} {high 1.4} {step 1e-3} {level 0.4}} {
    set rows {}
    set count [expr {round(($high - $low) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set height [expr {$low + $i * $step}]
        lappend rows [list $height [probe_conductance $height] $level]
    }
    return $rows
}
proc probe_holds {heights {settling 0.0}} {
    set rows {}
    foreach height $heights {
        foreach offset {-1e-3 1e-3} {
            set conductance [probe_conductance [expr {$height + $offset}]]
            lappend rows [list [expr {$height + $offset}] $conductance [expr {$conductance * (1.0 + $settling)}] 0.4]
        }
    }
    return $rows
}
set probeNames {height conductance level}
set holdNames {height conductance conductance_early level}
write_table [file join $directory conv_probe.dat] $probeNames [probe_rows]

# Both gates sit above 0.85 V while cos lies between -1/3 and 0.1/0.28 (or the mirror of that).
# The gate of amplitude 0.3 V is below 0.85 V for 1 - acos(-1/3)/pi of the cycle, the one of
# 0.28 V for acos(0.1/0.28)/pi. A gate of amplitude A reaches 0.55 - A and 0.55 + A above the
# ring's level, so its ratio is g(0.55 - A) / g(0.55 + A): 6.715e-4 for 0.3 V and 1.163e-3 for
# 0.28 V.
set overlap [expr {(acos(-1.0 / 3) - acos(0.1 / 0.28)) / $pi}]
set offWide [expr {1.0 - acos(-1.0 / 3) / $pi}]
set offNarrow [expr {acos(0.1 / 0.28) / $pi}]
set ratioWide [expr {[probe_conductance 0.25] / [probe_conductance 0.85]}]
set ratioNarrow [expr {[probe_conductance 0.27] / [probe_conductance 0.83]}]
check "probe ratios as in the comment" {[near $ratioWide 6.715e-4 1e-6] && [near $ratioNarrow 1.163e-3 1e-6]}
set names {time ifd ifcm rfd lop lon lod ringcm prim emf idd clamp vt}
foreach {order lopAmplitude lonAmplitude} {"lon lower" 0.3 0.28 "lop lower" 0.28 0.3} {
    set rows [conversion_rows $lopAmplitude $lonAmplitude]
    write_table [file join $directory conv.dat] $names $rows
    lassign [run_script conv.tcl $directory] status figures
    check "conv runs, $order" {$status == 0}
    if {$order eq "lon lower"} {
        set offP $offWide
        set offN $offNarrow
        set ratioP $ratioWide
        set ratioN $ratioNarrow
    } else {
        set offP $offNarrow
        set offN $offWide
        set ratioP $ratioNarrow
        set ratioN $ratioWide
    }

    # the same gates read through the holds of the conversion bench
    write_table [file join $directory conv_probe.dat] $holdNames \
        [probe_holds [list [expr {0.55 - $lopAmplitude}] [expr {0.55 + $lopAmplitude}] [expr {0.55 - $lonAmplitude}] [expr {0.55 + $lonAmplitude}]]]
    lassign [run_script conv.tcl $directory] status heldFigures
    check "conv runs on holds, $order" {$status == 0}
    foreach {name expected} [list conductance_ratio_p $ratioP conductance_ratio_n $ratioN conductance_ratio_max $ratioNarrow] {
        check "conv $name on holds, $order" {[dict exists $heldFigures $name] && [near [dict get $heldFigures $name] $expected [expr {0.02 * $expected}]]}
    }
    write_table [file join $directory conv_probe.dat] $probeNames [probe_rows]
    foreach {name expected tolerance} [list \
        gain_db 15.563 0.01 gain_emf_db 6.021 0.01 gain_ring_db 17.501 0.01 if_phase_deg 30.0 0.3 \
        if_offset_mv -1.0 0.01 gate_peak_vgs 0.83 0.002 gate_overdrive 0.38 0.002 \
        all_off_fraction 0.0 1e-9 overlap_fraction $overlap 0.003 \
        off_fraction_p $offP 0.003 off_fraction_n $offN 0.003 off_fraction_min $offNarrow 0.003 \
        conductance_ratio_p $ratioP [expr {0.02 * $ratioP}] conductance_ratio_n $ratioN [expr {0.02 * $ratioN}] \
        conductance_ratio_max $ratioNarrow [expr {0.02 * $ratioNarrow}] \
        input_z_re_ohm 50.0 0.05 input_z_im_ohm 0.0 0.05 return_loss_db 9.542 0.005 \
        release_bias_error_pct 2.5 0.01 release_cm_error_mv 10.0 0.05 release_ns 30.0 0.01 \
        clamp_hold_db 40.0 0.01] {
        check "conv $name $expected, $order" {[dict exists $figures $name] && [near [dict get $figures $name] $expected $tolerance]}
    }
}

# A primary at 0.4 - j0.2 of the EMF is 50 - j50 ohm behind 100 ohm, with a reflection coefficient
# of -0.2 - j0.4 (6.99 dB). A reversed phase convention reads +j50.
set reactiveRows [conversion_rows 0.3 0.28 [expr {30e-3 * hypot(0.4, 0.2)}] [expr {atan2(-0.2, 0.4)}]]
write_table [file join $directory conv.dat] $names $reactiveRows
lassign [run_script conv.tcl $directory] status figures
check "conv runs, reactive input" {$status == 0}
foreach {name expected tolerance} {input_z_re_ohm 50.0 0.05 input_z_im_ohm -50.0 0.05 return_loss_db 6.990 0.005 gain_db 13.010 0.01} {
    check "conv $name $expected, reactive input" {[dict exists $figures $name] && [near [dict get $figures $name] $expected $tolerance]}
}

# a primary at the EMF draws no current, and a record without its EMF or with a garbled primary
# must fail
set openRows [conversion_rows 0.3 0.28 30e-3 0.0]
write_table [file join $directory conv.dat] $names $openRows
lassign [run_script conv.tcl $directory] status figures
check "conv with no current into the primary fails" {$status != 0 && ![dict exists $figures input_z_re_ohm]}
set idleRows [conversion_rows 0.3 0.28 10e-3 0.0 1]
write_table [file join $directory conv.dat] $names $idleRows
lassign [run_script conv.tcl $directory] status figures
check "conv with the LO idle until release fails" {$status != 0 && ![dict exists $figures clamp_hold_db]}
set withoutEmf {}
foreach row $rows {
    lappend withoutEmf [lreplace $row 9 9]
}
write_table [file join $directory conv.dat] [lreplace $names 9 9] $withoutEmf
lassign [run_script conv.tcl $directory] status figures
check "conv record without the EMF fails" {$status != 0 && ![dict exists $figures input_z_re_ohm]}
set garbled $rows
lset garbled 20000 8 1.0e-3.5
write_table [file join $directory conv.dat] $names $garbled
lassign [run_script conv.tcl $directory] status figures
check "conv record with a garbled primary fails" {$status != 0 && ![dict exists $figures input_z_re_ohm]}

# a probe sweep that is missing, garbled, too short or too coarse for the gates, taken at another
# level, or with a conductance at or below zero where a gate reaches, must fail
set probePath [file join $directory conv_probe.dat]
set garbledProbe [probe_rows]
lset garbledProbe 300 1 2.0e-3.5
set zeroProbe {}
foreach row [probe_rows] {
    if {[lindex $row 0] < 0.26} {
        lset row 1 0.0
    }
    lappend zeroProbe $row
}
set negativeProbe [probe_rows]
lset negativeProbe 1050 1 -1e-9
foreach {case probeRows} [list \
    "garbled" $garbledProbe \
    "starting above the trough" [probe_rows 0.3 1.4] \
    "ending below the peak" [probe_rows -0.8 0.8] \
    "in 10 mV steps" [probe_rows -0.8 1.4 10e-3] \
    "at 0.45 V" [probe_rows -0.8 1.4 1e-3 0.45] \
    "at zero below 0.26 V" $zeroProbe \
    "below zero at 0.25 V" $negativeProbe] {
    write_table $probePath $probeNames $probeRows
    lassign [run_script conv.tcl $directory] status figures
    check "conv with a probe sweep $case fails" {$status != 0 && ![dict exists $figures conductance_ratio_max]}
}
set holdHeights [list [expr {0.55 - 0.3}] [expr {0.55 + 0.3}] [expr {0.55 - 0.28}] [expr {0.55 + 0.28}]]
write_table $probePath $holdNames [probe_holds $holdHeights 0.05]
lassign [run_script conv.tcl $directory] status figures
check "conv with a probe that had not settled fails" {$status != 0 && ![dict exists $figures conductance_ratio_p]}
write_table $probePath $holdNames [probe_holds [lrange $holdHeights 1 end]]
lassign [run_script conv.tcl $directory] status figures
check "conv with no hold at a trough fails" {$status != 0 && ![dict exists $figures conductance_ratio_p]}
write_table $probePath {time conductance level} [probe_rows]
lassign [run_script conv.tcl $directory] status figures
check "conv with a probe record against time fails" {$status != 0 && ![dict exists $figures conductance_ratio_p]}
file delete $probePath
lassign [run_script conv.tcl $directory] status figures
check "conv without a probe sweep fails" {$status != 0 && ![dict exists $figures conductance_ratio_p]}
write_table $probePath $probeNames [probe_rows]

source [file join $root meas conversion.tcl]
set probe [dict create height {0.0 0.001 0.002 0.003} conductance {1e-6 2e-6 4e-6 8e-6} level {0.4 0.4 0.4 0.4}]
check "conductance 3e-6 at 1.5 mV" {[near [conductance_at $probe 0.0015] 3e-6 1e-15]}
check "conductance at the ends of the sweep" {[near [conductance_at $probe 0.0] 1e-6 1e-15] && [near [conductance_at $probe 0.003] 8e-6 1e-15]}
must_fail "conductance below the sweep" { conductance_at $probe -0.0001 }
must_fail "conductance above the sweep" { conductance_at $probe 0.0031 }
must_fail "conductance next to a zero" { conductance_at [dict replace $probe conductance {1e-6 0.0 4e-6 8e-6}] 0.0015 }
must_fail "sweep that falls" { conductance_at [dict replace $probe height {0.0 0.001 0.0005 0.003}] 0.0025 }
set holds [dict create height {0.249 0.251 0.849 0.851} conductance {1e-6 3e-6 5e-3 7e-3}]
check "conductance 2e-6 between two holds" {[near [conductance_at $holds 0.25] 2e-6 1e-15]}
check "conductance 6e-3 between two holds" {[near [conductance_at $holds 0.85] 6e-3 1e-12]}
must_fail "conductance between holds far apart" { conductance_at $holds 0.5 }
must_fail "sweep without its conductance" { conductance_at [dict remove $probe conductance] 0.0015 }
check "probe at the ring's level" {[catch {probe_check $probe 0.4015}] == 0}
must_fail "probe 3 mV off the ring's level" { probe_check $probe 0.403 }
set settled [dict merge $probe [dict create conductance_early {1.005e-6 2e-6 4e-6 8e-6}]]
check "probe settled to 0.5%" {[catch {probe_check $settled 0.4}] == 0}
must_fail "probe that moved by 2%" { probe_check [dict replace $settled conductance_early {1e-6 2e-6 4.08e-6 8e-6}] 0.4 }
lassign [input_impedance 1.0 0.0 0.5 0.0 100.0] real imaginary
check "half the EMF at the port is 100 ohm" {[near $real 100.0 1e-9] && [near $imaginary 0.0 1e-9]}
must_fail "no EMF" { input_impedance 0.0 0.0 0.5 0.0 100.0 }
must_fail "matched port has no finite return loss" { return_loss 100.0 0.0 100.0 }

# the core bench's record: the same waves without the clamp and common mode, window 50 to 75 ns
set coreRows {}
foreach row [conversion_rows 0.28 0.3] {
    lappend coreRows [concat [lrange $row 0 1] [lrange $row 3 10] [lindex $row 12] 40e6]
}
set coreNames {time ifd rfd lop lon lod ringcm prim emf idd vt ifhz}
write_table [file join $directory core.dat] $coreNames $coreRows
write_table [file join $directory core_probe.dat] $probeNames [probe_rows]
lassign [run_script core.tcl $directory] status figures
check "core runs" {$status == 0}
foreach {name expected tolerance} [list gain_db 15.563 0.01 gain_ring_db 17.501 0.01 if_phase_deg 30.0 0.3 gate_overdrive 0.38 0.002 \
    idd_ma 8.0 0.001 if_mhz 40.0 1e-9 input_z_re_ohm 50.0 0.05 return_loss_db 9.542 0.005 \
    off_fraction_p $offNarrow 0.003 off_fraction_n $offWide 0.003 conductance_ratio_p $ratioNarrow [expr {0.02 * $ratioNarrow}] \
    conductance_ratio_n $ratioWide [expr {0.02 * $ratioWide}] conductance_ratio_max $ratioNarrow [expr {0.02 * $ratioNarrow}]] {
    check "core $name $expected" {[dict exists $figures $name] && [near [dict get $figures $name] $expected $tolerance]}
}
file delete [file join $directory core_probe.dat]
lassign [run_script core.tcl $directory] status figures
check "core without a probe sweep fails" {$status != 0 && ![dict exists $figures conductance_ratio_max]}
set idle {}
foreach row $coreRows {
    lset row end 0
    lappend idle $row
}
write_table [file join $directory core.dat] $coreNames $idle
lassign [run_script core.tcl $directory] status figures
check "core record with no IF frequency fails" {$status != 0 && ![dict exists $figures gain_db]}
file delete [file join $directory core.dat]
lassign [run_script core.tcl $directory] status figures
check "missing core record fails" {$status != 0}

# the same record with the IF pins swapped reads near 180
set swapped {}
foreach row $rows {
    lset row 1 [expr {-[lindex $row 1]}]
    lappend swapped $row
}
write_table [file join $directory conv.dat] $names $swapped
lassign [run_script conv.tcl $directory] status figures
check "swapped IF reads -150" {[dict exists $figures if_phase_deg] && [near [dict get $figures if_phase_deg] -150.0 0.3]}

# a record that ends before its window must fail
write_table [file join $directory conv.dat] $names [lrange $rows 0 20000]
lassign [run_script conv.tcl $directory] status figures
check "short conversion record fails" {$status != 0 && ![dict exists $figures gain_db]}
file delete [file join $directory conv.dat]
lassign [run_script conv.tcl $directory] status figures
check "missing conversion record fails" {$status != 0}
# chirp: a 40 MHz beat lagging the ring product by 30 degrees, RF 40 MHz above the LO,
# then the same with RF 40 MHz below
foreach {case rfFrequency expectedSide} {above 5.84e9 40.0 below 5.76e9 -40.0} {
    set rows {}
    for {set i 0} {$i <= 100000} {incr i} {
        set t [expr {$i * 3e-12}]
        set rfArgument [expr {2 * $pi * $rfFrequency * $t + 0.4}]
        set loArgument [expr {2 * $pi * 5.8e9 * $t - 0.1}]
        set beatArgument [expr {abs($rfArgument - $loArgument)}]
        lappend rows [list $t [expr {0.05 * cos($beatArgument - 30.0 * $pi / 180)}] [expr {0.01 * cos($rfArgument)}] [expr {0.6 * cos($loArgument)}]]
    }
    write_table [file join $directory chirp.dat] {time ifd rfd lod} $rows
    lassign [run_script chirp.tcl $directory] status figures
    check "chirp $case runs" {$status == 0}
    check "chirp $case beat 40 MHz" {[dict exists $figures beat_error_pct] && [dict get $figures beat_error_pct] < 0.1}
    check "chirp $case lag 30" {[dict exists $figures if_phase_deg] && [near [dict get $figures if_phase_deg] 30.0 1.0]}
    check "chirp $case sideband" {[dict exists $figures rf_minus_lo_mhz] && [near [dict get $figures rf_minus_lo_mhz] $expectedSide 2.0]}
}
file delete [file join $directory chirp.dat]
lassign [run_script chirp.tcl $directory] status figures
check "missing chirp record fails" {$status != 0}
file delete -force $directory

# spread script on sample folders
set directory [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas-spread-[pid]]
foreach {sample gain} {s1 15.0 s2 16.0 s3 14.0} {
    file mkdir [file join $directory $sample]
    set channel [open [file join $directory $sample post.log] w]
    puts $channel "gain_db = $gain\nif_offset_mv = [expr {$gain - 15.0}]"
    close $channel
}
set status [catch {exec tclsh [file join $root meas spread.tcl] $directory gain_db if_offset_mv} output]
check "spread script runs" {$status == 0}
check "spread script gain line" {[regexp {gain_db\s+15\s+1\s+14\s+s3\s+16\s+s2} $output]}
set channel [open [file join $directory s2 post.log] w]
puts $channel "gain_db = 16.0"
close $channel
check "spread script fails on a missing figure" {[catch {exec tclsh [file join $root meas spread.tcl] $directory if_offset_mv}]}
set channel [open [file join $directory s2 post.log] w]
puts $channel "gain_db = 1x6"
close $channel
check "spread script fails on a garbled figure" {[catch {exec tclsh [file join $root meas spread.tcl] $directory gain_db}]}
file delete [file join $directory s2 post.log]
check "spread script fails on a missing log" {[catch {exec tclsh [file join $root meas spread.tcl] $directory gain_db}]}
file delete -force $directory

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
