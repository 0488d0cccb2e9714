#!/usr/bin/env tclsh
# Model bench: fit the Verilog-A ring mixer to transistor runs at this corner, then convert with it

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
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^Transient op}} {
        if {[regexp -- $pattern $text found]} {
            error "$name.sp: '$found' in $log"
        }
    }
}

proc record {name {first time}} {
    global directory
    return [signal::read_table [file join $directory $name] $first]
}

# Conversion of the 40 MHz tone and the products of a two-tone record, over the last period of its
# frequency grid (the greatest common divisor of the tones and the LO)
proc conversion {table window grid} {
    set times [signal::column $table time]
    set lo [lindex [signal::column $table f_lo] 0]
    set low [lindex [signal::column $table f_low] 0]
    set high [lindex [signal::column $table f_high] 0]
    set stop [lindex $times end]
    set start [expr {$stop - 1.0 / $grid}]
    set measure [expr {$window eq "hann" ? "signal::tone_hann" : "signal::tone"}]
    set emf [lindex [$measure $times [signal::column $table emf] $low $start $stop] 0]
    set primary [lindex [$measure $times [signal::column $table prim] $low $start $stop] 0]
    lassign [$measure $times [signal::column $table ifd] [expr {$low - $lo}] $start $stop] output outputPhase
    set ringPhase [lindex [$measure $times [signal::column $table rfd] $low $start $stop] 1]
    set loPhase [lindex [$measure $times [signal::column $table lod] $lo $start $stop] 1]
    set result [twotone::figures $times [signal::column $table ifd] [expr {$low - $lo}] [expr {$high - $lo}] \
        [twotone::available_dbm $emf] $start $stop $window]
    dict set result input_dbm [twotone::available_dbm $emf]
    dict set result gain_db [signal::db20 [expr {$output / $primary}]]
    dict set result if_phase_deg [signal::wrap180 [expr {$ringPhase - $loPhase - $outputPhase}]]
    return $result
}

# the larger product, relative to its tone
proc worst_product {figures} {
    return [expr {max([dict get $figures product_low] / [dict get $figures tone_low], \
        [dict get $figures product_high] / [dict get $figures tone_high])}]
}

set pi [expr {acos(-1)}]
set vdd [supply vdd]

# switch conductance (mean, fundamental and third harmonic) and the RF pins' capacitance, from the
# ring driven by the CML
deck ring.sp ring
simulate ring
lassign [fit::ring_conductance [record ring.dat] 15e-9 40e-9] gMean gFundamental cRf gThird
set loAmplitude 1.0
lassign [fit::switch_shape $gMean $gFundamental $gThird $loAmplitude] gMax halfOn loSoft
if {!($cRf >= 0)} {
    error "the RF pins read a negative capacitance, [format %.3g $cRf] F"
}

# OTA gain with its loop opened and the ring across its inputs, feedback and input networks, at the
# IF and where the gain crosses one
deck tia.sp tia [dict create r_ring [expr {1.0 / $gMean}]]
simulate tia
set ota [record tia_ota.dat frequency]
set input [record tia_input.dat frequency]
set ifHz 40e6
set omega [expr {2.0 * $pi * $ifHz}]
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

# the transistors: two tones through the whole macro
deck twotone.sp twotone
simulate twotone
set twotone [record twotone.dat]
set transistor [conversion $twotone hann 5e6]

proc card {c3} {
    global directory gMax halfOn loSoft cRf a0 fUnity fSecond rFeedback cFeedback cInput vdd
    set channel [open [file join $directory mixer_card.spice] w]
    puts $channel [format ".model ringmix_corner ringmix g_max=%.6g lo_half_on=%.6g lo_soft=%.6g c_rf=%.6g a0=%.6g f_unity=%.6g f_second=%.6g c3=%.6g r_feedback=%.6g c_feedback=%.6g c_input=%.6g v_ocm=%.6g" \
        $gMax $halfOn $loSoft $cRf $a0 $fUnity $fSecond $c3 $rFeedback $cFeedback $cInput [expr {$vdd / 3.0}]]
    close $channel
}

