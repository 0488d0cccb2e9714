# Parameters of the Verilog-A ring mixer from transistor runs

namespace eval fit {}

# Mean, fundamental and third harmonic (signed, in phase with sin 3x), per unit g_max, of
# g = g_max/2 (1 + tanh((a sin - halfOn) / soft)) over one cycle of a gate swing of amplitude a
proc fit::tanh_switch {amplitude halfOn soft} {
    set points 1000
    set pi [expr {acos(-1)}]
    set mean 0.0
    set fundamental 0.0
    set third 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $pi * ($k + 0.5) / $points}]
        set g [expr {0.5 * (1.0 + tanh(($amplitude * sin($angle) - $halfOn) / $soft))}]
        set mean [expr {$mean + $g}]
        set fundamental [expr {$fundamental + $g * sin($angle)}]
        set third [expr {$third + $g * sin(3.0 * $angle)}]
    }
    return [list [expr {$mean / $points}] [expr {2.0 * $fundamental / $points}] [expr {2.0 * $third / $points}]]
}

# Sum of squared errors of g_max/2 (1 + tanh((v - half) / soft)) against the samples, with the
# g_max that minimises it for this half and soft, which is linear
proc fit::tanh_error {voltages conductances half soft} {
    set shapeShape 0.0
    set shapeSample 0.0
    foreach v $voltages g $conductances {
        set shape [expr {0.5 * (1.0 + tanh(($v - $half) / $soft))}]
        set shapeShape [expr {$shapeShape + $shape * $shape}]
        set shapeSample [expr {$shapeSample + $shape * $g}]
    }
    set gMax [expr {$shapeShape > 0 ? $shapeSample / $shapeShape : 0.0}]
    set error 0.0
    foreach v $voltages g $conductances {
        set residual [expr {$g - 0.5 * $gMax * (1.0 + tanh(($v - $half) / $soft))}]
        set error [expr {$error + $residual * $residual}]
    }
    return [list $error $gMax]
}

# Half-on voltage that minimises the error at one width, by golden sections between low and high,
# and the error there
proc fit::best_half {voltages conductances soft low high} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 50} {incr step} {
        set c [expr {$high - $ratio * ($high - $low)}]
        set d [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [tanh_error $voltages $conductances $c $soft] 0] < [lindex [tanh_error $voltages $conductances $d $soft] 0]} {
            set high $d
        } else {
            set low $c
        }
    }
    set half [expr {0.5 * ($low + $high)}]
    return [list $half [lindex [tanh_error $voltages $conductances $half $soft] 0]]
}

