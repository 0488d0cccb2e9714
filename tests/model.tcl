#!/usr/bin/env tclsh
# Known-answer tests of the two-tone measurement, the model's fits and the Verilog-A model itself

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas twotone.tcl]
source [file join $root meas model_fit.tcl]
source [file join $root tests check.tcl]

set pi [expr {acos(-1)}]

# uneven steps, like a simulator's, over 1.1 us
proc record {expression} {
    set times {}
    set values {}
    set t 0.0
    set i 0
    while {$t < 1.101e-6} {
        lappend times $t
        lappend values [expr [string map [list @t $t] $expression]]
        set t [expr {$t + ($i % 2 ? 0.23e-9 : 0.17e-9)}]
        incr i
    }
    return [list $times $values]
}

proc tones {low high lowProduct highProduct} {
    return "$low * cos(2 * acos(-1) * 40e6 * @t + 0.3) + $high * cos(2 * acos(-1) * 41e6 * @t - 1.1)\
        + $lowProduct * cos(2 * acos(-1) * 39e6 * @t + 2.0) + $highProduct * cos(2 * acos(-1) * 42e6 * @t - 0.4)"
}

# available power of the specification's tone, 14.14 mV a side
check "28.28 mV differential EMF is -30 dBm" {[near [twotone::available_dbm 28.284e-3] -30.0 0.01]}
check "twice the EMF is 6 dB more" {[near [twotone::available_dbm 56.568e-3] -23.98 0.01]}

# Intercepts: the lower product 60 dB below its tone, the upper one 52 dB below its own, so the
# worst is the upper at Pin + 26 dB. Swapped, the worst is the lower one.
lassign [record [tones 0.1 0.08 1e-4 2e-4]] t v
set figures [twotone::figures $t $v 40e6 41e6 -30.0 100e-9 1.1e-6]
check "lower intercept at Pin + 30 dB" {[near [dict get $figures iip3_low_dbm] 0.0 0.05]}
check "upper intercept at Pin + 26 dB" {[near [dict get $figures iip3_high_dbm] -3.979 0.05]}
check "worst is the upper intercept" {[near [dict get $figures iip3_dbm] -3.979 0.05]}
check "tone amplitudes read back" {[near [dict get $figures tone_low] 0.1 1e-4] && [near [dict get $figures tone_high] 0.08 1e-4]}

lassign [record [tones 0.08 0.1 2e-4 1e-4]] t v
set figures [twotone::figures $t $v 40e6 41e6 -30.0 100e-9 1.1e-6]
check "swapped, worst is the lower intercept" {[near [dict get $figures iip3_dbm] -3.979 0.05]}
check "swapped, upper intercept at Pin + 30 dB" {[near [dict get $figures iip3_high_dbm] 0.0 0.05]}

# products 6 dB higher lower the intercept by 3 dB, and the input power moves it dB for dB
lassign [record [tones 0.1 0.1 2e-4 2e-4]] t v
check "doubled products cost 3 dB" {[near [dict get [twotone::figures $t $v 40e6 41e6 -30.0 100e-9 1.1e-6] iip3_dbm] -3.01 0.05]}
check "input 10 dB up moves the intercept 10 dB" {[near [dict get [twotone::figures $t $v 40e6 41e6 -20.0 100e-9 1.1e-6] iip3_dbm] 6.99 0.05]}

must_fail "no product without tones" { twotone::intercept_dbm -30 0.1 0 }
must_fail "garbled amplitude" { twotone::intercept_dbm -30 0.1 abc }
must_fail "tones in the wrong order" { twotone::figures $t $v 41e6 40e6 -30.0 100e-9 1.1e-6 }
must_fail "zero EMF" { twotone::available_dbm 0 }
must_fail "window outside the record" { twotone::figures $t $v 40e6 41e6 -30.0 100e-9 2e-6 }

