#!/usr/bin/env tclsh
# Wake-up sequencer through the stock ORFS flow, from an empty work folder

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow.tcl: FLOW_HOME does not point at an ORFS flow"
    exit 1
}

file delete -force $work
file mkdir $work

# The flow runs in the work folder, because some of its steps leave files in the
# current directory. yosys-abc needs a writable TMPDIR.
cd $work
set env(TMPDIR) /tmp
set log [file join $work flow.log]
set start [clock seconds]

set status [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work \
        all >& $log
} message]
set seconds [expr {[clock seconds] - $start}]

# the finished flow's results
set results [file join $work results ihp-sg13g2 wake_seq base]
set missing {}
foreach name {6_final.odb 6_final.gds 6_final.v 6_final.sdc} {
    if {![file exists [file join $results $name]]} {
        lappend missing $name
    }
}
foreach report {reports/ihp-sg13g2/wake_seq/base/6_finish.rpt logs/ihp-sg13g2/wake_seq/base/6_report.log} {
    if {![file exists [file join $work $report]]} {
        lappend missing [file tail $report]
    }
}

if {$status || [llength $missing]} {
    if {[file exists $log]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts [join [lrange $lines end-29 end] \n]
    }
    if {$status} {
        puts "flow.tcl: the flow stopped after $seconds s: [lindex [split $message \n] end]"
    }
    if {[llength $missing]} {
        puts "flow.tcl: missing [join $missing {, }]"
    }
    exit 1
}

puts "flow.tcl: the flow finished in $seconds s, log in $log"
