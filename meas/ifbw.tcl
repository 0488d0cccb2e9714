#!/usr/bin/env tclsh
# IF response and -3 dB bandwidth of the tones converted by the ifbw bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas signal.tcl]
source [file join $root meas common.tcl]

namespace eval ifbw {
    # The gate bias is still settling from the LO start well into the run, so the window may not
    # begin before this.
    variable settle 100e-9
}

# IF tone frequencies of a record, lowest first. The record names its tone count in "tones" and
# each tone in a column if1, if2 and so on, each constant over the run.
proc ifbw::tones {table} {
    set count [lindex [signal::column $table tones] 0]
    if {!([string is double -strict $count] && $count == round($count) && $count >= 2 && $count <= 20)} {
        error "tone count $count is not a whole number from 2 to 20"
    }
    set frequencies {}
    for {set index 1} {$index <= round($count)} {incr index} {
        set values [signal::column $table if$index]
        set frequency [lindex $values 0]
        if {!($frequency >= 1e6 && $frequency <= 1e9)} {
            error "tone if$index at $frequency Hz is outside 1 MHz to 1 GHz"
        }
        foreach value $values {
            if {$value != $frequency} {
                error "tone if$index changes over the record"
            }
        }
        foreach other $frequencies {
            if {$other == $frequency} {
                error "tone if$index repeats $frequency Hz"
            }
        }
        lappend frequencies $frequency
    }
    return [lsort -real $frequencies]
}

# Common period of tones on a grid of whole hertz: 1 / their greatest common divisor
proc ifbw::common_period {frequencies} {
    set divisor 0
    foreach frequency $frequencies {
        set hertz [expr {wide(round($frequency))}]
        if {$hertz <= 0 || abs($frequency - $hertz) > 1e-3} {
            error "tone at $frequency Hz is not on a grid of whole hertz"
        }
        set a $divisor
        set b $hertz
        while {$b != 0} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        set divisor $a
    }
    return [expr {1.0 / $divisor}]
}

# Conversion gain at each tone in dB, IF over the same tone at the RF balun primary (prim), as conv
# defines it, or over the source EMF (emf). Every tone is read by DFT over one window of whole
# periods of all of them, so the others and the LO fall on empty bins. The window is rectangular,
# because the lowest tone sits one bin above DC, where a Hann window would take in half of the IF
# offset.
proc ifbw::gains {table frequencies start stop {reference prim}} {
    set times [signal::column $table time]
    set output [signal::column $table ifd]
    set input [signal::column $table $reference]
    set lo [lindex [signal::column $table f_lo] 0]
    if {!($lo >= 1e9 && $lo <= 1e11)} {
        error "LO frequency $lo out of range"
    }
    set gains {}
    foreach frequency $frequencies {
        set ifAmplitude [lindex [signal::tone $times $output $frequency $start $stop] 0]
        set rfAmplitude [lindex [signal::tone $times $input [expr {$lo + $frequency}] $start $stop] 0]
        if {!($rfAmplitude > 0)} {
            error "no RF tone in $reference for $frequency Hz"
        }
        lappend gains [signal::db20 [expr {$ifAmplitude / $rfAmplitude}]]
    }
    return $gains
}

# Frequency where the gain first falls 3 dB below its value at the lowest tone, interpolated
# linearly in dB against frequency between the two tones that straddle it. Returns the frequency
# and whether it was crossed. A response that stays within 3 dB up to the highest tone returns
# that tone as a lower bound, because the row it serves is a minimum and the bound decides it.
# Nothing higher is claimed, since the response between the tones is not seen.
proc ifbw::bandwidth {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        error "need two or more tones, each with one gain"
    }
    foreach frequency $frequencies gain $gains {
        if {!([string is double -strict $frequency] && $frequency > 0)} {
            error "tone frequency $frequency is not a positive number"
        }
        if {!([string is double -strict $gain] && $gain == $gain && abs($gain) < 1e3)} {
            error "gain $gain at $frequency Hz is not a number"
        }
    }
    set order [lsort -real -indices $frequencies]
    set sortedFrequencies {}
    set sortedGains {}
    foreach index $order {
        lappend sortedFrequencies [lindex $frequencies $index]
        lappend sortedGains [lindex $gains $index]
    }
    for {set index 1} {$index < [llength $sortedFrequencies]} {incr index} {
        if {[lindex $sortedFrequencies $index] == [lindex $sortedFrequencies [expr {$index - 1}]]} {
            error "tone at [lindex $sortedFrequencies $index] Hz given twice"
        }
    }

    set cut [expr {[lindex $sortedGains 0] - 3.0}]
    set previousFrequency [lindex $sortedFrequencies 0]
    set previousGain [lindex $sortedGains 0]
    foreach frequency [lrange $sortedFrequencies 1 end] gain [lrange $sortedGains 1 end] {
        if {$gain <= $cut} {
            set fraction [expr {($previousGain - $cut) / ($previousGain - $gain)}]
            return [list [expr {$previousFrequency + $fraction * ($frequency - $previousFrequency)}] 1]
        }
        set previousFrequency $frequency
        set previousGain $gain
    }
    return [list [lindex $sortedFrequencies end] 0]
}

proc ifbw::label {frequency} {
    return [string map {. p} [format %g [expr {$frequency / 1e6}]]]mhz
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set table [signal::read_table [file join [run_directory] ifbw.dat]]
    set frequencies [ifbw::tones $table]

    # last common period of the record
    set stop [lindex [signal::column $table time] end]
    set start [expr {$stop - [ifbw::common_period $frequencies]}]
    if {$start < $ifbw::settle - 1e-12} {
        error "window from [format %.3g $start] s starts before the gate bias settles"
    }

    # against the primary, then against the source EMF, both read before either is printed
    set responses [list [ifbw::gains $table $frequencies $start $stop prim] [ifbw::gains $table $frequencies $start $stop emf]]
    foreach gains $responses prefix {"" emf_} {
        set reference [lindex $gains 0]
        foreach frequency $frequencies gain $gains {
            figure gain_${prefix}[ifbw::label $frequency]_db $gain
        }
        foreach frequency [lrange $frequencies 1 end] gain [lrange $gains 1 end] {
            figure relative_${prefix}[ifbw::label $frequency]_db [expr {$gain - $reference}]
        }
        lassign [ifbw::bandwidth $frequencies $gains] bandwidth crossed
        if {!$crossed} {
            puts "bw_${prefix}mhz is a lower bound, since the response stays within 3 dB up to the highest tone"
        }
        figure bw_${prefix}mhz [expr {$bandwidth / 1e6}]
        figure bw_${prefix}lower_bound [expr {!$crossed}]
    }
}
