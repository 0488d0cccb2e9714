#!/usr/bin/env tclsh
# Spread of bench figures over the mismatch samples of one run
#
# usage: tclsh meas/spread.tcl RUN_FOLDER FIGURE [FIGURE ...]
#
# RUN_FOLDER holds one folder for each sample, each with the post.log that the bench's script
# wrote ("name = value" lines). Every sample must give every figure.

proc sample_figures {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set figures {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value} {
                close $channel
                error "$path: $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

# mean, sample standard deviation, least and greatest, with the samples that gave the extremes
proc spread {samples values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two samples or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set least [lindex $samples 0]
    set greatest [lindex $samples 0]
    set low [lindex $values 0]
    set high [lindex $values 0]
    foreach sample $samples value $values {
        if {$value < $low} {
            set low $value
            set least $sample
        }
        if {$value > $high} {
            set high $value
            set greatest $sample
        }
    }
    return [list $mean $sigma $low $least $high $greatest]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set names [lassign $argv folder]
    if {$folder eq "" || [llength $names] == 0} {
        error "usage: spread.tcl RUN_FOLDER FIGURE \[FIGURE ...\]"
    }
    set runs [lsort -dictionary [glob -nocomplain -directory $folder -type d *]]
    if {[llength $runs] == 0} {
        error "no sample folders in $folder"
    }
    set samples {}
    set table {}
    foreach run $runs {
        lappend samples [file tail $run]
        dict set table [file tail $run] [sample_figures [file join $run post.log]]
    }
    puts [format "%-28s %10s %10s %10s %-22s %10s %s" figure mean sigma least "" greatest ""]
    foreach name $names {
        set values {}
        foreach sample $samples {
            if {![dict exists $table $sample $name]} {
                error "$sample gave no $name"
            }
            lappend values [dict get $table $sample $name]
        }
        lassign [spread $samples $values] mean sigma low least high greatest
        puts [format "%-28s %10.4g %10.4g %10.4g %-22s %10.4g %s" $name $mean $sigma $low $least $high $greatest]
    }
}
