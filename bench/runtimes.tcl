#!/usr/bin/env tclsh
# Wall time of every bench run of a sign-off run, from its run folder's file times: the deck to its
# log, or for a command bench the header that signoff writes first to the command's log

set folder [lindex $argv 0]
set runs [lsort [glob -nocomplain -directory $folder -type d spec/*/*]]
if {[llength $runs] == 0} {
    puts stderr "no bench runs under $folder/spec"
    exit 1
}
puts [format "%-10s %-16s %8s" bench corner seconds]
foreach run $runs {
    set deck [file join $run run.sp]
    set log [file join $run run.log]
    if {![file exists $deck] && [file exists [file join $run command.log]]} {
        set deck [file join $run header.spice]
        set log [file join $run command.log]
    }
    if {![file exists $deck] || ![file exists $log]} {
        puts [format "%-10s %-16s %8s" [file tail [file dirname $run]] [file tail $run] "no log"]
        continue
    }
    puts [format "%-10s %-16s %8d" [file tail [file dirname $run]] [file tail $run] \
        [expr {[file mtime $log] - [file mtime $deck]}]]
}
