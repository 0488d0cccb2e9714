#!/usr/bin/env tclsh
# Model bench: fit the Verilog-A ring mixer to block runs at this corner, convert with it, and
# compare it with the whole macro on transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]
source [file join $root meas twotone.tcl]
source [file join $root meas model_fit.tcl]

set directory [run_directory]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        error "$name does not name a readable file"
    }
}
set compiled [file join $root build model ringmix.osdi]
if {![file readable $compiled]} {
    error "missing $compiled; make builds it from model/ringmix.va"
}
file copy -force $compiled [file join $directory ringmix.osdi]

# A run deck is the template's title, the corner's header, the netlist where the deck has cells,
# and the template's body with its ../ includes made absolute and its .param line updated.
proc deck {template name {parameters {}} {cells 1}} {
    global root directory env
    set path [file join $root bench model $template]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set body [list [lindex $lines 0] ".include \"$env(SIGNOFF_HEADER)\""]
    if {$cells} {
        lappend body ".include \"$env(SIGNOFF_NETLIST)\""
    }
    set pending $parameters
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\.\./\S+)} $line -> relative]} {
            set line ".include \"[file normalize [file join [file dirname $path] $relative]]\""
        } elseif {[string match ".param *" $line]} {
            dict for {key value} $parameters {
                if {[regsub "(\\s$key)=\\S+" $line "\\1=$value" line]} {
                    dict unset pending $key
                }
            }
        }
        lappend body $line
    }
    if {[dict size $pending]} {
        error "$template has no parameter [dict keys $pending]"
    }
    set channel [open [file join $directory $name.sp] w]
    puts $channel [join $body \n]
    close $channel
}

# ngspice in the run folder; any error in its log voids the bench
proc simulate {name} {
    global directory
    set log [file join $directory $name.log]
    if {[catch {exec sh -c "cd '$directory' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice stopped on $name.sp: $message; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^(Note: )?Transient op}} {
        if {[regexp -- $pattern $text found]} {
            error "$name.sp: '$found' in $log"
        }
    }
}

# Units in switch A (RFP to IFP on LOP) of the ring, each of which must be the unit in
# bench/switch_unit.inc, so that the unit's conductance scales to a switch
proc switch_units {} {
    global root
    foreach {name path} {unit bench/switch_unit.inc ring spice/ring.spice} {
        set channel [open [file join $root $path] r]
        set text($name) [read $channel]
        close $channel
    }
    set unitDevice {}
    foreach line [split $text(unit) \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[string match -nocase x* [lindex $words 0]] && [string toupper [lrange $words 1 4]] eq "D G S B"} {
            set unitDevice [lrange $words 5 end]
        }
    }
    if {![llength $unitDevice]} {
        error "no device line in bench/switch_unit.inc"
    }
    set count 0
    set inside 0
    foreach line [split $text(ring) \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "ring"}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [string toupper [lrange $words 1 3]] eq "RFP LOP IFP"} {
            if {[lrange $words 5 end] ne $unitDevice} {
                error "switch A's [lindex $words 0] is '[lrange $words 5 end]', not the unit '$unitDevice' of bench/switch_unit.inc"
            }
            incr count
        }
    }
    if {!$count} {
        error "no switch A (RFP LOP IFP) in the ring of spice/ring.spice"
    }
    return $count
}

proc record {name {first time}} {
    global directory
    return [signal::read_table [file join $directory $name] $first]
}

# Conversion of the lower tone and the products of a two-tone record over its last window seconds
proc conversion {table window {shape hann}} {
    set times [signal::column $table time]
    set lo [lindex [signal::column $table f_lo] 0]
    set low [lindex [signal::column $table f_low] 0]
    set high [lindex [signal::column $table f_high] 0]
    set stop [lindex $times end]
    set start [expr {$stop - $window}]
    set measure [expr {$shape eq "hann" ? "signal::tone_hann" : "signal::tone"}]
    set emf [lindex [$measure $times [signal::column $table emf] $low $start $stop] 0]
    set primary [lindex [$measure $times [signal::column $table prim] $low $start $stop] 0]
    lassign [$measure $times [signal::column $table ifd] [expr {$low - $lo}] $start $stop] output outputPhase
    set ringPhase [lindex [$measure $times [signal::column $table rfd] $low $start $stop] 1]
    set loPhase [lindex [$measure $times [signal::column $table lod] $lo $start $stop] 1]
    set result [twotone::figures $times [signal::column $table ifd] [expr {$low - $lo}] [expr {$high - $lo}] \
        [twotone::available_dbm $emf] $start $stop $shape]
    dict set result input_dbm [twotone::available_dbm $emf]
    dict set result gain_db [signal::db20 [expr {$output / $primary}]]
    dict set result if_phase_deg [signal::wrap180 [expr {$ringPhase - $loPhase - $outputPhase}]]
    return $result
}