# Hann window: a tone that drifts by 3% over a 200 ns window and a product 50 dB below it, three
# bins away. The Hann window reads the product within 1 dB, and closer than the rectangular one.
proc drifting {} {
    set times {}
    set values {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 50e-12}]
        lappend times $t
        lappend values [expr {(1 + 0.03 * ($t - 50e-9) / 200e-9) * 0.1 * cos(2 * acos(-1) * 40e6 * $t + 0.3)\
            + 3e-4 * cos(2 * acos(-1) * 25e6 * $t - 0.7)}]
    }
    return [list $times $values]
}
lassign [drifting] t v
lassign [signal::tone_hann $t $v 40e6 50e-9 250e-9] amplitude phase
check "Hann tone amplitude 0.1015" {[near $amplitude 0.1015 2e-4]}
check "Hann tone phase 17.2 degrees" {[near $phase 17.19 0.2]}
set hann [lindex [signal::tone_hann $t $v 25e6 50e-9 250e-9] 0]
set rectangular [lindex [signal::tone $t $v 25e6 50e-9 250e-9] 0]
check "Hann product within 1 dB of 3e-4" {abs([signal::db20 [expr {$hann / 3e-4}]]) < 1.0}
check "Hann product closer than the rectangular" {abs([signal::db20 [expr {$hann / 3e-4}]]) < abs([signal::db20 [expr {$rectangular / 3e-4}]])}
must_fail "Hann tone within a bin of zero" { signal::tone_hann $t $v 4e6 50e-9 250e-9 }

# the same intercepts through the Hann window, tones three bins apart
proc spaced {low high lowProduct highProduct} {
    set times {}
    set values {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 50e-12}]
        lappend times $t
        lappend values [expr {$low * cos(2 * acos(-1) * 40e6 * $t + 0.3) + $high * cos(2 * acos(-1) * 55e6 * $t - 1.1)\
            + $lowProduct * cos(2 * acos(-1) * 25e6 * $t + 2.0) + $highProduct * cos(2 * acos(-1) * 70e6 * $t - 0.4)}]
    }
    return [list $times $values]
}
lassign [spaced 0.1 0.08 1e-4 2e-4] t v
set figures [twotone::figures $t $v 40e6 55e6 -30.0 50e-9 250e-9 hann]
check "Hann, worst is the upper intercept at Pin + 26 dB" {[near [dict get $figures iip3_dbm] -3.979 0.05]}
lassign [spaced 0.08 0.1 2e-4 1e-4] t v
set figures [twotone::figures $t $v 40e6 55e6 -30.0 50e-9 250e-9 hann]
check "Hann, swapped, worst is the lower intercept" {[near [dict get $figures iip3_dbm] -3.979 0.05]}
check "Hann, swapped, upper intercept at Pin + 30 dB" {[near [dict get $figures iip3_high_dbm] 0.0 0.05]}
must_fail "unknown window" { twotone::figures $t $v 40e6 55e6 -30.0 50e-9 250e-9 blackman }

# Tanh conductance: g_max 60 mS, half-on 0.5 V, width 0.15 V, sampled from 0.3 to 0.8 V as a
# sweep would give it, and again with the samples in reverse order
set voltages {}
set conductances {}
for {set k 0} {$k <= 50} {incr k} {
    set v [expr {0.3 + 0.01 * $k}]
    lappend voltages $v
    lappend conductances [expr {0.03 * (1.0 + tanh(($v - 0.5) / 0.15))}]
}
lassign [fit::tanh_conductance $voltages $conductances] gMax half soft
check "tanh fit finds g_max 60 mS" {[near $gMax 0.06 1e-4]}
check "tanh fit finds half-on 0.5 V" {[near $half 0.5 1e-3]}
check "tanh fit finds the width 0.15 V" {[near $soft 0.15 1e-3]}
lassign [fit::tanh_conductance [lreverse $voltages] [lreverse $conductances]] gMax half soft
check "tanh fit, samples reversed" {[near $gMax 0.06 1e-4] && [near $half 0.5 1e-3] && [near $soft 0.15 1e-3]}

