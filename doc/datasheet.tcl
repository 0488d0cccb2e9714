#!/usr/bin/env tclsh
# Figure tables of the datasheet from a sign-off run
#
# usage: tclsh doc/datasheet.tcl ?-core CORE_RUN? ?-output FILE? RUN_FOLDER RUN_NAME

source [file join [file dirname [file dirname [file normalize [info script]]]] meas spread.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Where each bench's figures come from. A figure of its own overrides its bench, because
    # conv also steps the two balun models on their own.
    variable sources {
        conv.rf_balun_sign  "balun model"
        conv.lo_balun_sign  "balun model"
        conv                "extracted core"
        chirp               "extracted core"
        iso                 "extracted core"
        idd_on              "extracted core"
        idd_pd              "extracted core"
        wake                "extracted core"
        clamp               "extracted core"
        core                "extracted core"
        noise               "held phase, estimate"
        ifbw                "extracted core"
        loop                "held phase"
        start               "schematic"
        swing               "schematic"
        balun               "balun model"
        model               "model"
        logic               "logic simulation"
        flow                "OpenROAD flow"
    }

    variable labels {
        conv_gain                  "conversion gain at the RF balun primary, dB"
        lo_rf_isolation            "LO to RF isolation, dB"
        lo_rf_isolation_mismatch   "LO to RF isolation over 30 mismatch seeds, dB"
        iip3                       "in-band IIP3 per tone, dBm"
        idd_on                     "enabled supply current, LO running, mA"
        idd_pd                     "power-down supply current, µA"
        wake_clamp                 "clamp release after enable, ns"
        wake_cm                    "IF common-mode error 1 µs after enable, mV"
        wake_bias                  "supply current error 1 µs after enable, %"
        nf_dsb                     "DSB noise figure, estimate, dB"
        if_bandwidth               "IF −3 dB bandwidth, converted tones, MHz"
        function_chirp             "chirp beat frequency error, %"
        function_polarity          "IF phase against the ring's RF and LO, °"
        tia_dm_stability           "TIA differential phase margin, °"
        tia_cm_stability           "TIA common-mode phase margin, °"
        bias_startup               "bias start-up to 2 %, ns"
        model_agreement            "model gain against transistors, dB"
        logic_bench                "sequencer logic bench, mismatches"
        logic_reset                "unknown outputs after reset"
        flow_routed                "sequencer route violations"
        flow_setup                 "sequencer setup slack, ns"
        flow_hold                  "sequencer hold slack, ns"
        release_clocks_conv        "clamp release, LO running, clocks of 20 ns"
        release_clocks_wake        "clamp release, LO idle, clocks of 20 ns"
        release_bias_conv          "supply current error at release, LO running, %"
        release_cm_conv            "IF common-mode error at release, LO running, mV"
        release_bias_wake          "supply current error at release, LO idle, %"
        release_cm_wake            "IF common-mode error at release, LO idle, mV"
        clamp_hold                 "open IF over clamped IF, current into the TIA, dB"
        clamp_hold_conv            "settled IF over clamped IF, LO running, dB"
        lo_path_sign               "sign of the CML step"
        rf_balun_sign              "sign of the RF balun model"
        lo_balun_sign              "sign of the LO balun model"
        chirp_sideband             "fRF − fLO at the ring in the chirp, MHz"
        injector_off               "start-up injector current after settling, µA"
        gate_overdrive             "peak switch gate overdrive, V"
        rf_balun_coupling          "RF balun model coupling"
        lo_balun_coupling          "LO balun model coupling"
        rf_balun_q                 "RF balun model primary Q"
        rf_balun_q_secondary       "RF balun model secondary Q"
        lo_balun_q                 "LO balun model primary Q"
        lo_balun_q_secondary       "LO balun model secondary Q"
        held_gain_agreement        "held-phase gain from the ring's RF pins against conversion, dB"
        noise_gain_agreement       "OTA noise gain, held copy against running ring, dB"
        operating_point_loop       "transient-op fallbacks of loop"
        operating_point_iso        "transient-op fallbacks of iso"
        swing_loop_stability       "CML swing-reference loop phase margin, °"
        wake_settled_cm            "settled IF common mode against VDDA/3, mV"
        model_phase_agreement      "model IF phase against the transistors', °"
        model_sign                 "model IF sign against the transistors', °"
        model_iip3_agreement       "model IIP3 against the transistors', same tones, dB"
        core_gain                  "core's conversion gain from the enabled state, dB"
        core_polarity              "IF phase against the ring's RF and LO, °"
    }
}