# wall time of each part, printed as a figure
proc elapsed {part} {
    global clockStart
    set now [clock milliseconds]
    figure seconds_$part [expr {($now - $clockStart) / 1000.0}]
    set clockStart $now
}

set pi [expr {acos(-1)}]
set vdd [supply vdd]
set loHz 5.8e9
set clockStart [clock milliseconds]

# The ring's DC level is the TIA's output common mode, which sits up to 35 mV below VDDA/3 at the
# hot corners. The ring run, the switch unit's sweep and the model's TIA all take it from here.
deck level.sp level
simulate level
set channel [lindex [signal::column [record level.dat] level] end]
if {!($channel > 0.25 * $vdd && $channel < 0.4 * $vdd)} {
    error "the TIA's output common mode reads [format %.4f $channel] V, far from VDDA/3"
}

# The switches' conductance, the RF pins' capacitance and the gate levels from the ring driven by
# the CML once the gate bias has settled, and one switch unit's conductance against its gate with
# the channel at the TIA input level
deck ring.sp ring [dict create level $channel]
simulate ring
set ring [record ring.dat]
set ringTimes [signal::column $ring time]
set window [lindex [signal::column $ring window] 0]
set ringStop [lindex $ringTimes end]
set ringStart [expr {$ringStop - $window}]
lassign [fit::ring_conductance $ring $ringStart $ringStop] gMean gFundamental cRf
if {!($cRf >= 0)} {
    error "the RF pins read a negative capacitance, [format %.3g $cRf] F"
}
set gEarlier [lindex [fit::ring_conductance $ring [expr {$ringStart - $window}] $ringStart] 0]
set drift [expr {($gMean - $gEarlier) / $gMean}]
if {abs($drift) > 0.005} {
    error "the ring's mean conductance moved [format %.2f [expr {100.0 * $drift}]]% over its last window, so the\
        gate bias has not settled; lengthen settle in bench/model/ring.sp"
}
foreach side {lop lon} {
    lassign [fit::gate_levels $ringTimes [signal::column $ring $side] $loHz $ringStart $ringStop] trough($side) peak($side) mean($side) fundamental($side)
}
set gateTrough [expr {min($trough(lop), $trough(lon))}]
set gatePeak [expr {max($peak(lop), $peak(lon))}]
set gateMean [expr {0.5 * ($mean(lop) + $mean(lon))}]
set gateFundamental [expr {0.5 * ($fundamental(lop) + $fundamental(lon))}]
set unit [record unit.dat v-sweep]
elapsed ring

# The transistors: two tones through the whole macro, the comparison for the model below. Only its
# tones are used further on; no fit reads it. Its gate levels are printed beside the ring's.
deck twotone.sp twotone
simulate twotone
set twotone [record twotone.dat]
set comparisonWindow 100e-9
set transistor [conversion $twotone $comparisonWindow]
set times [signal::column $twotone time]
set stop [lindex $times end]
foreach side {lop lon} {
    lassign [fit::gate_levels $times [signal::column $twotone $side] $loHz [expr {$stop - $comparisonWindow}] $stop] \
        macroTrough($side) macroPeak($side) macroMean($side) macroFundamental($side)
}
set macroGateMean [expr {0.5 * ($macroMean(lop) + $macroMean(lon))}]
set macroGateFundamental [expr {0.5 * ($macroFundamental(lop) + $macroFundamental(lon))}]
elapsed transistor_twotone