# The model at the transistors' tones. Its products grow as c3 once they stand clear of its own
# floor, about 76 dB below the tones, so the search starts well above the floor and corrects c3
# by the ratio of the products until they agree within 0.2 dB.
set same [dict create lo_amplitude $loAmplitude settle 100n window 200n]
foreach key {f_low f_high tone_emf} {
    dict set same $key [lindex [signal::column $twotone $key] 0]
}
set c3 100.0
set converged 0
foreach pass {1 2 3 4 5} {
    card $c3
    deck mixer.sp mixer_fit$pass $same 0
    simulate mixer_fit$pass
    file rename -force [file join $directory mixer.dat] [file join $directory mixer_fit$pass.dat]
    set fitted [conversion [record mixer_fit$pass.dat] hann 5e6]
    set ratio [expr {[worst_product $transistor] / [worst_product $fitted]}]
    if {abs([signal::db20 $ratio]) < 0.2} {
        set converged 1
        break
    }
    set c3 [expr {$c3 * $ratio}]
}
if {!$converged} {
    error "the third-order term did not converge in five passes, last ratio [format %.3f $ratio]"
}

# The specification's tones, LO + 40 and LO + 41 MHz. The intercept is read at -20 dBm available
# per tone, where the products stand clear of the model's floor, and the run at -25 dBm shows that
# they still grow 3 dB for each dB of input.
foreach {name emfPerSide} {mixer_iip3 44.72m mixer_slope 25.15m} {
    deck mixer.sp $name [dict create f_low 5.84e9 f_high 5.841e9 tone_emf $emfPerSide lo_amplitude $loAmplitude settle 200n window 1u] 0
    simulate $name
    file rename -force [file join $directory mixer.dat] [file join $directory $name.dat]
    set result($name) [conversion [record $name.dat] rectangular 1e6]
}
set model $result(mixer_iip3)
set slope [expr {([signal::db20 [worst_product $model]] - [signal::db20 [worst_product $result(mixer_slope)]]) \
    / ([dict get $model input_dbm] - [dict get $result(mixer_slope) input_dbm]) + 1.0}]

# the model's IF spectrum around the tones, 1 MHz bins, for the datasheet
set table [record mixer_iip3.dat]
set times [signal::column $table time]
set stop [lindex $times end]
set channel [open [file join $directory model_spectrum.dat] w]
puts $channel "# IF spectrum of the Verilog-A model, tones at LO + 40 and LO + 41 MHz, -20 dBm available each"
puts $channel "# frequency_mhz level_dbv"
for {set megahertz 30} {$megahertz <= 51} {incr megahertz} {
    set amplitude [lindex [signal::tone $times [signal::column $table ifd] [expr {$megahertz * 1e6}] [expr {$stop - 1e-6}] $stop] 0]
    puts $channel [format "%d %.2f" $megahertz [signal::db20 $amplitude]]
}
close $channel

puts "# every figure below is the Verilog-A model's unless its name says transistor"
figure iip3_dbm [dict get $model iip3_dbm]
figure iip3_low_dbm [dict get $model iip3_low_dbm]
figure iip3_high_dbm [dict get $model iip3_high_dbm]
figure gain_db [dict get $fitted gain_db]
figure gain_transistor_db [dict get $transistor gain_db]
figure gain_error_db [expr {abs([dict get $fitted gain_db] - [dict get $transistor gain_db])}]
figure if_phase_deg [dict get $fitted if_phase_deg]
figure if_phase_transistor_deg [dict get $transistor if_phase_deg]
figure phase_error_deg [expr {abs([signal::wrap180 [expr {[dict get $fitted if_phase_deg] - [dict get $transistor if_phase_deg]}]])}]
figure iip3_transistor_dbm [dict get $transistor iip3_dbm]
figure iip3_fitted_dbm [dict get $fitted iip3_dbm]
figure iip3_input_dbm [dict get $model input_dbm]
figure im3_slope $slope
figure twotone_input_dbm [dict get $transistor input_dbm]
figure g_mean_ms [expr {1e3 * $gMean}]
figure g_fundamental_ms [expr {1e3 * $gFundamental}]
figure g_third_ms [expr {1e3 * $gThird}]
figure lo_soft_v $loSoft
figure c_rf_pf [expr {1e12 * $cRf}]
figure a0 $a0
figure f_unity_ghz [expr {$fUnity / 1e9}]
figure f_second_ghz [expr {$fSecond / 1e9}]
figure c3_per_v2 $c3
figure r_feedback_ohm $rFeedback
figure c_feedback_pf [expr {1e12 * $cFeedback}]
figure c_input_pf [expr {1e12 * $cInput}]
