#!/usr/bin/env tclsh
# Known-answer tests of the IF bandwidth measurement in meas/ifbw.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ifbw.tcl]
source [file join $root tests check.tcl]

set pi [expr {acos(-1)}]

# one pole at 50 MHz, in dB
proc one_pole {frequencies {pole 50e6} {dc 16.0}} {
    set gains {}
    foreach frequency $frequencies {
        lappend gains [expr {$dc - 10.0 * log10(1.0 + ($frequency / $pole) ** 2)}]
    }
    return $gains
}

# One pole at 50 MHz is 3 dB below its 5 MHz gain at 50.38 MHz, and the line between 40 and
# 60 MHz puts it at 50.37. At 25 MHz the line between 20 and 40 MHz reads 26.07 against 25.92.
set tones {5e6 20e6 40e6 60e6 80e6 100e6}
lassign [ifbw::bandwidth $tones [one_pole $tones]] bandwidth crossed
check "one pole at 50 MHz reads 50.37" {[near $bandwidth 50.37e6 0.05e6] && $crossed}
lassign [ifbw::bandwidth $tones [one_pole $tones 25e6]] bandwidth crossed
check "one pole at 25 MHz reads 26.07" {[near $bandwidth 26.07e6 0.05e6] && $crossed}

# unsorted input
set shuffled {60e6 5e6 100e6 20e6 80e6 40e6}
lassign [ifbw::bandwidth $shuffled [one_pole $shuffled]] bandwidth crossed
check "unsorted tones read 50.37" {[near $bandwidth 50.37e6 0.05e6] && $crossed}

# peaking: 2 dB up at 40 MHz, then -0.5 and -4 dB, so the cut at -3 dB lies 5/7 of the way to 80
lassign [ifbw::bandwidth {5e6 20e6 40e6 60e6 80e6} {0.0 1.5 2.0 -0.5 -4.0}] bandwidth crossed
check "peaked response reads 74.29" {[near $bandwidth [expr {60e6 + 20e6 * 2.5 / 3.5}] 1e3] && $crossed}

# the first fall counts, even if the response comes back
lassign [ifbw::bandwidth {5e6 20e6 40e6 60e6} {0.0 -4.0 -1.0 -5.0}] bandwidth crossed
check "first fall at 16.25" {[near $bandwidth [expr {5e6 + 15e6 * 3.0 / 4.0}] 1e3] && $crossed}

# a tone exactly 3 dB down
lassign [ifbw::bandwidth {5e6 20e6 40e6} {10.0 9.0 7.0}] bandwidth crossed
check "cut on a tone reads 40" {[near $bandwidth 40e6 1e-3] && $crossed}

# never 3 dB down: the highest tone, as a lower bound
lassign [ifbw::bandwidth {5e6 20e6 40e6 100e6} {0.0 -1.0 -2.0 -2.9}] bandwidth crossed
check "no fall reads the highest tone as a bound" {[near $bandwidth 100e6 1e-3] && !$crossed}
lassign [ifbw::bandwidth {100e6 5e6 40e6} {-2.9 0.0 -2.0}] bandwidth crossed
check "no fall, unsorted, still the highest tone" {[near $bandwidth 100e6 1e-3] && !$crossed}

# refusals
must_fail "one tone" { ifbw::bandwidth {5e6} {0.0} }
must_fail "a gain short" { ifbw::bandwidth {5e6 20e6 40e6} {0.0 -1.0} }
must_fail "a tone twice" { ifbw::bandwidth {5e6 20e6 20e6} {0.0 -1.0 -4.0} }
must_fail "gain not a number" { ifbw::bandwidth {5e6 20e6 40e6} {0.0 abc -4.0} }
must_fail "gain nan" { ifbw::bandwidth {5e6 20e6 40e6} {0.0 nan -4.0} }
must_fail "negative frequency" { ifbw::bandwidth {-5e6 20e6 40e6} {0.0 -1.0 -4.0} }

# common period of the tones
check "5 MHz grid is 200 ns" {[near [ifbw::common_period $tones] 200e-9 1e-15]}
check "3 and 5 MHz repeat every 1 us" {[near [ifbw::common_period {5e6 3e6}] 1e-6 1e-15]}
must_fail "tone off the hertz grid" { ifbw::common_period {5e6 20000000.25} }
must_fail "tone at zero" { ifbw::common_period {0 5e6} }