# the tanh through the unit's conductance between the gate's trough and peak, scaled to a switch
set units [switch_units]
set voltages {}
set conductances {}
foreach gate [signal::column $unit v-sweep] g [signal::column $unit conductance] {
    if {$gate >= $gateTrough && $gate <= $gatePeak} {
        lappend voltages [expr {$gate - $channel}]
        lappend conductances [expr {$units * $g}]
    }
}
lassign [fit::tanh_conductance $voltages $conductances] gMax vHalf vSoft
set worst 0.0
foreach v $voltages g $conductances {
    set worst [expr {max($worst, abs($g - 0.5 * $gMax * (1.0 + tanh(($v - $vHalf) / $vSoft))))}]
}
set fitError [expr {$worst / [tcl::mathfunc::max {*}$conductances]}]

# the body effect, from the same switch with its channel 50 mV higher
set sweep [signal::column $unit v-sweep]
set lowerChannel {}
set higherChannel {}
foreach g [signal::column $unit conductance] shifted [signal::column $unit conductance_high] {
    lappend lowerChannel [expr {$units * $g}]
    lappend higherChannel [expr {$units * $shifted}]
}
set body [fit::body $sweep $lowerChannel $higherChannel 0.05 $gateTrough $gatePeak]

# The model's LO is a sine that gives the tanh the mean and fundamental conductance that the ring
# measured. A sine of the gate's own mean and fundamental would miss by a few percent, because the
# gate's harmonics move the conductance's fundamental. The ring's gate waveform through the tanh,
# against the measured conductance, shows the tanh's error on the drawn ring.
lassign [fit::waveform_conductance $ringTimes [signal::column $ring lop] $loHz $ringStart $ringStop $gMax $vHalf $vSoft $channel] ringTanhMean ringTanhFundamental
lassign [fit::sine_conductance $gMax $vHalf $vSoft $channel $gateMean $gateFundamental] sineMean sineFundamental
lassign [fit::sine_for_conductance $gMax $vHalf $vSoft $channel $gMean $gFundamental \
    [expr {0.5 * $gateFundamental}] [expr {2.0 * $gateFundamental}]] loMean loAmplitude

# OTA gain with its loop opened and the ring across its inputs, feedback and input networks, at the
# IF and where the gain crosses one
set ifHz 40e6
set omega [expr {2.0 * $pi * $ifHz}]
set ringResistance [expr {1.0 / $gMean}]
deck tia.sp tia_ac [dict create r_ring $ringResistance two_tone 0]
simulate tia_ac
set ota [record tia_ota.dat frequency]
set input [record tia_input.dat frequency]
lassign [fit::ac_at $ota real(gain) imag(gain) 1e3] re im
set a0 [expr {hypot($re, $im)}]
lassign [fit::ac_at $ota real(gain) imag(gain) $ifHz] re im
set ifGain [expr {hypot($re, $im)}]
lassign [fit::unity $ota real(gain) imag(gain)] unityHz unityPhase
lassign [fit::ota_poles $a0 $ifHz $ifGain $unityHz $unityPhase] fUnity fSecond
lassign [fit::ac_at $ota real(feedback) imag(feedback) $ifHz] feedbackRe feedbackIm
lassign [fit::ac_at $input real(input) imag(input) $ifHz] inputRe inputIm
if {!($feedbackRe > 0 && $feedbackIm > 0)} {
    error "feedback admittance $feedbackRe + j$feedbackIm is not a resistor and a capacitor"
}
set rFeedback [expr {1.0 / $feedbackRe}]
set cFeedback [expr {$feedbackIm / $omega}]
set cInput [expr {($inputIm - $feedbackIm / 2.0) / $omega}]

proc card {name model parameters} {
    global directory
    set channel [open [file join $directory $name] w]
    set line ".model $model ringmix"
    dict for {key value} $parameters {
        append line [format " %s=%.6g" $key $value]
    }
    puts $channel $line
    close $channel
}
set tia [dict create a0 $a0 f_unity $fUnity f_second $fSecond r_feedback $rFeedback c_feedback $cFeedback \
    c_input $cInput v_ocm $channel]
set mixer [dict merge $tia [dict create g_max $gMax v_half $vHalf v_soft $vSoft body $body c_rf $cRf]]
elapsed tia_ac

