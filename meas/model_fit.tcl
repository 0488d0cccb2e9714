# Parameters of the Verilog-A ring mixer from transistor runs

namespace eval fit {}

# Mean, fundamental and third harmonic (signed, in phase with sin 3x), per unit g_max, of
# g = g_max/2 (1 + tanh((a sin - halfOn) / soft)) over one cycle of an LO of amplitude a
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

# g_max and the half-on LO voltage that give a switch the measured mean and fundamental. The ratio
# of fundamental to mean rises from 0 (always on) towards 2 (a short pulse) as halfOn rises.
proc fit::switch {mean fundamental amplitude soft} {
    if {!($mean > 0 && $fundamental > 0 && $amplitude > 0 && $soft > 0)} {
        error "switch fit needs positive mean, fundamental, amplitude and width: $mean $fundamental $amplitude $soft"
    }
    set ratio [expr {$fundamental / $mean}]
    set low [expr {-$amplitude - 5.0 * $soft}]
    set high [expr {$amplitude + 5.0 * $soft}]
    lassign [tanh_switch $amplitude $high $soft] m f
    if {$ratio >= $f / $m} {
        error "fundamental over mean of [format %.3f $ratio] is out of the tanh switch's reach"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [tanh_switch $amplitude $middle $soft] m f
        if {$f / $m < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [tanh_switch $amplitude $middle $soft] m f
    return [list [expr {$mean / $m}] $middle]
}

# g_max, half-on voltage and tanh width that give a switch the measured mean, fundamental and size
# of third harmonic. A wider tanh rounds the conductance towards a sine, and the third harmonic
# over the fundamental falls from a square wave's 1/3 until it changes sign near a width of 0.85 a,
# so the width is searched below 0.75 a.
proc fit::switch_shape {mean fundamental third amplitude} {
    if {!($third > 0)} {
        error "switch shape fit needs a positive third harmonic: $third"
    }
    set target [expr {$third / $fundamental}]
    set narrow [expr {0.05 * $amplitude}]
    set wide [expr {0.75 * $amplitude}]
    foreach soft [list $narrow $wide] {
        lassign [switch $mean $fundamental $amplitude $soft] gMax halfOn
        lassign [tanh_switch $amplitude $halfOn $soft] m f t
        lappend ratios [expr {abs($t / $f)}]
    }
    if {!($target <= [lindex $ratios 0] && $target >= [lindex $ratios 1])} {
        error "third over fundamental of [format %.3f $target] is out of the tanh switch's reach"
    }
    for {set step 0} {$step < 30} {incr step} {
        set soft [expr {0.5 * ($narrow + $wide)}]
        lassign [switch $mean $fundamental $amplitude $soft] gMax halfOn
        lassign [tanh_switch $amplitude $halfOn $soft] m f t
        if {abs($t / $f) > $target} {
            set narrow $soft
        } else {
            set wide $soft
        }
    }
    return [list $gMax $halfOn $soft]
}

# Mean, fundamental and third harmonic of one switch's conductance, and the capacitance of each RF
# pin, from a ring run with a small RF tone at f_rf on ideal sources and the IF pins held. The
# record holds rfd (the RF voltage across the pins), rf_current (half the difference of the
# currents into RFP and RFN), if_current (out at IFP less IFN), f_rf and f_lo. The RF admittance is
# the mean conductance plus half of one pin's capacitance, and the IF current at f_rf - f_lo and at
# 3 f_lo - f_rf is the fundamental and the third harmonic times the RF amplitude.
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
    set third [lindex [signal::tone $times [signal::column $table if_current] [expr {3.0 * $lo - $rf}] $start $stop] 0]
    if {!($voltage > 0)} {
        error "no RF tone at the ring"
    }
    set angle [expr {($currentPhase - $voltagePhase) * $pi / 180.0}]
    set mean [expr {$current / $voltage * cos($angle)}]
    set capacitance [expr {2.0 * $current / $voltage * sin($angle) / (2.0 * $pi * $rf)}]
    return [list $mean [expr {$output / $voltage}] $capacitance [expr {$third / $voltage}]]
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