# only the lower part of the curve, below half-on, as a gate swing that stays near threshold sees it
set lower {}
set lowerConductances {}
foreach v $voltages g $conductances {
    if {$v <= 0.55} {
        lappend lower $v
        lappend lowerConductances $g
    }
}
lassign [fit::tanh_conductance $lower $lowerConductances] gMax half soft
check "tanh fit from the lower part" {[near $gMax 0.06 1e-3] && [near $half 0.5 0.01] && [near $soft 0.15 0.005]}
must_fail "tanh fit, garbled conductance" { fit::tanh_conductance {0.1 0.2 0.3 0.4 0.5} {0.01 0.02 x 0.04 0.05} }
must_fail "tanh fit, lists of unequal length" { fit::tanh_conductance {0.1 0.2 0.3 0.4 0.5 0.6} {0.01 0.02 0.03 0.04 0.05} }
must_fail "tanh fit, too few samples" { fit::tanh_conductance {0.1 0.2 0.3} {0.01 0.02 0.03} }
must_fail "tanh fit, no conductance" { fit::tanh_conductance {0.1 0.2 0.3 0.4 0.5} {0 0 0 0 0} }

# Body effect: a switch whose threshold rises 0.12 V per volt of channel, swept from 0.3 to 1.3 V
# with its channel at 0.4 V and at 0.45 V; the channels swapped read a negative body, which fails
proc body_switch {gate channel} {
    return [expr {0.03 * (1.0 + tanh(($gate - $channel - 0.12 * ($channel - 0.4) - 0.5) / 0.15))}]
}
set gates {}
set atChannel {}
set shiftedUp {}
for {set k 0} {$k <= 100} {incr k} {
    set gate [expr {0.3 + 0.01 * $k}]
    lappend gates $gate
    lappend atChannel [body_switch $gate 0.4]
    lappend shiftedUp [body_switch $gate 0.45]
}
check "body 0.12 V/V" {[near [fit::body $gates $atChannel $shiftedUp 0.05 0.8 1.1] 0.12 2e-3]}
must_fail "body with the channels swapped" { fit::body $gates $shiftedUp $atChannel 0.05 0.8 1.1 }
must_fail "body outside the sweep" { fit::body $gates $atChannel $shiftedUp 0.05 1.5 1.8 }
must_fail "body from sweeps of unequal length" { fit::body $gates [lrange $atChannel 1 end] $shiftedUp 0.05 0.8 1.1 }

# A sine gate of 0.9 V mean and 0.2 V amplitude on the same switch with its channel at 0.4 V: its
# conductance's mean and fundamental, and the sine found back from them
lassign [fit::sine_conductance 0.06 0.5 0.15 0.4 0.9 0.2] sineMean sineFundamental
lassign [fit::tanh_switch 0.2 0.0 0.15] unitMean unitFundamental
check "sine gate centred on half-on: mean g_max / 2" {[near $sineMean 0.03 1e-6]}
check "sine gate: fundamental from the switch shape" {[near $sineFundamental [expr {0.06 * $unitFundamental}] 1e-9]}
lassign [fit::sine_conductance 0.06 0.5 0.15 0.4 0.8 0.2] lowMean lowFundamental
check "a lower gate mean conducts less" {$lowMean < 0.7 * $sineMean}
lassign [fit::sine_for_conductance 0.06 0.5 0.15 0.4 $lowMean $lowFundamental 0.05 0.5] gateMean gateAmplitude
check "sine found back: mean 0.8 V, amplitude 0.2 V" {[near $gateMean 0.8 1e-4] && [near $gateAmplitude 0.2 1e-4]}
must_fail "no sine gives a mean above g_max" { fit::sine_for_conductance 0.06 0.5 0.15 0.4 0.07 0.01 0.05 0.5 }
must_fail "fundamental out of the amplitudes' reach" { fit::sine_for_conductance 0.06 0.5 0.15 0.4 $lowMean 0.2 0.05 0.5 }

