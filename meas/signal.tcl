# Tone, phase and frequency measurements on ngspice transient output

namespace eval signal {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from vector name to list of values; the first column is "time", or
# "frequency" for an AC record.
proc signal::read_table {path {first time}} {
    if {![file readable $path]} {
        error "missing table $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne $first} {
        close $channel
        error "$path: header does not start with $first: $header"
    }
    set columns [llength $names]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            close $channel
            error "$path:$row: expected $columns fields, got [llength $fields]"
        }
        foreach name $names value $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                close $channel
                error "$path:$row: not a number: $value"
            }
            dict lappend table $name $value
        }
    }
    close $channel
    if {[llength [dict get $table $first]] < 3} {
        error "$path: fewer than three samples"
    }
    return $table
}

proc signal::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in table (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Samples of t and v inside [start, stop], with both ends interpolated
proc signal::window {times values start stop} {
    set count [llength $times]
    if {[llength $values] != $count} {
        error "time and value lists differ in length"
    }
    if {$start >= $stop} {
        error "empty window $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "window $start to $stop outside the record [lindex $times 0] to [lindex $times end]"
    }
    set outTimes {}
    set outValues {}
    set previousTime {}
    set previousValue {}
    foreach t $times v $values {
        if {$previousTime ne "" && $t > $previousTime} {
            foreach edge [list $start $stop] {
                if {$previousTime < $edge && $t > $edge} {
                    set fraction [expr {($edge - $previousTime) / ($t - $previousTime)}]
                    lappend outTimes $edge
                    lappend outValues [expr {$previousValue + $fraction * ($v - $previousValue)}]
                }
            }
        }
        if {$t >= $start && $t <= $stop && ([llength $outTimes] == 0 || $t > [lindex $outTimes end])} {
            lappend outTimes $t
            lappend outValues $v
        }
        set previousTime $t
        set previousValue $v
    }
    return [list $outTimes $outValues]
}

# Complex amplitude of v = A cos(2 pi f t + phi) over a window, phase referred to t = 0.
# The integral is exact for a piecewise-linear v, so uneven steps cost nothing, but
# a step longer than a tenth of the period means the record cannot resolve the tone.
proc signal::tone {times values frequency start stop} {
    lassign [window $times $values $start $stop] ts vs
    set span [expr {$stop - $start}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    if {$omega <= 0} {
        error "tone frequency must be positive"
    }
    set period [expr {1.0 / $frequency}]
    set real 0.0
    set imaginary 0.0
    set ta [lindex $ts 0]
    set va [lindex $vs 0]
    foreach tb [lrange $ts 1 end] vb [lrange $vs 1 end] {
        set step [expr {$tb - $ta}]
        if {$step > $period / 10.0} {
            error "step [format %.3g $step] s at t = $ta is too long for a tone at $frequency Hz"
        }
        set slope [expr {($vb - $va) / $step}]
        # integral of (va + slope (t - ta)) exp(-j omega t) over the step
        set cosA [expr {cos($omega * $ta)}]
        set sinA [expr {-sin($omega * $ta)}]
        set cosB [expr {cos($omega * $tb)}]
        set sinB [expr {-sin($omega * $tb)}]
        set dRe [expr {$vb * $cosB - $va * $cosA}]
        set dIm [expr {$vb * $sinB - $va * $sinA}]
        set real [expr {$real - $dIm / $omega + $slope * ($cosB - $cosA) / ($omega * $omega)}]
        set imaginary [expr {$imaginary + $dRe / $omega + $slope * ($sinB - $sinA) / ($omega * $omega)}]
        set ta $tb
        set va $vb
    }
    set real [expr {2.0 * $real / $span}]
    set imaginary [expr {2.0 * $imaginary / $span}]
    set amplitude [expr {hypot($real, $imaginary)}]
    set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    return [list $amplitude $phase]
}

# The same through a Hann window, for a tone whose neighbours sit three or more bins of 1/(stop -
# start) away. A slow drift of the record over the window then leaks far less into them. The window
# is three rectangular-window tones, at the frequency and one bin either side.
proc signal::tone_hann {times values frequency start stop} {
    set bin [expr {1.0 / ($stop - $start)}]
    if {$frequency <= $bin} {
        error "tone at $frequency Hz is within one bin of zero"
    }
    set pi [expr {acos(-1)}]
    set shift [expr {2.0 * $pi * $bin * $start}]
    set re 0.0
    set im 0.0
    foreach offset [list 0 -1 1] weight [list 1.0 -0.5 -0.5] {
        lassign [tone $times $values [expr {$frequency + $offset * $bin}] $start $stop] amplitude phase
        set angle [expr {$phase * $pi / 180.0 + $offset * $shift}]
        set re [expr {$re + $weight * $amplitude * cos($angle)}]
        set im [expr {$im + $weight * $amplitude * sin($angle)}]
    }
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / $pi}]]
}

