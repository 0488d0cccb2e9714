# Helpers shared by the bench scripts

proc run_directory {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR does not name a run folder"
    }
    return $env(SIGNOFF_DIR)
}

# Supply of the run's corner; vddd follows the analog supply at every corner
proc supply {name} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set key SIGNOFF_[string toupper $name]
    if {[info exists env($key)] && [string is double -strict $env($key)]} {
        return $env($key)
    }
    if {$name eq "vdd"} {
        return $env(SIGNOFF_VDD)
    }
    error "$key is not set"
}

proc figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# First time after the start of the record that values cross level in one direction
proc crossing {times values level direction} {
    set previousTime {}
    set previousValue {}
    foreach t $times v $values {
        if {$previousTime ne ""} {
            set rising [expr {$previousValue < $level && $v >= $level}]
            set falling [expr {$previousValue > $level && $v <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$previousTime + ($level - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
            }
        }
        set previousTime $t
        set previousValue $v
    }
    error "no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of $level"
}