# gate levels and the conductance of a sampled gate waveform: the sine above with a second
# harmonic, which moves the trough and peak but not the mean or fundamental
set times {}
set gate {}
for {set k 0} {$k <= 4000} {incr k} {
    set t [expr {$k * 2.5e-12}]
    lappend times $t
    lappend gate [expr {0.8 + 0.2 * sin(2 * $pi * 5.8e9 * $t) + 0.03 * cos(4 * $pi * 5.8e9 * $t)}]
}
set period [expr {1.0 / 5.8e9}]
set stop [expr {10 * $period}]
lassign [fit::gate_levels $times $gate 5.8e9 0 $stop] trough peak mean fundamental
check "gate mean 0.8 V and fundamental 0.2 V" {[near $mean 0.8 1e-4] && [near $fundamental 0.2 5e-4]}
check "gate trough 0.57 V and peak 0.97 V" {[near $trough 0.57 1e-3] && [near $peak 0.97 1e-3]}
lassign [fit::waveform_conductance $times $gate 5.8e9 0 $stop 0.06 0.5 0.15 0.4] waveMean waveFundamental
check "the harmonic changes the conductance's mean" {abs($waveMean / $lowMean - 1.0) > 0.01}
set pure {}
foreach t $times {
    lappend pure [expr {0.8 + 0.2 * sin(2 * $pi * 5.8e9 * $t)}]
}
lassign [fit::waveform_conductance $times $pure 5.8e9 0 $stop 0.06 0.5 0.15 0.4] waveMean waveFundamental
check "a sampled sine gives the sine's conductance" {abs($waveMean / $lowMean - 1.0) < 1e-3 && abs($waveFundamental / $lowFundamental - 1.0) < 1e-3}
must_fail "gate window outside the record" { fit::gate_levels $times $gate 5.8e9 0 1e-6 }

# Product phasors: the lower product 60 dB below its tone and lagging the tones' own product by
# 30 degrees, the upper 52 dB below its tone and leading by 90 degrees
set times {}
set values {}
for {set k 0} {$k <= 6000} {incr k} {
    set t [expr {$k * 0.2e-9}]
    lappend times $t
    set lowAngle [expr {2 * $pi * 40e6 * $t + 0.3}]
    set highAngle [expr {2 * $pi * 41e6 * $t - 1.1}]
    lappend values [expr {0.1 * cos($lowAngle) + 0.08 * cos($highAngle) \
        + 1e-4 * cos(2 * $lowAngle - $highAngle - $pi / 6) + 2e-4 * cos(2 * $highAngle - $lowAngle + $pi / 2)}]
}
lassign [fit::product_phasors $times $values 40e6 41e6 100e-9 1.1e-6] lowRe lowIm highRe highIm
check "lower product 1e-3 of its tone at -30 degrees" {[near $lowRe [expr {1e-3 * cos($pi / 6)}] 2e-6] && [near $lowIm -5e-4 2e-6]}
check "upper product 2.5e-3 of its tone at +90 degrees" {[near $highRe 0.0 5e-6] && [near $highIm 2.5e-3 5e-6]}
must_fail "product phasors with the tones swapped" { fit::product_phasors $times $values 41e6 40e6 100e-9 1.1e-6 }
must_fail "product phasors with no tones" { fit::product_phasors $times [lrepeat [llength $times] 0.0] 40e6 41e6 100e-9 1.1e-6 }

# Two terms: targets made of 0.3 of the first and 0.7 of the second, four complex values each,
# found back in either order; a target that only the first term can make, with the second turned
# expansive, leaves the second at zero
set first {1e-3 2e-4 1.1e-3 1e-4 1.6e-3 5e-4 1.4e-3 -2e-4}
set second {-2e-4 1e-3 -3e-4 9e-4 -1e-4 8e-4 -6e-4 3e-4}
set target {}
foreach {aRe aIm} $first {bRe bIm} $second {
    lappend target [expr {0.3 * $aRe + 0.7 * $bRe}] [expr {0.3 * $aIm + 0.7 * $bIm}]
}
lassign [fit::two_terms $first $second $target] a b
check "two terms: 0.3 and 0.7" {[near $a 0.3 1e-6] && [near $b 0.7 1e-6]}
lassign [fit::two_terms $second $first $target] a b
check "two terms swapped: 0.7 and 0.3" {[near $a 0.7 1e-6] && [near $b 0.3 1e-6]}
set expansive {}
foreach {aRe aIm} $first {bRe bIm} $second {
    lappend expansive [expr {0.5 * $aRe - 0.2 * $bRe}] [expr {0.5 * $aIm - 0.2 * $bIm}]
}
lassign [fit::two_terms $first $second $expansive] a b
check "an expansive second term is held at zero" {$b == 0.0 && $a > 0.3 && $a < 0.7}
must_fail "two terms with a garbled target" { fit::two_terms $first $second [lreplace $target 2 2 abc] }
must_fail "two terms with a target of zero" { fit::two_terms $first $second [lreplace $target 0 1 0.0 0.0] }
must_fail "two terms of unequal length" { fit::two_terms $first [lrange $second 0 5] $target }
must_fail "two terms against a target neither can make" { fit::two_terms $first $first [lmap value $target {expr {-$value}}] }