# Time average over a window (trapezoid)
proc signal::mean {times values start stop} {
    lassign [window $times $values $start $stop] ts vs
    set sum 0.0
    set ta [lindex $ts 0]
    set va [lindex $vs 0]
    foreach tb [lrange $ts 1 end] vb [lrange $vs 1 end] {
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb
        set va $vb
    }
    return [expr {$sum / ($stop - $start)}]
}

# Value at one instant, interpolated
proc signal::at {times values instant} {
    lassign [window $times $values [expr {$instant - 1e-15}] $instant] ts vs
    return [lindex $vs end]
}

proc signal::wrap180 {angle} {
    set wrapped [expr {fmod($angle + 180.0, 360.0)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

proc signal::db20 {ratio} {
    if {$ratio <= 0} {
        error "db20 of a non-positive ratio $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Frequency of the strongest tone between low and high: a coarse scan of the
# Hann-windowed spectrum, then golden-section refinement of its peak
proc signal::peak_frequency {times values low high start stop} {
    lassign [resample $times $values $start $stop 4000] ts vs
    set span [expr {$stop - $start}]
    set weighted {}
    foreach t $ts v $vs {
        lappend weighted [expr {$v * (1.0 - cos(2.0 * acos(-1) * ($t - $start) / $span)) / 2.0}]
    }
    set steps 200
    set best $low
    set bestAmplitude -1
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$low + ($high - $low) * $i / double($steps)}]
        set amplitude [lindex [tone $ts $weighted $f $start $stop] 0]
        if {$amplitude > $bestAmplitude} {
            set bestAmplitude $amplitude
            set best $f
        }
    }
    set stepSize [expr {($high - $low) / double($steps)}]
    set a [expr {max($low, $best - $stepSize)}]
    set b [expr {min($high, $best + $stepSize)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 40} {incr i} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[lindex [tone $ts $weighted $c $start $stop] 0] > [lindex [tone $ts $weighted $d $start $stop] 0]} {
            set b $d
        } else {
            set a $c
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Linear interpolation onto count equal steps across a window
proc signal::resample {times values start stop count} {
    lassign [window $times $values $start $stop] ts vs
    set step [expr {($stop - $start) / double($count)}]
    set outTimes {}
    set outValues {}
    set j 0
    set last [expr {[llength $ts] - 1}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * $step}]
        if {$i == $count} {
            set t $stop
        }
        while {$j < $last - 1 && [lindex $ts [expr {$j + 1}]] < $t} {
            incr j
        }
        set ta [lindex $ts $j]
        set tb [lindex $ts [expr {$j + 1}]]
        set va [lindex $vs $j]
        set vb [lindex $vs [expr {$j + 1}]]
        lappend outTimes $t
        lappend outValues [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    }
    return [list $outTimes $outValues]
}

# Element-wise difference of two equal-length lists
proc signal::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "lists differ in length"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Element-wise product of two equal-length lists
proc signal::product {first second} {
    if {[llength $first] != [llength $second]} {
        error "lists differ in length"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

# The smaller of two peaks and which one it was; ties go to the first
proc signal::lower_peak {firstName firstValues secondName secondValues} {
    set first [tcl::mathfunc::max {*}$firstValues]
    set second [tcl::mathfunc::max {*}$secondValues]
    if {$second < $first} {
        return [list $second $secondName]
    }
    return [list $first $firstName]
}

# Fraction of the window during which every listed waveform lies on one side of a level
# (side "below" or "above"), judged at the middle of each step
proc signal::fraction_all {times waveforms side level start stop} {
    if {$side ni {below above}} {
        error "side must be below or above, not $side"
    }
    set clipped {}
    foreach values $waveforms {
        lappend clipped [lindex [window $times $values $start $stop] 1]
    }
    set ts [lindex [window $times [lindex $waveforms 0] $start $stop] 0]
    set inside 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set all 1
        foreach values $clipped {
            set mid [expr {0.5 * ([lindex $values $i] + [lindex $values [expr {$i - 1}]])}]
            if {($side eq "below" && $mid >= $level) || ($side eq "above" && $mid <= $level)} {
                set all 0
                break
            }
        }
        if {$all} {
            set inside [expr {$inside + [lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        }
    }
    return [expr {$inside / ($stop - $start)}]
}