# the model at the transistors' tones, first with its OTA linear and then with its fitted third order
set same [dict create gate_mean $loMean gate_amplitude $loAmplitude settle 30n window 100n step 2p grid 2p]
foreach key {f_low f_high tone_emf} {
    dict set same $key [lindex [signal::column $twotone $key] 0]
}
proc mixer_run {name} {
    global same directory comparisonWindow
    deck mixer.sp $name $same 0
    simulate $name
    file rename -force [file join $directory mixer.dat] [file join $directory $name.dat]
    return [conversion [record $name.dat] $comparisonWindow]
}
card mixer_card.spice ringmix_corner [dict merge $mixer [dict create c3_stage1 0 c3_stage2 0]]
set toneTarget [dict get [mixer_run mixer_linear] tone_low]
elapsed model_linear

# The TIA's own two-tone at 40/41 and at 40/60 MHz, its tones as large at the output as the linear
# model's at the comparison
deck tia.sp tia [dict create r_ring $ringResistance tone_target $toneTarget f_low 40e6 f_high 41e6 \
    f_wide 60e6 settle 50n window 1u]
simulate tia

# products of a TIA record against their tones, at 40/41 MHz and then at 40/60 MHz, over the last
# microsecond
proc tia_phasors {path} {
    set table [record $path]
    set times [signal::column $table time]
    set stop [lindex $times end]
    set start [expr {$stop - 1e-6}]
    set low [lindex [signal::column $table f_low] 0]
    return [concat [fit::product_phasors $times [signal::column $table ifd] $low [lindex [signal::column $table f_high] 0] $start $stop] \
        [fit::product_phasors $times [signal::column $table wide_ifd] $low [lindex [signal::column $table f_wide] 0] $start $stop]]
}
set tiaTransistor [tia_phasors tia_twotone.dat]
set toneCurrent [lindex [signal::column [record tia_twotone.dat] tone_current] 0]
set tiaTones [dict create r_ring $ringResistance tone_current $toneCurrent f_low 40e6 f_high 41e6 f_wide 60e6 \
    settle 50n window 1u]
elapsed tia

# The OTA's third-order terms: the model's TIA under the same tones, its switches held, with each
# term alone and then with both as fitted to the transistor TIA's products. The output term is
# tried at 0.1/V^2, since at 1/V^2 its cubic folds over below the tones' peaks.
proc tia_model {name stage1 stage2} {
    global tia tiaTones channel directory
    card tia_card.spice ringmix_tia [dict merge $tia [dict create g_max 1e3 v_half 0 v_soft 0.01 c_rf 0 \
        c3_stage1 $stage1 c3_stage2 $stage2]]
    deck tia_model.sp $name [dict merge $tiaTones [dict create v_ocm $channel]] 0
    simulate $name
    file rename -force [file join $directory tia_model.dat] [file join $directory $name.dat]
    return [tia_phasors $name.dat]
}
lassign [fit::two_terms [tia_model tia_stage1 1.0 0.0] [tia_model tia_stage2 0.0 0.1] $tiaTransistor] c3Stage1 stage2Share
set c3Stage2 [expr {0.1 * $stage2Share}]
set tiaModel [tia_model tia_fitted $c3Stage1 $c3Stage2]
elapsed c3

dict set mixer c3_stage1 $c3Stage1
dict set mixer c3_stage2 $c3Stage2
card mixer_card.spice ringmix_corner $mixer
set compared [mixer_run mixer_same]
elapsed model_twotone

# The specification's tones, LO + 40 and LO + 41 MHz. The intercept is read at -20 dBm available
# per tone, where the products stand clear of the model's floor, and the copy at -25 dBm shows
# that they still grow 3 dB for each dB of input.
proc intercept {table output emf} {
    set times [signal::column $table time]
    set lo [lindex [signal::column $table f_lo] 0]
    set stop [lindex $times end]
    set start [expr {$stop - 1e-6}]
    set input [twotone::available_dbm [expr {2.0 * [lindex [signal::column $table $emf] 0]}]]
    set result [twotone::figures $times [signal::column $table $output] [expr {[lindex [signal::column $table f_low] 0] - $lo}] \
        [expr {[lindex [signal::column $table f_high] 0] - $lo}] $input $start $stop]
    dict set result input_dbm $input
    return $result
}
deck intercept.sp intercept [dict create tone_emf 44.72m quiet_emf 25.15m gate_mean $loMean gate_amplitude $loAmplitude] 0
simulate intercept
set table [record intercept.dat]
set model [intercept $table ifd tone_emf]
set quiet [intercept $table quiet_ifd quiet_emf]
set slope [twotone::slope [dict get $model input_dbm] $model [dict get $quiet input_dbm] $quiet]
elapsed model_iip3

