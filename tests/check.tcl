# Pass and fail counting shared by the test scripts

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAILED $name"
    }
}

proc must_fail {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} {
        incr passed
    } else {
        incr failed
        puts "FAILED $name: no error"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A simulator-like record: a header line of column names, then one line of numbers a row
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names { }]"
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
}