# slope: products 20 dB up for 10 dB more input is 2 dB/dB, in either order
lassign [record [tones 0.1 0.1 1e-4 1e-4]] t v
set quiet [twotone::figures $t $v 40e6 41e6 -30.0 100e-9 1.1e-6]
lassign [record [tones 0.3 0.3 2.7e-3 2.7e-3]] t v
set loud [twotone::figures $t $v 40e6 41e6 -20.0 100e-9 1.1e-6]
check "slope of 28.6 dB over 10 dB" {[near [twotone::slope -20.0 $loud -30.0 $quiet] 2.863 0.01]}
check "slope, levels swapped" {[near [twotone::slope -30.0 $quiet -20.0 $loud] 2.863 0.01]}
must_fail "slope from one level" { twotone::slope -20.0 $loud -20.5 $quiet }

# Ring conductance: mean 30 mS, fundamental 40 mS and 0.4 pF on each RF pin, from a 10 mV tone at
# 5.84 GHz; the IF current carries displacement at the LO and a third harmonic, which the IF tone
# does not see.
set omega [expr {2 * $pi * 5.84e9}]
set ring [dict create time {} rfd {} rf_current {} if_current {} f_rf {} f_lo {}]
for {set k 0} {$k <= 60000} {incr k} {
    set t [expr {$k * 0.5e-12}]
    dict lappend ring time $t
    dict lappend ring rfd [expr {0.01 * cos($omega * $t + 0.3)}]
    dict lappend ring rf_current [expr {0.01 * (0.03 * cos($omega * $t + 0.3) - 0.2e-12 * $omega * sin($omega * $t + 0.3))}]
    dict lappend ring if_current [expr {0.01 * 0.04 * cos(2 * $pi * 40e6 * $t - 1.0) + 0.01 * 0.006 * cos(2 * $pi * 11.56e9 * $t + 0.5)\
        + 1e-3 * sin(2 * $pi * 5.8e9 * $t)}]
    dict lappend ring f_rf 5.84e9
    dict lappend ring f_lo 5.8e9
}
lassign [fit::ring_conductance $ring 5e-9 30e-9] gMean gFundamental cRf
check "ring mean conductance 30 mS" {[near $gMean 0.03 3e-5]}
check "ring fundamental 40 mS" {[near $gFundamental 0.04 4e-5]}
check "RF pin capacitance 0.4 pF" {[near $cRf 0.4e-12 0.004e-12]}
dict set ring f_rf [lrepeat 60001 5.7e9]
must_fail "RF tone below the LO" { fit::ring_conductance $ring 5e-9 30e-9 }

# OTA poles: a0 150, first pole 7 MHz, second 1.8 GHz
proc two_pole {f} {
    set re1 1.0
    set im1 [expr {$f / 7e6}]
    set re2 1.0
    set im2 [expr {$f / 1.8e9}]
    set re [expr {$re1 * $re2 - $im1 * $im2}]
    set im [expr {$re1 * $im2 + $im1 * $re2}]
    set scale [expr {150.0 / ($re * $re + $im * $im)}]
    return [list [expr {$scale * $re}] [expr {-$scale * $im}]]
}
set ac [dict create frequency {} re {} im {}]
for {set k 0} {$k <= 480} {incr k} {
    set f [expr {1e3 * pow(10, $k / 40.0)}]
    lassign [two_pole $f] re im
    dict lappend ac frequency $f
    dict lappend ac re $re
    dict lappend ac im $im
}
lassign [fit::ac_at $ac re im 40e6] re im
lassign [fit::unity $ac re im] unityHz unityPhase
lassign [fit::ota_poles 150.0 40e6 [expr {hypot($re, $im)}] $unityHz $unityPhase] fUnity fSecond
check "OTA gain-bandwidth 1.05 GHz" {[near $fUnity 1.05e9 0.01e9]}
check "OTA second pole 1.8 GHz" {[near $fSecond 1.8e9 0.04e9]}
check "unity phase lags past -90" {$unityPhase < -90 && $unityPhase > -180}
must_fail "OTA points out of order" { fit::ota_poles 150.0 40e6 200.0 $unityHz $unityPhase }
must_fail "frequency outside the AC record" { fit::ac_at $ac re im 1e16 }