# the model's IF spectrum around the tones, 1 MHz bins, for the datasheet
set times [signal::column $table time]
set stop [lindex $times end]
set spectrum [open [file join $directory model_spectrum.dat] w]
puts $spectrum "# IF spectrum of the Verilog-A model, tones at LO + 40 and LO + 41 MHz, -20 dBm available each"
puts $spectrum "# frequency_mhz level_dbv"
for {set megahertz 30} {$megahertz <= 51} {incr megahertz} {
    set amplitude [lindex [signal::tone $times [signal::column $table ifd] [expr {$megahertz * 1e6}] [expr {$stop - 1e-6}] $stop] 0]
    puts $spectrum [format "%d %.2f" $megahertz [signal::db20 $amplitude]]
}
close $spectrum

puts "# every figure below is the Verilog-A model's unless its name says transistor"
figure iip3_dbm [dict get $model iip3_dbm]
figure iip3_low_dbm [dict get $model iip3_low_dbm]
figure iip3_high_dbm [dict get $model iip3_high_dbm]
figure iip3_input_dbm [dict get $model input_dbm]
figure im3_slope $slope
figure gain_db [dict get $compared gain_db]
figure gain_transistor_db [dict get $transistor gain_db]
figure gain_error_db [expr {abs([dict get $compared gain_db] - [dict get $transistor gain_db])}]
figure if_phase_deg [dict get $compared if_phase_deg]
figure if_phase_transistor_deg [dict get $transistor if_phase_deg]
figure phase_error_deg [expr {abs([signal::wrap180 [expr {[dict get $compared if_phase_deg] - [dict get $transistor if_phase_deg]}]])}]
figure iip3_compared_dbm [dict get $compared iip3_dbm]
figure iip3_transistor_dbm [dict get $transistor iip3_dbm]
figure iip3_error_db [expr {abs([dict get $compared iip3_dbm] - [dict get $transistor iip3_dbm])}]
figure twotone_input_dbm [dict get $transistor input_dbm]
figure gate_trough_v $gateTrough
figure gate_peak_v $gatePeak
figure gate_mean_v $gateMean
figure gate_fundamental_v $gateFundamental
figure gate_mean_transistor_v $macroGateMean
figure gate_fundamental_transistor_v $macroGateFundamental
figure lo_mean_v $loMean
figure lo_amplitude_v $loAmplitude
figure g_max_ms [expr {1e3 * $gMax}]
figure v_half_v $vHalf
figure v_soft_v $vSoft
figure tanh_fit_error_pct [expr {100.0 * $fitError}]
figure body $body
figure g_mean_ring_ms [expr {1e3 * $gMean}]
figure g_fundamental_ring_ms [expr {1e3 * $gFundamental}]
figure g_mean_sine_ms [expr {1e3 * $sineMean}]
figure g_mean_ring_tanh_ms [expr {1e3 * $ringTanhMean}]
figure g_fundamental_ring_tanh_ms [expr {1e3 * $ringTanhFundamental}]
figure g_fundamental_sine_ms [expr {1e3 * $sineFundamental}]
figure g_mean_drift_pct [expr {100.0 * $drift}]
figure c_rf_pf [expr {1e12 * $cRf}]
figure a0 $a0
figure f_unity_ghz [expr {$fUnity / 1e9}]
figure f_second_ghz [expr {$fSecond / 1e9}]
figure r_feedback_ohm $rFeedback
figure c_feedback_pf [expr {1e12 * $cFeedback}]
figure c_input_pf [expr {1e12 * $cInput}]
figure c3_stage1_per_v2 $c3Stage1
figure c3_stage2_per_v2 $c3Stage2
figure tia_tone_current_ua [expr {1e6 * $toneCurrent}]
foreach {name products} [list tia_transistor $tiaTransistor tia $tiaModel] {
    foreach {re im} $products part {narrow_low narrow_high wide_low wide_high} {
        figure ${name}_${part}_dbc [signal::db20 [expr {hypot($re, $im)}]]
    }
}
