#!/usr/bin/env tclsh
# Known-answer tests of the flow's figure reader

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]
source [file join $root tests check.tcl]

proc case {name} {
    figures::read_file [file join $::root tests cases $name]
}

set routeLog [case flow_route.log]
set drcReport [case flow_route_drc.rpt]
set finish [case flow_finish.rpt]

# route violations
check "clean route" {[figures::route_violations $routeLog ""] == 0}
check "two violations listed" {[figures::route_violations [string map {"= 0." "= 2."} $routeLog] $drcReport] == 2}
must_fail "count against the report" {figures::route_violations $routeLog $drcReport}
must_fail "route not completed" {figures::route_violations [case flow_route_unfinished.log] ""}
must_fail "no count" {figures::route_violations "\[INFO DRT-0198\] Complete detail routing." ""}
must_fail "missing log" {figures::read_file [file join $root tests cases flow_absent.log]}

# slacks
lassign [figures::slacks $finish] setup hold
check "setup slack" {$setup == 5.08}
check "hold slack" {$hold == 0.10}
lassign [figures::slacks [string map {"0.10   slack (MET)" "-0.03   slack (VIOLATED)"} $finish]] setup hold
check "negative hold slack" {$hold == -0.03}
must_fail "no hold section" {figures::slacks [string map {"path_delay min" "path_delay minimum"} $finish]}
must_fail "no worst slack" {figures::slacks [string map {"worst slack max 5.08" ""} $finish]}
must_fail "worst slack disagrees" {figures::slacks [string map {"worst slack max 5.08" "worst slack max 4.00"} $finish]}
must_fail "unreadable slack" {figures::slacks [string map {"0.10   slack (MET)" "n/a   slack (MET)"} $finish]}
must_fail "path without slack" {figures::slacks [string map {"14.71   slack (MET)" ""} $finish]}
must_fail "typical corner" {figures::slacks [string map {"Corner: fast" "Corner: typical"} $finish]}
must_fail "no paths" {figures::slacks [regsub -all {Startpoint:[^\n]*\n} $finish ""]}

puts "flow figures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
