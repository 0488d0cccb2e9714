#!/usr/bin/env tclsh
# Known-answer tests of the logic bench's log reading

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests logic logic.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]

check "two mismatches read as 2" {[logic::count [file join $cases logic_clean.log] wake_seq_tb errors] == 2}
must_fail "run stopped before its last line" { logic::count [file join $cases logic_stopped.log] wake_seq_tb errors }
must_fail "garbled count" { logic::count [file join $cases logic_garbled.log] wake_seq_tb errors }
must_fail "count printed twice" { logic::count [file join $cases logic_twice.log] wake_seq_tb errors }
must_fail "finished without a check" { logic::count [file join $cases logic_unchecked.log] wake_seq_tb errors }
must_fail "last line of another bench" { logic::count [file join $cases logic_clean.log] wake_seq_reset_tb errors }
must_fail "figure not printed" { logic::count [file join $cases logic_clean.log] wake_seq_tb unknown_outputs }
must_fail "missing log" { logic::count [file join $cases no_such.log] wake_seq_tb errors }

puts "logic output tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
