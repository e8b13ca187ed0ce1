# Script messages and file helpers

namespace eval message {
    variable prefix script
    variable failure ""
    variable channel stdout
}

# Set the prefix of every message, and the word and channel of a refusal
proc set_messages {prefix {failure ""} {channel stdout}} {
    set message::prefix $prefix
    set message::failure $failure
    set message::channel $channel
}

proc note {text} {
    puts "${message::prefix}: $text"
    flush stdout
}

# Print a refusal and stop without a figure
proc fail {text} {
    puts $message::channel [join [list ${message::prefix}: {*}$message::failure $text]]
    flush $message::channel
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Take the folder given after an option, or "" without arguments. With a
# kind, refuse a folder that does not exist.
proc option_folder {option usage {kind ""}} {
    global argv
    if {[llength $argv] == 0} {
        return ""
    }
    if {[llength $argv] != 2 || [lindex $argv 0] ne $option} {
        fail "usage: $usage"
    }
    set folder [file normalize [lindex $argv 1]]
    if {$kind ne "" && ![file isdirectory $folder]} {
        fail "$kind $folder does not exist"
    }
    return $folder
}

# Read one values.csv: row name -> list of {where value unit netlist}
proc read_values {path} {
    set values [dict create]
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),([^,]*),([^,]*)$} $line -> name where value unit netlist]} {
            fail "$path: unparsed line '$line'"
        }
        if {![string is double -strict $value]} {
            fail "$path: value '$value' of $name is not a number"
        }
        dict lappend values $name [list [string trim $where {"}] $value $unit $netlist]
    }
    return $values
}

# Worst of a row's figures and where it was taken
proc worst_of {items sense} {
    set worst ""
    set at ""
    foreach item $items {
        lassign $item where value
        if {$worst eq "" || ($sense eq "max" && $value > $worst) || ($sense eq "min" && $value < $worst)} {
            set worst $value
            set at $where
        }
    }
    return [list $worst $at]
}

# Read the logic power of one bank, comment lines begin with #
proc logic_power {path} {
    if {![file readable $path]} {
        fail "no logic power file $path, which the flow writes (make flow)"
    }
    set names {logic_scan_mw logic_stopped_mw logic_scan_ns}
    set values {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $number is not a name and a value: '$line'"
        }
        lassign $fields name value
        if {$name ni $names} {
            fail "$path line $number names an unknown figure $name"
        }
        if {[dict exists $values $name]} {
            fail "$path line $number repeats $name"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$path line $number gives $name as '$value', which is not a number"
        }
        if {$value < 0} {
            fail "$path line $number gives $name as $value, which is negative"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path lacks $name"
        }
    }
    return $values
}