# Least-squares fit of g = g_max/2 (1 + tanh((v - v_half) / v_soft)) to sampled conductances
# against gate-to-channel voltage. Golden sections search the width, each point of it with the best
# half-on voltage, inside bounds that the samples' span sets. Returns g_max, v_half and v_soft.
proc fit::tanh_conductance {voltages conductances} {
    if {[llength $voltages] != [llength $conductances] || [llength $voltages] < 5} {
        error "tanh fit needs five or more pairs of voltage and conductance"
    }
    foreach v $voltages g $conductances {
        if {![string is double -strict $v] || ![string is double -strict $g]} {
            error "tanh fit: not a number in $v $g"
        }
    }
    set low [tcl::mathfunc::min {*}$voltages]
    set high [tcl::mathfunc::max {*}$voltages]
    set span [expr {$high - $low}]
    if {!($span > 0 && [tcl::mathfunc::max {*}$conductances] > 0)} {
        error "tanh fit needs a span of voltage and a positive conductance"
    }
    set halfLow [expr {$low - 2.0 * $span}]
    set halfHigh [expr {$high + $span}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set softLow [expr {0.01 * $span}]
    set softHigh [expr {2.0 * $span}]
    for {set step 0} {$step < 40} {incr step} {
        set c [expr {$softHigh - $ratio * ($softHigh - $softLow)}]
        set d [expr {$softLow + $ratio * ($softHigh - $softLow)}]
        set errorC [lindex [best_half $voltages $conductances $c $halfLow $halfHigh] 1]
        set errorD [lindex [best_half $voltages $conductances $d $halfLow $halfHigh] 1]
        if {$errorC < $errorD} {
            set softHigh $d
        } else {
            set softLow $c
        }
    }
    set soft [expr {0.5 * ($softLow + $softHigh)}]
    set half [lindex [best_half $voltages $conductances $soft $halfLow $halfHigh] 0]
    set gMax [lindex [tanh_error $voltages $conductances $half $soft] 1]
    if {!($gMax > 0)} {
        error "tanh fit found no positive g_max"
    }
    return [list $gMax $half $soft]
}

# Threshold rise per volt of channel (the body effect beyond the gate-to-channel voltage), from a
# switch's conductance swept against its gate with its channel at one level and again shift volts
# higher. For each gate between low and high, the gate that gives the first sweep the shifted
# conductance is interpolated; the two gates differ by (1 + body) shift. Returns the mean body.
proc fit::body {gates conductances shiftedConductances shift low high} {
    if {!($shift > 0 && $high > $low)} {
        error "body fit needs a positive shift and a gate range: $shift, $low to $high"
    }
    if {[llength $gates] != [llength $conductances] || [llength $gates] != [llength $shiftedConductances]} {
        error "body fit: sweeps of unequal length"
    }
    set sum 0.0
    set count 0
    foreach gate $gates shifted $shiftedConductances {
        if {$gate < $low || $gate > $high} {
            continue
        }
        set previousGate {}
        set previous {}
        set matched {}
        foreach other $gates g $conductances {
            if {$previous ne "" && $previous < $shifted && $g >= $shifted} {
                set matched [expr {$previousGate + ($shifted - $previous) / ($g - $previous) * ($other - $previousGate)}]
                break
            }
            set previousGate $other
            set previous $g
        }
        if {$matched eq ""} {
            error "body fit: no gate gives [format %.3g $shifted] S at the lower channel"
        }
        set sum [expr {$sum + ($gate - $matched) / $shift - 1.0}]
        incr count
    }
    if {$count < 3} {
        error "body fit: fewer than three sweep points between $low and $high V"
    }
    set body [expr {$sum / $count}]
    if {$body < 0} {
        error "the conductance falls less than the gate-to-channel voltage alone gives: body [format %.3f $body]"
    }
    return $body
}

# Mean and fundamental of one switch's conductance, and the capacitance of each RF pin, from a
# ring run with a small RF tone at f_rf on ideal sources and the IF pins held. The record holds rfd
# (the RF voltage across the pins), rf_current (half the difference of the currents into RFP and
# RFN), if_current (out at IFP less IFN), f_rf and f_lo. The RF admittance is the mean conductance
# plus half of one pin's capacitance, and the IF current at f_rf - f_lo is the fundamental times
# the RF amplitude.
proc fit::ring_conductance {table start stop} {
    set pi [expr {acos(-1)}]
    set times [signal::column $table time]
    set rf [lindex [signal::column $table f_rf] 0]
    set lo [lindex [signal::column $table f_lo] 0]
    if {!($rf > $lo && $lo > 0)} {
        error "ring run needs an RF tone above the LO: $rf and $lo"
    }
    lassign [signal::tone $times [signal::column $table rfd] $rf $start $stop] voltage voltagePhase
    lassign [signal::tone $times [signal::column $table rf_current] $rf $start $stop] current currentPhase
    set output [lindex [signal::tone $times [signal::column $table if_current] [expr {$rf - $lo}] $start $stop] 0]
    if {!($voltage > 0)} {
        error "no RF tone at the ring"
    }
    set angle [expr {($currentPhase - $voltagePhase) * $pi / 180.0}]
    set mean [expr {$current / $voltage * cos($angle)}]
    set capacitance [expr {2.0 * $current / $voltage * sin($angle) / (2.0 * $pi * $rf)}]
    return [list $mean [expr {$output / $voltage}] $capacitance]
}

# Trough, peak, mean and fundamental amplitude at the LO of a gate waveform over a window
proc fit::gate_levels {times gate lo start stop} {
    lassign [signal::window $times $gate $start $stop] ts vs
    set mean [signal::mean $times $gate $start $stop]
    set fundamental [lindex [signal::tone $times $gate $lo $start $stop] 0]
    return [list [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs] $mean $fundamental]
}

# Mean and fundamental at the LO of the tanh conductance that a gate waveform gives, the channel
# held at one voltage
proc fit::waveform_conductance {times gate lo start stop gMax half soft channel} {
    set conductances {}
    foreach v $gate {
        lappend conductances [expr {0.5 * $gMax * (1.0 + tanh(($v - $channel - $half) / $soft))}]
    }
    set mean [signal::mean $times $conductances $start $stop]
    set fundamental [lindex [signal::tone $times $conductances $lo $start $stop] 0]
    return [list $mean $fundamental]
}

# Mean and fundamental of the tanh conductance for a sine gate of a mean and an amplitude
proc fit::sine_conductance {gMax half soft channel gateMean gateAmplitude} {
    lassign [tanh_switch $gateAmplitude [expr {$half + $channel - $gateMean}] $soft] mean fundamental
    return [list [expr {$gMax * $mean}] [expr {$gMax * $fundamental}]]
}

# Mean and amplitude of a sine gate that gives the tanh conductance a target mean and
# fundamental. For each amplitude, bisection finds the gate mean that meets the conductance mean,
# which rises with it; around that, bisection finds the amplitude that meets the fundamental,
# which rises with the amplitude at a held conductance mean.
proc fit::sine_for_conductance {gMax half soft channel targetMean targetFundamental low high} {
    if {!($targetMean > 0 && $targetMean < $gMax && $targetFundamental > 0 && $high > $low && $low > 0)} {
        error "no sine gate for conductance mean $targetMean and fundamental $targetFundamental of g_max $gMax"
    }
    foreach amplitude [list $low $high] {
        lappend reach [lindex [sine_at_mean $gMax $half $soft $channel $targetMean $amplitude] 1]
    }
    if {!($targetFundamental >= [lindex $reach 0] && $targetFundamental <= [lindex $reach 1])} {
        error "fundamental $targetFundamental S is outside [lindex $reach 0] to [lindex $reach 1] S for amplitudes $low to $high V"
    }
    for {set step 0} {$step < 40} {incr step} {
        set amplitude [expr {0.5 * ($low + $high)}]
        lassign [sine_at_mean $gMax $half $soft $channel $targetMean $amplitude] gateMean fundamental
        if {$fundamental < $targetFundamental} {
            set low $amplitude
        } else {
            set high $amplitude
        }
    }
    return [list $gateMean $amplitude]
}

# gate mean for a conductance mean at one amplitude, and the fundamental there
proc fit::sine_at_mean {gMax half soft channel targetMean amplitude} {
    set low [expr {$channel + $half - $amplitude - 10.0 * $soft}]
    set high [expr {$channel + $half + $amplitude + 10.0 * $soft}]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lindex [sine_conductance $gMax $half $soft $channel $middle $amplitude] 0] < $targetMean} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $middle [lindex [sine_conductance $gMax $half $soft $channel $middle $amplitude] 1]]
}

