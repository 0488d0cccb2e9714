#!/usr/bin/env tclsh
# Known-answer tests of the wiring capacitance reader, layout/net_caps.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout net_caps.tcl]
source [file join $root tests check.tcl]

set capacitors [net_caps::read_capacitors [file join $root tests cases net_caps.spice]]
check "five capacitors, the device line skipped" {[llength $capacitors] == 5}

# unequal totals, so a swapped net reads wrong
check "net A totals 14 fF" {[near [net_caps::total $capacitors A] 14e-15 1e-18]}
check "net B totals 8 fF" {[near [net_caps::total $capacitors B] 8e-15 1e-18]}
check "A to B sums both orders, 4 fF" {[near [net_caps::between $capacitors A B] 4e-15 1e-18]}
check "B to A reads the same" {[near [net_caps::between $capacitors B A] 4e-15 1e-18]}
check "no capacitor from A to C" {[net_caps::between $capacitors A C] == 0.0}

must_fail "net with no capacitor" { net_caps::total $capacitors D }
must_fail "capacitor line without a value" {
    net_caps::read_capacitors [file join $root tests cases net_caps_garbled.spice]
}
must_fail "missing netlist" { net_caps::read_capacitors [file join $root tests cases no_such.spice] }

# the command line prints femtofarads and exits 2 on a garbled netlist
set output [exec tclsh [file join $root layout net_caps.tcl] [file join $root tests cases net_caps.spice] A -- A B]
check "command prints A_ff = 14.0" {[string match "*A_ff = 14.0*" $output]}
check "command prints A_B_ff = 4.000" {[string match "*A_B_ff = 4.000*" $output]}
check "command fails on a garbled netlist" {[catch {exec tclsh [file join $root layout net_caps.tcl] \
    [file join $root tests cases net_caps_garbled.spice] A}]}

puts "net_caps: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