# labels of the figures
check "label 5 MHz" {[ifbw::label 5e6] eq "5mhz"}
check "label 2.5 MHz" {[ifbw::label 2.5e6] eq "2p5mhz"}

# Whole path on a synthetic record: six tones from a 50 MHz pole, 16 dB at DC, with the columns
# out of order and the tone columns numbered out of frequency order. The primary carries 5 mV at
# each RF tone and 40 mV of LO, and the IF an offset of 3 mV that drifts by 0.1 mV, about as the
# bench's does. The steps alternate between 9 and 14 ps. Between such steps the linear
# interpolant of a 5.8 GHz tone reads 0.13 dB low, so every gain reads that much high, and the
# gains are held to 0.2 dB while the relative figures, where it cancels, are held to 0.01 dB.
# The EMF is set so that the response against it is a 60 MHz pole, 8 dB at DC, as the primary
# rises with the IF. Its -3 dB point from 5 MHz is 60.42 MHz, and the line between 60 and 80 MHz
# puts it at 60.28.
set recordTones {60e6 5e6 100e6 20e6 80e6 40e6}
set recordGains [one_pole $recordTones]
set recordEmfGains [one_pole $recordTones 60e6 8.0]
set lo 5.8e9
proc record_rows {stop} {
    global pi lo recordTones recordGains recordEmfGains
    set times {}
    set t 0.0
    for {set i 0} {$t < $stop} {incr i} {
        lappend times $t
        set t [expr {$t + ($i % 2 ? 14e-12 : 9e-12)}]
    }
    lappend times $stop
    set rows {}
    foreach t $times {
        set output [expr {3e-3 + 0.1e-3 * $t / $stop}]
        set primary [expr {40e-3 * cos(2 * $pi * $lo * $t)}]
        set emf 0.0
        foreach frequency $recordTones gain $recordGains emfGain $recordEmfGains {
            set rfArgument [expr {2 * $pi * ($lo + $frequency) * $t + 0.3}]
            set primary [expr {$primary + 5e-3 * cos($rfArgument)}]
            set emf [expr {$emf + 5e-3 * 10 ** (($gain - $emfGain) / 20.0) * cos($rfArgument + 0.002 * $frequency / 1e6)}]
            set output [expr {$output + 5e-3 * 10 ** ($gain / 20.0) * cos(2 * $pi * $frequency * $t + 0.3 - 0.01 * $frequency / 1e6)}]
        }
        lappend rows [list $t $output $primary $emf]
    }
    return $rows
}

# names: the record's columns, each if<n>, tones, f_lo, ifd, prim or emf
proc record_columns {names rows toneCount} {
    global lo recordTones
    set out {}
    foreach row $rows {
        lassign $row t output primary emf
        set line [list $t]
        foreach name $names {
            switch -regexp -matchvar match -- $name {
                {^time$} { continue }
                {^ifd$} { lappend line $output }
                {^prim$} { lappend line $primary }
                {^emf$} { lappend line $emf }
                {^tones$} { lappend line $toneCount }
                {^f_lo$} { lappend line $lo }
                {^if([0-9]+)$} { lappend line [lindex $recordTones [expr {[lindex $match 1] - 1}]] }
                default { error "unknown column $name" }
            }
        }
        lappend out $line
    }
    return $out
}

