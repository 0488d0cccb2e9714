#!/usr/bin/env tclsh
# Tests of the datasheet generator and the readers of the plot script

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]
set corners {tt ss_cold ss_hot ff_hot ff_hot_lv}

# configuration
set configuration [datasheet::read_configuration [file join $root signoff downconv.toml]]
check "five corners in order" {[dict get $configuration corners] eq $corners}
set rows {}
foreach row [dict get $configuration rows] {
    dict set rows [dict get $row name] $row
}
check "locked rows come through the include" {[dict exists $rows conv_gain] && [dict exists $rows flow_hold]}
check "project rows follow" {[dict exists $rows wake_settled_cm]}
check "conv_gain is at least 12" {[dict get $rows conv_gain min] == 12 && ![dict exists $rows conv_gain max]}
check "idd_on asks for tt alone" {[dict get $rows idd_on corners] eq {tt}}
check "nf_dsb is a stretch row" {[dict get $rows nf_dsb stretch]}
must_fail "missing configuration" { datasheet::read_configuration [file join $cases no_such.toml] }

# a run with rows and corners missing
set values [datasheet::read_values [file join $cases run_partial downconv spec values.csv]]
check "eleven values" {[llength $values] == 11}
check "absent corner reads not run" {[datasheet::corner_cells [dict get $rows conv_gain] $corners $values] eq {17.55 16.12 {not run} 16.87 {not run}}}
check "absent row reads not run" {[datasheet::corner_cells [dict get $rows iip3] $corners $values] eq [lrepeat 5 {not run}]}
check "corner not asked for reads a dash" {[datasheet::corner_cells [dict get $rows idd_on] $corners $values] eq {11.92 – – – –}}
check "least sample of a lower limit, from the middle" \
    {[lindex [datasheet::corner_cells [dict get $rows lo_rf_isolation_mismatch] $corners $values] 0] eq "45.24 (least of 3)"}
check "greatest sample of an upper limit, from the middle" \
    {[lindex [datasheet::corner_cells [dict get $rows release_cm_conv] $corners $values] 0] eq "11.25 (greatest of 3)"}
must_fail "garbled value" { datasheet::read_values [file join $cases values_garbled.csv] }
must_fail "short line" { datasheet::read_values [file join $cases values_short.csv] }
must_fail "nan value" { datasheet::read_values [file join $cases values_nan.csv] }
must_fail "no header" { datasheet::read_values [file join $cases noheader.dat] }
must_fail "missing values" { datasheet::read_values [file join $cases no_such.csv] }
must_fail "row of another configuration" {
    datasheet::check_values $configuration [datasheet::read_values [file join $cases values_foreign.csv]] values_foreign.csv
}
must_fail "value at a corner of another configuration" {
    datasheet::check_values $configuration {{conv_gain ss_fast_passives 14.6 dB}} values.csv
}
must_fail "table line with a field missing" { datasheet::read_status [file join $cases table_garbled.md] }

# numbers, limits, sources and status
check "four digits" {[datasheet::number 17.5534] eq "17.55"}
check "rounding up keeps four digits" {[datasheet::number 9.9999997] eq "10.00"}
check "minus sign" {[datasheet::number -90] eq "−90"}
check "small value" {[datasheet::number 1.3355e-05] eq "1.34e−05"}
check "area in whole units" {[datasheet::number 25216.7] eq "25217"}
check "range limit" {[datasheet::limit [dict get $rows function_polarity]] eq "−90 to 90"}
check "upper limit" {[datasheet::limit [dict get $rows idd_on]] eq "≤ 14"}
check "bench source" {[datasheet::source [dict get $rows conv_gain]] eq "extracted core"}
check "figure source over its bench" {[datasheet::source [dict get $rows rf_balun_sign]] eq "balun model"}
check "model source" {[datasheet::source [dict get $rows iip3]] eq "model"}
must_fail "bench with no source" { datasheet::source {name stray figure stray.gain_db} }
check "netlist dropped from the status" {[datasheet::status_text "missed on the schematic (stretch)"] eq "missed (stretch)"}
check "not measured reads not run" {[datasheet::status_text "not measured"] eq "not run"}

# plot inputs
set spectrum [plots::read_spectrum [file join $cases two_tone_spectrum.txt]]
check "case spectrum has 29 points" {[llength $spectrum] == 29}
check "tone at 40 MHz" {[lsearch -exact -index 0 $spectrum 40.00] >= 0 && [lindex $spectrum [lsearch -exact -index 0 $spectrum 40.00] 1] == -22.8}
must_fail "spectrum line with three fields" { plots::read_spectrum [file join $cases spectrum_garbled.txt] }
must_fail "spectrum frequency that does not rise" { plots::read_spectrum [file join $cases spectrum_falling.txt] }
must_fail "spectrum of comments only" { plots::read_spectrum [file join $cases spectrum_empty.txt] }
must_fail "missing spectrum" { plots::read_spectrum [file join $cases no_such.txt] }
must_fail "gain plot of a run without ss_hot" { plots::gain_data [file join $cases run_partial downconv] }
lassign [plots::if_response_data [file join $cases run_ifbw downconv]] corner points bandwidth
check "IF response at the bench's corner" {$corner eq "ss_cold"}
check "IF response has seven tones, rising, none of them against the EMF" {[llength $points] == 7 && [lindex $points 0 0] == 2.5 && [lindex $points 1 0] == 5 && [lindex $points end 0] == 100}
check "IF response gains follow their tones" {[lindex $points 0 1] == 19.0 && [lindex $points 3 1] == 16.1 && [lindex $points end 1] == 11.3}
check "IF response bandwidth 42.2 MHz" {$bandwidth == 42.2}
must_fail "IF response of a run without ifbw" { plots::if_response_data [file join $cases run_partial downconv] }
must_fail "IF response without bw_mhz" { plots::if_response_data [file join $cases run_ifbw_nobw downconv] }

puts "datasheet tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