# Third-order products of a two-tone record against the tones beside them, as complex ratios:
# each product's amplitude over its tone's, at its phase less that of the tones' own product
# (2 low - high for the lower, 2 high - low for the upper). Returns the real and imaginary parts
# of the lower, then of the upper.
proc fit::product_phasors {times values low high start stop} {
    if {!($low > 0 && $high > $low && 2 * $low > $high)} {
        error "tones at $low and $high Hz leave no product above zero"
    }
    set pi [expr {acos(-1)}]
    lassign [signal::tone $times $values $low $start $stop] lowAmplitude lowPhase
    lassign [signal::tone $times $values $high $start $stop] highAmplitude highPhase
    lassign [signal::tone $times $values [expr {2.0 * $low - $high}] $start $stop] lowProduct lowProductPhase
    lassign [signal::tone $times $values [expr {2.0 * $high - $low}] $start $stop] highProduct highProductPhase
    if {!($lowAmplitude > 0 && $highAmplitude > 0)} {
        error "no tones in the record"
    }
    set lowAngle [expr {($lowProductPhase - 2.0 * $lowPhase + $highPhase) * $pi / 180.0}]
    set highAngle [expr {($highProductPhase - 2.0 * $highPhase + $lowPhase) * $pi / 180.0}]
    set lowRatio [expr {$lowProduct / $lowAmplitude}]
    set highRatio [expr {$highProduct / $highAmplitude}]
    return [list [expr {$lowRatio * cos($lowAngle)}] [expr {$lowRatio * sin($lowAngle)}] \
        [expr {$highRatio * cos($highAngle)}] [expr {$highRatio * sin($highAngle)}]]
}

# Two coefficients, a and b, that make a A + b B closest to the target products T, where A and B
# are the products of each term alone at unit coefficient, all as flat lists of real and imaginary
# parts. The error is summed relative to each target, |(a A + b B) / T - 1|^2, which is linear
# least squares in a and b. A coefficient below zero would turn its term expansive; it is then
# held at zero and the other fitted alone. Returns a and b.
proc fit::two_terms {first second target} {
    set count [llength $target]
    if {$count < 4 || $count % 2 || [llength $first] != $count || [llength $second] != $count} {
        error "two-term fit needs equal lists of two or more complex values"
    }
    foreach value [concat $first $second $target] {
        if {![string is double -strict $value]} {
            error "two-term fit: not a number: $value"
        }
    }
    set uu 0.0
    set vv 0.0
    set uv 0.0
    set u1 0.0
    set v1 0.0
    foreach {aRe aIm} $first {bRe bIm} $second {tRe tIm} $target {
        set size [expr {$tRe * $tRe + $tIm * $tIm}]
        if {!($size > 0)} {
            error "two-term fit: a target product is zero"
        }
        # u = A / T and v = B / T
        set uRe [expr {($aRe * $tRe + $aIm * $tIm) / $size}]
        set uIm [expr {($aIm * $tRe - $aRe * $tIm) / $size}]
        set vRe [expr {($bRe * $tRe + $bIm * $tIm) / $size}]
        set vIm [expr {($bIm * $tRe - $bRe * $tIm) / $size}]
        set uu [expr {$uu + $uRe * $uRe + $uIm * $uIm}]
        set vv [expr {$vv + $vRe * $vRe + $vIm * $vIm}]
        set uv [expr {$uv + $uRe * $vRe + $uIm * $vIm}]
        set u1 [expr {$u1 + $uRe}]
        set v1 [expr {$v1 + $vRe}]
    }
    if {!($uu > 0 && $vv > 0)} {
        error "two-term fit: a term gives no products"
    }
    set determinant [expr {$uu * $vv - $uv * $uv}]
    if {$determinant > 1e-9 * $uu * $vv} {
        set a [expr {($u1 * $vv - $v1 * $uv) / $determinant}]
        set b [expr {($v1 * $uu - $u1 * $uv) / $determinant}]
    } else {
        set a -1.0
        set b -1.0
    }
    if {$a < 0 || $b < 0} {
        set aAlone [expr {$u1 / $uu}]
        set bAlone [expr {$v1 / $vv}]
        set errorA [expr {$count / 2 - $u1 * $u1 / $uu}]
        set errorB [expr {$count / 2 - $v1 * $v1 / $vv}]
        if {$aAlone > 0 && ($errorA <= $errorB || $bAlone <= 0)} {
            return [list $aAlone 0.0]
        } elseif {$bAlone > 0} {
            return [list 0.0 $bAlone]
        }
        error "two-term fit: neither term alone compresses like the target"
    }
    return [list $a $b]
}

