#!/usr/bin/env tclsh
# Known-answer tests of the operating-point check

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas operating_point.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]

check "source stepping is a true operating point" {[operating_point::fallbacks [file join $cases op_clean.log]] == 0}
check "two fallbacks in three analyses" {[operating_point::fallbacks [file join $cases op_fallback.log]] == 2}
must_fail "log of a run that stopped" { operating_point::fallbacks [file join $cases op_stopped.log] }
must_fail "missing log" { operating_point::fallbacks [file join $cases no_such.log] }

puts "operating point tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
