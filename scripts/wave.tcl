# Waveform reading and crossings

namespace eval wave {
    variable tool [file rootname [file tail $::argv0]]
}

# Report an error and stop without a figure
proc wave::fail {message} {
    variable tool
    puts stderr "$tool: error: $message"
    exit 1
}

proc wave::note {message} {
    variable tool
    puts "$tool: $message"
}

# Find the run folder from the argument or from signoff
proc wave::run_folder {arguments} {
    if {[llength $arguments] > 1} {
        fail "usage: tclsh [info script] ?RUN_FOLDER?"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        fail "no run folder given and SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $folder]} {
        fail "run folder $folder does not exist"
    }
    return $folder
}

# Read a whitespace table with a header of column names. Returns a dict
# from each wanted column to its list of values.
proc wave::read_table {path wanted minimum_rows} {
    set name [file tail $path]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    # Parse the header
    set header {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $header] == 0} {
        fail "$name is empty"
    }
    set positions {}
    foreach column $wanted {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            fail "$name has no column $column (header: $header)"
        }
        dict set positions $column $position
    }

    # Parse the rows
    set table {}
    foreach column $wanted {
        dict set table $column {}
    }
    set rows 0
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$name line $line_number has [llength $fields] fields, the header has [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$name line $line_number: cannot parse '$field'"
            }
        }
        foreach column $wanted {
            dict lappend table $column [expr {double([lindex $fields [dict get $positions $column]])}]
        }
        incr rows
    }
    if {$rows < $minimum_rows} {
        fail "$name has $rows rows, at least $minimum_rows are needed"
    }
    note "read $name ($rows rows)"
    return $table
}

# Check that time never runs backwards
proc wave::check_time {name times} {
    set last -Inf
    foreach time $times {
        if {$time < $last} {
            fail "$name: time runs backwards at $time s"
        }
        set last $time
    }
}

proc wave::maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Logic threshold of a control: half its largest value
proc wave::threshold {name column values} {
    set top [maximum $values]
    if {$top <= 0} {
        fail "$name: $column never switches (largest value $top)"
    }
    return [expr {$top / 2.0}]
}

# Times at which values cross level in one direction (rise or fall),
# interpolated linearly, from time start on
proc wave::crossings {times values level direction {start -Inf}} {
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            if {$at >= $start} {
                lappend found $at
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# First crossing, or a failure naming the control
proc wave::first_crossing {name column times values level direction {start -Inf}} {
    set found [crossings $times $values $level $direction $start]
    if {[llength $found] == 0} {
        fail "$name: $column never [expr {$direction eq "rise" ? "rises" : "falls"}]"
    }
    return [lindex $found 0]
}

# Value at time, interpolated linearly
proc wave::value_at {times values at} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$at < $first || $at > $last} {
        fail "time $at s lies outside the waveform ($first to $last s)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time_low [lindex $times $low]
    set time_high [lindex $times $high]
    set value_low [lindex $values $low]
    set value_high [lindex $values $high]
    if {$time_high == $time_low} {
        return $value_high
    }
    return [expr {$value_low + ($value_high - $value_low) * ($at - $time_low) / ($time_high - $time_low)}]
}

proc wave::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Least-squares line about the means: slope, mean of x, mean of y
proc wave::line_fit {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set products 0.0
    set squares 0.0
    foreach x $xs y $ys {
        set products [expr {$products + ($x - $mean_x) * ($y - $mean_y)}]
        set squares [expr {$squares + ($x - $mean_x) ** 2}]
    }
    return [list [expr {$products / $squares}] $mean_x $mean_y]
}
