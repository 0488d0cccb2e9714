#!/usr/bin/env tclsh
# Plots of the datasheet, drawn by gnuplot
#
# usage: tclsh doc/plots.tcl gain RUN_FOLDER RUN_NAME PNG
#        tclsh doc/plots.tcl if_response RUN_FOLDER RUN_NAME PNG
#        tclsh doc/plots.tcl spectrum FILE SOURCE_NAME PNG

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval plots {
    variable terminal {set terminal pngcairo size 640,400 font "sans,9" noenhanced}
}

# conv_gain at every corner of the run, with the row's lower limit
proc plots::gain_data {run} {
    set name [file tail [file normalize $run]]
    set configuration [datasheet::read_configuration [file join $datasheet::root signoff $name.toml]]
    set row {}
    foreach candidate [dict get $configuration rows] {
        if {[dict get $candidate name] eq "conv_gain"} {
            set row $candidate
        }
    }
    if {$row eq "" || ![dict exists $row min]} {
        error "the configuration of $name has no conv_gain row with a lower limit"
    }
    set values [datasheet::read_values [file join $run spec values.csv]]
    set points {}
    foreach corner [dict get $configuration corners] {
        set found {}
        foreach entry $values {
            lassign $entry entryRow where value
            if {$entryRow eq "conv_gain" && $where eq $corner} {
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            error "[file join $run spec values.csv] has [llength $found] conv_gain values at $corner, not one"
        }
        lappend points $corner [lindex $found 0]
    }
    return [list $points [dict get $row min]]
}

# The converted IF response of the ifbw bench: the gain at each tone against its IF in MHz, and
# bw_mhz, from the bench's one corner in the run
proc plots::if_response_data {run} {
    set folders [lsort [glob -nocomplain -directory [file join $run spec ifbw] -type d *]]
    if {[llength $folders] != 1} {
        error "[file join $run spec ifbw] holds [llength $folders] runs of the ifbw bench, not one"
    }
    set folder [lindex $folders 0]
    set figures [sample_figures [file join $folder post.log]]
    set points {}
    dict for {name value} $figures {
        if {[regexp {^gain_([0-9p]+)mhz_db$} $name -> label]} {
            lappend points [list [string map {p .} $label] $value]
        }
    }
    if {[llength $points] < 2} {
        error "[file join $folder post.log] gives [llength $points] tone gains, a response needs two or more"
    }
    if {![dict exists $figures bw_mhz]} {
        error "[file join $folder post.log] gives no bw_mhz"
    }
    return [list [file tail $folder] [lsort -real -index 0 $points] [dict get $figures bw_mhz]]
}

# Lines "frequency_mhz level_dbv", with # comments. Frequencies must rise.
proc plots::read_spectrum {path} {
    set lines [split [datasheet::read_text $path spectrum] \n]
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$number: expected frequency_mhz level_dbv: $line"
        }
        lassign $fields frequency level
        foreach value $fields {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "$path:$number: not a number: $value"
            }
        }
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
            error "$path:$number: frequency $frequency does not rise"
        }
        lappend points [list $frequency $level]
    }
    if {[llength $points] < 2} {
        error "$path holds [llength $points] points, a spectrum needs two or more"
    }
    return $points
}

# gnuplot reads its strings in double quotes
proc plots::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plots::draw {name output script data} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set folder [file join $datasheet::root build plots]
    file mkdir $folder
    set dataPath [file join $folder $name.dat]
    set scriptPath [file join $folder $name.gp]
    set channel [open $dataPath w]
    puts -nonewline $channel $data
    close $channel
    set channel [open $scriptPath w]
    puts $channel [string map [list @data [quoted $dataPath] @output [quoted $output]] $script]
    close $channel

    file delete $output
    # A warning from gnuplot (a skipped data file, an empty range) fails the plot as well,
    # because gnuplot still writes a PNG after most of them.
    if {[catch {exec gnuplot $scriptPath 2>@1} message] || [string trim $message] ne ""} {
        file delete $output
        error "gnuplot on $scriptPath: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
}

proc plots::gain {run runName output} {
    variable terminal
    lassign [gain_data $run] points limit
    set data ""
    set index 0
    foreach {corner value} $points {
        append data "$index $corner $value\n"
        incr index
    }
    set script "$terminal
set output @output
set title [quoted "Conversion gain at the RF balun primary, $runName"]
set ylabel \"conversion gain (dB)\"
set yrange \[0:[expr {max(20, 5 * ceil([tcl::mathfunc::max {*}[dict values $points]] / 5.0 + 0.5))}]\]
set xrange \[-0.6:[expr {$index - 0.4}]\]
set grid ytics
set key top left
set style fill solid 0.6 border -1
set boxwidth 0.5
plot @data using 1:3:xtic(2) with boxes lc rgb \"#3a6ea5\" title \"conv_gain\", \\
     \"\" using 1:3:(sprintf(\"%.2f\", \$3)) with labels offset 0,0.8 notitle, \\
     $limit with lines dt 2 lw 2 lc rgb \"#c03030\" title \"limit, $limit dB\""
    draw conv_gain $output $script $data
}

