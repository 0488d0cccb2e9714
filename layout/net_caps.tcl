#!/usr/bin/env tclsh
# Wiring capacitance of named nets, and the coupling between pairs of them, in an extracted netlist
#
#   tclsh layout/net_caps.tcl NETLIST NET ... [-- NET NET ...]
#
# The nets before -- get their total capacitance (every C line that touches the net, to any
# other net), the nets after it are taken in pairs and get the capacitance between the two.

namespace eval net_caps {}

# C lines of a SPICE netlist as {first second farads}; a C line that does not parse is an error
proc net_caps::read_capacitors {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set capacitors {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnu]?)\s*$} $line -> first second value scale] \
                || ![string is double -strict $value]} {
            error "unparsed capacitor line: $line"
        }
        set factor [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $scale]
        lappend capacitors [list $first $second [expr {$value * $factor}]]
    }
    if {![llength $capacitors]} {
        error "$path holds no capacitor"
    }
    return $capacitors
}

proc net_caps::total {capacitors net} {
    set sum 0.0
    set found 0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {$first eq $net || $second eq $net} {
            set sum [expr {$sum + $value}]
            set found 1
        }
    }
    if {!$found} {
        error "no capacitor touches net $net"
    }
    return $sum
}

proc net_caps::between {capacitors one other} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {($first eq $one && $second eq $other) || ($first eq $other && $second eq $one)} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh layout/net_caps.tcl NETLIST NET ... \[-- NET NET ...\]"
        exit 2
    }
    set separator [lsearch -exact $argv --]
    set totals [expr {$separator < 0 ? [lrange $argv 1 end] : [lrange $argv 1 [expr {$separator - 1}]]}]
    set pairs [expr {$separator < 0 ? {} : [lrange $argv [expr {$separator + 1}] end]}]
    if {[llength $pairs] % 2} {
        puts stderr "nets after -- go in pairs"
        exit 2
    }
    if {[catch {
        set capacitors [net_caps::read_capacitors [lindex $argv 0]]
        foreach net $totals {
            puts [format "%s_ff = %.1f" $net [expr {1e15 * [net_caps::total $capacitors $net]}]]
        }
        foreach {one other} $pairs {
            puts [format "%s_%s_ff = %.3f" $one $other [expr {1e15 * [net_caps::between $capacitors $one $other]}]]
        }
    } message]} {
        puts stderr $message
        exit 2
    }
}