# Poles of a two-pole amplifier a0 / ((1 + jf/p1) (1 + jf/p2)) that has the measured magnitude at
# the IF and the measured phase where the gain crosses unity. Returns the gain-bandwidth product
# a0 p1 and p2.
proc fit::ota_poles {a0 ifHz ifMagnitude unityHz unityPhase} {
    if {!($a0 > $ifMagnitude && $ifMagnitude > 1 && $unityHz > $ifHz && $ifHz > 0)} {
        error "OTA points out of order: a0 $a0, $ifMagnitude at $ifHz Hz, unity at $unityHz Hz"
    }
    set pi [expr {acos(-1)}]
    set excess [expr {-$unityPhase - 90.0}]
    set second 1e15
    for {set step 0} {$step < 50} {incr step} {
        # first pole from the magnitude at the IF with the second pole in place
        set ratio [expr {$a0 / $ifMagnitude / hypot(1.0, $ifHz / $second)}]
        if {$ratio <= 1} {
            error "second pole of [format %.3g $second] Hz leaves no first pole"
        }
        set first [expr {$ifHz / sqrt($ratio * $ratio - 1.0)}]
        # second pole from the phase at unity with the first pole in place
        set rest [expr {-$unityPhase - atan($unityHz / $first) * 180.0 / $pi}]
        set second [expr {$rest > 0.01 ? $unityHz / tan($rest * $pi / 180.0) : 1e15}]
    }
    return [list [expr {$a0 * $first}] $second]
}

# Complex value of an AC record at one frequency, interpolated in log frequency
proc fit::ac_at {table real imaginary frequency} {
    set frequencies [signal::column $table frequency]
    set res [signal::column $table $real]
    set ims [signal::column $table $imaginary]
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set fa [lindex $frequencies [expr {$k - 1}]]
        set fb [lindex $frequencies $k]
        if {$fa <= $frequency && $frequency <= $fb} {
            set x [expr {log($frequency / $fa) / log($fb / $fa)}]
            set re [expr {[lindex $res [expr {$k - 1}]] * (1 - $x) + [lindex $res $k] * $x}]
            set im [expr {[lindex $ims [expr {$k - 1}]] * (1 - $x) + [lindex $ims $k] * $x}]
            return [list $re $im]
        }
    }
    error "$frequency Hz is outside the AC record"
}

# First frequency where the magnitude falls through one, and the phase there in degrees
proc fit::unity {table real imaginary} {
    set frequencies [signal::column $table frequency]
    set previous {}
    foreach f $frequencies re [signal::column $table $real] im [signal::column $table $imaginary] {
        set magnitude [expr {hypot($re, $im)}]
        if {$previous ne "" && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            lassign $previous fa ma
            set x [expr {log([lindex $previous 1]) / log([lindex $previous 1] / $magnitude)}]
            set crossing [expr {$fa * pow($f / $fa, $x)}]
            lassign [ac_at $table $real $imaginary $crossing] cre cim
            # unwrap: a two-stage amplifier lags between 0 and -270 degrees here
            set phase [expr {atan2($cim, $cre) * 180.0 / acos(-1)}]
            if {$phase > 0} {
                set phase [expr {$phase - 360.0}]
            }
            return [list $crossing $phase]
        }
        set previous [list $f $magnitude]
    }
    error "the magnitude never falls through one"
}