proc plots::if_response {run runName output} {
    variable terminal
    lassign [if_response_data $run] corner points bandwidth
    set data ""
    foreach point $points {
        append data "[join $point { }]\n"
    }
    lassign [lindex $points 0] lowest reference
    set flat [expr {$reference - 3.0}]
    set limit {}
    foreach row [dict get [datasheet::read_configuration [file join $datasheet::root signoff downconv.toml]] rows] {
        if {[dict get $row name] eq "if_bandwidth" && [dict exists $row min]} {
            set limit [dict get $row min]
        }
    }
    if {$limit eq ""} {
        error "signoff/downconv.toml has no if_bandwidth row with a lower limit"
    }
    set gains [lsort -real [lmap point $points {lindex $point 1}]]
    set bottom [expr {floor([lindex $gains 0]) - 2}]
    set top [expr {ceil([lindex $gains end]) + 2}]
    set script "$terminal
set output @output
set title [quoted "Converted IF response at $corner, $runName"]
set xlabel \"IF (MHz)\"
set ylabel \"conversion gain (dB)\"
set xrange \[0:[expr {10 * ceil([lindex $points end 0] / 10.0 + 1)}]\]
set yrange \[$bottom:$top\]
set grid
set key bottom left
set arrow from $limit,$bottom to $limit,$top nohead dt 2 lw 2 lc rgb \"#c03030\"
set arrow from $bandwidth,$bottom to $bandwidth,$top nohead dt 3 lw 1 lc rgb \"#3a6ea5\"
set label \"if_bandwidth stretch row, $limit MHz \" at $limit,[expr {$top - 0.5}] right tc rgb \"#c03030\"
plot @data using 1:2 with linespoints pt 7 ps 1 lw 2 lc rgb \"#3a6ea5\" title \"gain at each converted tone\", \\
     \"\" using 1:2:(sprintf(\"%.2f\", \$2)) with labels offset 0,1 notitle, \\
     $flat with lines dt 3 lw 1 lc rgb \"#606060\" title \"3 dB below the value at [datasheet::number $lowest] MHz, crossed at [datasheet::number $bandwidth] MHz\""
    draw if_response $output $script $data
}

proc plots::spectrum {path sourceName output} {
    variable terminal
    set points [read_spectrum $path]
    set data ""
    foreach point $points {
        append data "[join $point { }]\n"
    }
    set levels [lsort -real [lmap point $points {lindex $point 1}]]

    # IM3 of tones at LO + 40 and 41 MHz, marked where the spectrum has points near them
    set labels ""
    foreach frequency {39 42} {
        set near {}
        foreach point $points {
            if {abs([lindex $point 0] - $frequency) <= 0.2} {
                lappend near [lindex $point 1]
            }
        }
        if {[llength $near] > 0} {
            append labels "set label \"IM3\" at $frequency,[expr {[tcl::mathfunc::max {*}$near] + 6}] center\n"
        }
    }
    set markers [expr {[llength $points] <= 200 ? ", \\\n     \"\" using 1:2 with points pt 7 ps 0.5 lc rgb \"#3a6ea5\" notitle" : ""}]
    # each bin a line from the floor of the plot
    set bottom [expr {10 * floor([lindex $levels 0] / 10.0) - 10}]
    set script "$terminal
set output @output
set title [quoted "Two-tone spectrum at the IF, $sourceName"]
set xlabel \"frequency (MHz)\"
set ylabel \"level (dBV)\"
set yrange \[$bottom:[expr {10 * ceil([lindex $levels end] / 10.0) + 10}]\]
set grid
set key top right
${labels}plot @data using 1:($bottom):(0):(\$2 - ($bottom)) with vectors nohead lw 2 lc rgb \"#3a6ea5\" title \"IF spectrum, 1 MHz bins\"$markers"
    draw two_tone_spectrum $output $script $data
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv plot input name output
    if {[llength $argv] != 4 || $plot ni {gain if_response spectrum} || $name eq ""} {
        puts stderr "usage: tclsh doc/plots.tcl gain|if_response|spectrum INPUT NAME PNG"
        exit 2
    }
    if {[catch {plots::$plot $input $name $output} message]} {
        puts stderr "plots: $message"
        exit 1
    }
    puts "wrote $output"
}