# The model with an ideal virtual ground against the closed form, and with its LO pins swapped.
# ngspice and OpenVAF run in a scratch folder.
proc compile_model {source folder} {
    file mkdir $folder
    exec openvaf $source -o [file join $folder ringmix.osdi] 2>@1
}

proc run_case {folder name} {
    global root
    file copy -force [file join $root tests cases $name.sp] [file join $folder $name.sp]
    exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"
    set log [read [set channel [open [file join $folder $name.log]]]]
    close $channel
    if {[regexp {(?m)^\s*(Error|Timestep too small)} $log]} {
        error "ngspice failed on $name in $folder"
    }
    return $log
}

proc run_model {source folder} {
    compile_model $source $folder
    run_case $folder model_ideal
    set table [signal::read_table [file join $folder model_ideal.dat]]
    set times [signal::column $table time]
    lassign [signal::tone $times [signal::column $table ifd] 40e6 50e-9 150e-9] amplitude ifPhase
    set rfPhase [lindex [signal::tone $times [signal::column $table rfd] 5.84e9 50e-9 150e-9] 1]
    set loPhase [lindex [signal::tone $times [signal::column $table lod] 5.8e9 50e-9 150e-9] 1]
    return [list $amplitude [signal::wrap180 [expr {$rfPhase - $loPhase - $ifPhase}]]]
}

set scratch [file join $root build model_test]
file delete -force $scratch
lassign [run_model [file join $root model ringmix.va] [file join $scratch right]] amplitude phase
lassign [fit::sine_conductance 0.05 0.6 0.1 0.4 0.9 0.2] mean fundamental
set omega [expr {2.0 * $pi * 40e6}]
set closed [expr {470.0 / hypot(1.0, $omega * 470.0 * 1.5e-12) * $fundamental * 0.01}]
check "infinite GBW gives the closed-form gain within 0.1 dB" {abs([signal::db20 [expr {$amplitude / $closed}]]) <= 0.1}
check "model's IF lags by the feedback pole only" {[near $phase [expr {atan($omega * 470.0 * 1.5e-12) * 180.0 / $pi}] 5.0]}

# Switches A and B held at 1 V on their gates pass 5 mV each into the feedback resistors. With
# g_max 50 mS, half-on 0.5 V and width 0.1 V, A conducts 43.1 mS with its channel at 0.4 V and
# 25.0 mS at 0.5 V, so the IF reads 470 ohm times 5 mV times the sum of A and B.
proc held_if {channel} {
    set sum 0.0
    foreach offset {-2.5e-3 2.5e-3} {
        set sum [expr {$sum + 0.025 * (1.0 + tanh((1.0 - $channel + $offset - 0.5) / 0.1))}]
    }
    return [expr {470.0 * 5e-3 * $sum}]
}
set log [run_case [file join $scratch right] model_channel]
set readings [regexp -all -inline {v\(ifp\) - v\(ifn\) = (\S+)} $log]
check "the held switches read twice" {[llength $readings] == 4}
lassign [list [lindex $readings 1] [lindex $readings 3]] lowChannel highChannel
check "channel at 0.4 V: IF from 43.1 mS a switch" {[string is double -strict $lowChannel] && abs($lowChannel / [held_if 0.4] - 1.0) < 0.01}
check "channel at 0.5 V: IF from 25.0 mS a switch" {[string is double -strict $highChannel] && abs($highChannel / [held_if 0.5] - 1.0) < 0.01}
check "a higher channel conducts less" {$highChannel < 0.7 * $lowChannel}