# A TOML string, number, boolean or list of strings, as in the sign-off configurations
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        foreach item [split $body ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            lappend items [toml_value $item $where]
        }
        return $items
    }
    error "$where: cannot read the value $text"
}

# The text of a file that a table or plot is made from; a missing one stops the generator
proc datasheet::read_text {path what} {
    if {![file readable $path]} {
        error "missing $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Corners and [[spec]] rows of a configuration, an included file first
proc datasheet::read_configuration {path} {
    variable root
    set lines [split [read_text $path configuration] \n]

    set corners {}
    set rows {}
    set block ""
    set entry {}
    set number 0
    foreach line [concat $lines [list {[end]}]] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> heading]} {
            if {$block eq "spec"} {
                foreach key {name figure about} {
                    if {![dict exists $entry $key]} {
                        error "$where: a \[\[spec\]\] above has no $key"
                    }
                }
                dict set entry file $path
                lappend rows $entry
            } elseif {$block eq "corner"} {
                lappend corners [dict get $entry name]
            }
            set block $heading
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            error "$where: cannot read the line $line"
        }
        if {$block eq "" && $key eq "include"} {
            set included [read_configuration [file join $root [toml_value $text $where]]]
            lappend corners {*}[dict get $included corners]
            lappend rows {*}[dict get $included rows]
        } elseif {$block eq "spec"} {
            dict set entry $key [toml_value $text $where]
        } elseif {$block eq "corner" && $key eq "name"} {
            dict set entry name [toml_value $text $where]
        }
    }
    return [dict create corners $corners rows $rows]
}

# values.csv of a run: a list of {row where value unit}
proc datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path record] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: expected 5 fields, got [llength $fields]: $line"
        }
        lassign $fields row where value unit
        if {$row eq "" || $where eq ""} {
            error "$path:$number: no row or corner: $line"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$path:$number: $row is not a number: $value"
        }
        lappend values [list $row $where $value $unit]
    }
    return $values
}

# table.md of a run: its status for each row, keyed by the row's description
proc datasheet::read_status {path} {
    set lines [split [string trimright [read_text $path record] \n] \n]
    if {![string match "| Row | Limit | Worst | *| Status |" [lindex $lines 0]]} {
        error "$path: unexpected header [lindex $lines 0]"
    }
    set status {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\| (.*) \|$} $line -> body]} {
            error "$path:$number: not a table line: $line"
        }
        set fields [split [string map [list " | " \x1f] $body] \x1f]
        if {[llength $fields] != 8} {
            error "$path:$number: expected 8 fields, got [llength $fields]"
        }
        set about [lindex $fields 0]
        if {[dict exists $status $about]} {
            error "$path:$number: two rows read $about"
        }
        dict set status $about [string trim [lindex $fields 7]]
    }
    return $status
}

# The netlist that signoff names in its status follows the configuration, not the bench, so
# it is dropped and the bench's own source is printed beside it instead.
proc datasheet::status_text {status} {
    regsub { on the (schematic|layout)} $status {} status
    if {$status eq "not measured"} {
        return "not run"
    }
    return $status
}

proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$value == round($value) && $magnitude < 1e6 || $magnitude >= 1000} {
        set text [format %.0f $value]
    } elseif {$magnitude < 1e-3} {
        set text [format %.2e $value]
    } else {
        set text [format %#.4g $value]
    }
    return [string map {- −} $text]
}

proc datasheet::limit {row} {
    set min [expr {[dict exists $row min] ? [number [dict get $row min]] : ""}]
    set max [expr {[dict exists $row max] ? [number [dict get $row max]] : ""}]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    }
    if {$min ne ""} {
        return "≥ $min"
    }
    if {$max ne ""} {
        return "≤ $max"
    }
    error "row [dict get $row name] has no limit"
}