proc run_script {directory} {
    global root env
    set env(SIGNOFF_DIR) $directory
    set env(SIGNOFF_VDD) 1.08
    set status [catch {exec tclsh [file join $root meas ifbw.tcl]} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

set directory [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ifbw-test-[pid]]
file mkdir $directory
set path [file join $directory ifbw.dat]
set rows [record_rows 300e-9]
set names {time if3 prim tones if1 emf f_lo if6 ifd if2 if5 if4}
write_table $path $names [record_columns $names $rows 6]
lassign [run_script $directory] status figures output
check "record runs" {$status == 0}
foreach frequency $recordTones gain $recordGains {
    set name gain_[ifbw::label $frequency]_db
    check "record $name [format %.3f $gain]" {[dict exists $figures $name] && [near [dict get $figures $name] $gain 0.2]}
}
set reference [lindex [one_pole 5e6] 0]
foreach frequency {20e6 40e6 60e6 80e6 100e6} {
    set name relative_[ifbw::label $frequency]_db
    set expected [expr {[lindex [one_pole $frequency] 0] - $reference}]
    check "record $name [format %.3f $expected]" {[dict exists $figures $name] && [near [dict get $figures $name] $expected 0.01]}
}
check "record has no relative figure at the lowest tone" {![dict exists $figures relative_5mhz_db]}
check "record bw 50.37 MHz" {[dict exists $figures bw_mhz] && [near [dict get $figures bw_mhz] 50.37 0.1]}
check "record bw crossed" {[dict exists $figures bw_lower_bound] && [dict get $figures bw_lower_bound] == 0}
foreach frequency $recordTones gain $recordEmfGains {
    set name gain_emf_[ifbw::label $frequency]_db
    check "record $name [format %.3f $gain]" {[dict exists $figures $name] && [near [dict get $figures $name] $gain 0.2]}
}
set reference [lindex [one_pole 5e6 60e6 8.0] 0]
foreach frequency {20e6 40e6 60e6 80e6 100e6} {
    set name relative_emf_[ifbw::label $frequency]_db
    set expected [expr {[lindex [one_pole $frequency 60e6 8.0] 0] - $reference}]
    check "record $name [format %.3f $expected]" {[dict exists $figures $name] && [near [dict get $figures $name] $expected 0.01]}
}
check "record bw against the EMF 60.28 MHz" {[dict exists $figures bw_emf_mhz] && [near [dict get $figures bw_emf_mhz] 60.28 0.1]}
check "record bw against the EMF crossed" {[dict exists $figures bw_emf_lower_bound] && [dict get $figures bw_emf_lower_bound] == 0}

# a flat response reads its highest tone, says so, and flags it as a bound, while the other
# response still crosses at its own frequency
proc check_flat_record {label flat crossing crossed} {
    global path names directory
    write_table $path $names [record_columns $names [record_rows 300e-9] 6]
    lassign [run_script $directory] status figures output
    check "$label runs" {$status == 0}
    check "$label $flat 100 as a bound" {[dict exists $figures $flat] && [near [dict get $figures $flat] 100.0 1e-6] \
        && [dict get $figures [string map {mhz lower_bound} $flat]] == 1 && [string match "*$flat is a lower bound*" $output]}
    check "$label $crossing [format %.2f $crossed]" {[dict exists $figures $crossing] && [near [dict get $figures $crossing] $crossed 0.1] \
        && [dict get $figures [string map {mhz lower_bound} $crossing]] == 0 && ![string match "*$crossing is a lower bound*" $output]}
}

set recordGains [lrepeat 6 16.0]
check_flat_record "flat record" bw_mhz bw_emf_mhz 60.28

set recordGains [one_pole $recordTones]
set recordEmfGains [lrepeat 6 8.0]
check_flat_record "record flat against the EMF" bw_emf_mhz bw_mhz 50.37
set recordEmfGains [one_pole $recordTones 60e6 8.0]

# a missing tone or EMF, a garbled row, a changing tone, a short record and no record must fail
set missing {time if3 prim tones if1 emf f_lo if6 ifd if2 if4}
write_table $path $missing [record_columns $missing $rows 6]
lassign [run_script $directory] status figures
check "record without if5 fails" {$status != 0 && ![dict exists $figures bw_mhz]}

set withoutEmf {time if3 prim tones if1 f_lo if6 ifd if2 if5 if4}
write_table $path $withoutEmf [record_columns $withoutEmf $rows 6]
lassign [run_script $directory] status figures
check "record without the EMF fails" {$status != 0 && ![dict exists $figures bw_emf_mhz] && ![dict exists $figures bw_mhz]}

set garbled [record_columns $names $rows 6]
lset garbled 1000 7 1.2.3
write_table $path $names $garbled
lassign [run_script $directory] status figures
check "garbled record fails" {$status != 0 && ![dict exists $figures bw_mhz]}

set changing [record_columns $names $rows 6]
lset changing end 1 61e6
write_table $path $names $changing
lassign [run_script $directory] status figures
check "record whose tone changes fails" {$status != 0 && ![dict exists $figures bw_mhz]}

write_table $path $names [record_columns $names [record_rows 250e-9] 6]
lassign [run_script $directory] status figures
check "record that leaves no settling fails" {$status != 0 && ![dict exists $figures bw_mhz]}

set recordTones {60e6 5e6 100e6 20e6 80e6 6e7}
write_table $path $names [record_columns $names $rows 6]
lassign [run_script $directory] status figures
check "record with a tone twice fails" {$status != 0 && ![dict exists $figures bw_mhz]}

file delete $path
lassign [run_script $directory] status figures
check "missing record fails" {$status != 0 && ![dict exists $figures bw_mhz]}
file delete -force $directory

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