# The output stage's third-order terms at low frequency, where the TIA is memoryless: with a loop
# gain T = a0 r_source / (2 r_feedback + r_source) and X = 2 a0 i / (1 / r_feedback + 2 / r_source),
# the output v solves v (1 + T) + c v^3 = X for c3_stage1, and v = u - c u^3 with
# u (1 + T) - T c u^3 = X for c3_stage2. Solved here sample by sample, the products come out near
# 3/4 c v^2 / (1 + T) of each tone and in antiphase, since a positive term compresses. The first
# copy has c3_stage1 at 1 and a0 100, the second c3_stage2 at 0.2 and a0 30.
proc memoryless {times a0 coefficient stage} {
    set pi [expr {acos(-1)}]
    set conductance [expr {1.0 / 470.0 + 2.0 / 940.0}]
    set loop [expr {$a0 / (470.0 * $conductance)}]
    set outputs {}
    foreach t $times {
        set x [expr {2.0 * $a0 * 300e-6 * (sin(2 * $pi * 40e6 * $t) + sin(2 * $pi * 41e6 * $t)) / $conductance}]
        set y [expr {$x / (1.0 + $loop)}]
        for {set step 0} {$step < 30} {incr step} {
            if {$stage == 1} {
                set y [expr {$y - ($y * (1.0 + $loop) + $coefficient * $y ** 3 - $x) / (1.0 + $loop + 3.0 * $coefficient * $y ** 2)}]
            } else {
                set y [expr {$y - ($y * (1.0 + $loop) - $loop * $coefficient * $y ** 3 - $x) / (1.0 + $loop - 3.0 * $loop * $coefficient * $y ** 2)}]
            }
        }
        lappend outputs [expr {$stage == 1 ? $y : $y - $coefficient * $y ** 3}]
    }
    return $outputs
}

proc product_ratios {times values} {
    lassign [signal::tone $times $values 40e6 50e-9 1.05e-6] low lowPhase
    lassign [signal::tone $times $values 41e6 50e-9 1.05e-6] high highPhase
    lassign [signal::tone $times $values 39e6 50e-9 1.05e-6] lowProduct lowProductPhase
    lassign [signal::tone $times $values 42e6 50e-9 1.05e-6] highProduct highProductPhase
    return [list [expr {$lowProduct / $low}] [signal::wrap180 [expr {$lowProductPhase - 2.0 * $lowPhase + $highPhase}]] \
        [expr {$highProduct / $high}] [signal::wrap180 [expr {$highProductPhase - 2.0 * $highPhase + $lowPhase}]]]
}

run_case [file join $scratch right] model_output_stage
set table [signal::read_table [file join $scratch right model_output_stage.dat]]
set times [signal::column $table time]
foreach output {ifd second_ifd} a0 {100.0 30.0} coefficient {1.0 0.2} stage {1 2} {
    lassign [product_ratios $times [signal::column $table $output]] lowRatio lowAngle highRatio highAngle
    lassign [product_ratios $times [memoryless $times $a0 $coefficient $stage]] lowExpected - highExpected -
    check "$output: lower product within 0.3 dB of the memoryless answer" \
        {abs([signal::db20 [expr {$lowRatio / $lowExpected}]]) < 0.3}
    check "$output: upper product within 0.3 dB of the memoryless answer" \
        {abs([signal::db20 [expr {$highRatio / $highExpected}]]) < 0.3}
    check "$output: products in antiphase" {abs($lowAngle) > 170.0 && abs($highAngle) > 170.0}
}
set loop [expr {100.0 / (470.0 * (1.0 / 470.0 + 2.0 / 940.0))}]
lassign [product_ratios $times [signal::column $table ifd]] lowRatio
check "first copy near 3/4 c v^2 / (1 + T)" {abs([signal::db20 [expr {$lowRatio / (0.75 * 0.0758 / (1.0 + $loop))}]]) < 0.5}

set copy [file join $scratch swapped]
file mkdir [file join $copy model]
file copy [file join $root model ringmix.va] [file join $copy model ringmix.va]
exec sh -c "cd '$copy' && patch -s -p1 < '[file join $root tests faults model_lo_sign.patch]'"
lassign [run_model [file join $copy model ringmix.va] $copy] swappedAmplitude swappedPhase
check "swapped LO keeps the gain" {abs([signal::db20 [expr {$swappedAmplitude / $amplitude}]]) <= 0.1}
check "swapped LO reads 180 degrees away" {abs(abs([signal::wrap180 [expr {$swappedPhase - $phase}]]) - 180.0) <= 30.0}

puts "model tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