proc datasheet::source {row} {
    variable sources
    set figure [dict get $row figure]
    if {[dict exists $sources $figure]} {
        return [dict get $sources $figure]
    }
    set bench [lindex [split $figure .] 0]
    if {![dict exists $sources $bench]} {
        error "no source is given for the bench $bench of row [dict get $row name]"
    }
    return [dict get $sources $bench]
}

# One cell a corner. Mismatch samples print the least for a lower limit, the greatest for an
# upper one and both for a range. A corner that the row does not ask for prints a dash.
proc datasheet::corner_cells {row corners values} {
    set name [dict get $row name]
    set asked [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
    set cells {}
    foreach corner $corners {
        if {$corner ni $asked} {
            lappend cells –
            continue
        }
        set nominal {}
        set samples {}
        foreach entry $values {
            lassign $entry entryRow where value
            if {$entryRow ne $name} {
                continue
            }
            if {$where eq $corner} {
                lappend nominal $value
            } elseif {[regexp {^(\S+) sample [0-9]+$} $where -> sampled] && $sampled eq $corner} {
                lappend samples $value
            }
        }
        if {[llength $nominal] > 1} {
            error "row $name has [llength $nominal] values at $corner"
        }
        if {[llength $samples] > 0} {
            set samples [lsort -real $samples]
            set count [llength $samples]
            if {[dict exists $row min] && ![dict exists $row max]} {
                lappend cells "[number [lindex $samples 0]] (least of $count)"
            } elseif {[dict exists $row max] && ![dict exists $row min]} {
                lappend cells "[number [lindex $samples end]] (greatest of $count)"
            } else {
                lappend cells "[number [lindex $samples 0]] to [number [lindex $samples end]] ($count)"
            }
        } elseif {[llength $nominal] == 1} {
            lappend cells [number [lindex $nominal 0]]
        } else {
            lappend cells "not run"
        }
    }
    return $cells
}

# Every value must belong to a row and a corner of the configuration, so that a run of another
# configuration, or an unexpected corner, stops the generator instead of dropping out.
proc datasheet::check_values {configuration values path} {
    set names {}
    foreach row [dict get $configuration rows] {
        lappend names [dict get $row name]
    }
    foreach entry $values {
        lassign $entry row where
        if {$row ni $names} {
            error "$path: row $row is not in the configuration"
        }
        regsub { sample [0-9]+$} $where {} corner
        if {$corner ni [dict get $configuration corners]} {
            error "$path: row $row has a value at $where, which is no corner of the configuration"
        }
    }
}

# An RST simple table under a table directive, each column as wide as its widest cell
proc datasheet::simple_table {title header lines} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach line $lines {
        set column 0
        foreach cell $line {
            if {[string length $cell] > [lindex $widths $column]} {
                lset widths $column [string length $cell]
            }
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule "   [join $rule { }]\n"
    set text ".. table:: $title\n\n$rule[table_line $header $widths]$rule"
    foreach line $lines {
        append text [table_line $line $widths]
    }
    return "$text$rule\n"
}

proc datasheet::table_line {cells widths} {
    set padded {}
    foreach cell $cells width $widths {
        lappend padded [format "%-*s" $width $cell]
    }
    return "   [string trimright [join $padded { }]]\n"
}

proc datasheet::table {title corners rows values status} {
    variable labels
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set label [expr {[dict exists $labels $name] ? [dict get $labels $name] : [dict get $row about]}]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set measured [expr {[lsearch -exact -index 0 $values $name] >= 0}]
        set about [dict get $row about]
        if {[dict exists $status $about]} {
            set state [status_text [dict get $status $about]]
        } elseif {$measured} {
            error "the run's table.md has no status for row $name"
        } else {
            set state "not run"
        }
        lappend lines [list "``$name``[expr {$stretch ? " (stretch)" : ""}]" $label [limit $row] \
            {*}[corner_cells $row $corners $values] [source $row] $state]
    }
    return [simple_table $title [list Row Figure Limit {*}$corners Source Status] $lines]
}

proc datasheet::core_area {path} {
    set report [read_text $path report]
    if {![regexp {"rx_core\.area_um2":\s*([-+0-9.eE]+)} $report -> area] || ![string is double -strict $area]} {
        error "$path: no figure rx_core.area_um2"
    }
    return $area
}

# untrimmed IF offset over the mismatch samples of the iso bench at typical
proc datasheet::offset {folder} {
    set runs [lsort -dictionary [glob -nocomplain -directory [file join $folder spec iso] -type d tt_sample_*]]
    if {[llength $runs] == 0} {
        return {}
    }
    set values {}
    foreach run $runs {
        set figures [sample_figures [file join $run post.log]]
        if {![dict exists $figures if_offset_mv]} {
            error "[file join $run post.log] gives no if_offset_mv"
        }
        lappend values [dict get $figures if_offset_mv]
    }
    lassign [spread $runs $values] mean sigma
    return [list $mean $sigma [llength $values]]
}

proc datasheet::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc datasheet::write {run core runName output} {
    variable root
    set name [file tail [file normalize $run]]
    set configuration [read_configuration [file join $root signoff $name.toml]]
    set coreConfiguration [read_configuration [file join $root signoff [file tail [file normalize $core]].toml]]

    set values [read_values [file join $run spec values.csv]]
    check_values $configuration $values [file join $run spec values.csv]
    set status [read_status [file join $run spec table.md]]
    set coreValues [read_values [file join $core spec values.csv]]
    check_values $coreConfiguration $coreValues [file join $core spec values.csv]
    set coreStatus [read_status [file join $core spec table.md]]

    set locked {}
    set own {}
    foreach row [dict get $configuration rows] {
        if {[string match *.limits.toml [dict get $row file]]} {
            lappend locked $row
        } else {
            lappend own $row
        }
    }
    if {[llength $locked] == 0} {
        error "the configuration of $name includes no locked rows"
    }
    set corners [dict get $configuration corners]

    set text ".. Generated by doc/datasheet.tcl from [relative $run] and [relative $core] ($runName). Do not edit, run make datasheet.\n\n"
    append text [table "Rows of the specification, $runName" $corners $locked $values $status]
    append text [table "Further rows of the project, $runName" $corners $own $values $status]
    append text [table "The core on its own, $runName" [dict get $coreConfiguration corners] \
        [dict get $coreConfiguration rows] $coreValues $coreStatus]

    set area [core_area [file join $core report.json]]
    set offset [offset $run]
    set lines [list [list "area of the drawn core (``rx_core.area_um2``), µm²" [format %.0f $area] layout]]
    if {[llength $offset] == 0} {
        lappend lines [list "untrimmed IF offset at tt over the mismatch seeds of iso, mV" "not run" "extracted core"]
    } else {
        lassign $offset mean sigma count
        lappend lines [list "untrimmed IF offset at tt, mean over $count fixed seeds of iso, mV" \
            [format %.1f $mean] "extracted core"]
        lappend lines [list "untrimmed IF offset at tt, sigma over the same seeds, mV" \
            [format %.1f $sigma] "extracted core"]
    }
    append text [simple_table "Area and offset, $runName" {Figure Value Source} $lines]

    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set output [file join $datasheet::root doc datasheet_figures.rst]
    set core ""
    set arguments {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set argument [lindex $argv $i]
        switch -- $argument {
            -output { set output [lindex $argv [incr i]] }
            -core { set core [lindex $argv [incr i]] }
            default { lappend arguments $argument }
        }
    }
    if {[llength $arguments] != 2 || [lindex $arguments 1] eq ""} {
        puts stderr "usage: tclsh doc/datasheet.tcl ?-core CORE_RUN? ?-output FILE? RUN_FOLDER RUN_NAME"
        exit 2
    }
    lassign $arguments run runName
    if {$core eq ""} {
        set core [file join [file dirname [file normalize $run]] rx_core]
    }
    if {[catch {datasheet::write $run $core $runName $output} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "wrote $output"
}
