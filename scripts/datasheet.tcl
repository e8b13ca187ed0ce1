# Datasheet from a sign-off run

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts common.tcl]
set_messages datasheet ERROR stderr

# Name the run that made the figures, or give a folder to check with --check
set check ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "--check"} {
    set check [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 1 || [string trim [lindex $argv 0]] eq ""} {
    fail "usage: tclsh scripts/datasheet.tcl \"RUN NAME\" | --check FOLDER"
}
set run [lindex $argv 0]
cd $root

# Read the rows of a configuration and the files it includes
proc spec_rows {path config} {
    set rows {}
    set row {}
    set text [read_text $path]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows $included $config]
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
            if {[dict size $row] > 0} {
                lappend rows $row
            }
            set row {}
            if {$table eq "spec"} {
                set row [dict create config $config stretch false]
            }
            continue
        }
        if {[dict size $row] == 0} {
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set row $key $value
        } elseif {[regexp {^([a-z_]+)\s*=\s*([^\s#]+)} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {[dict size $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# Pending items: key -> reason
proc read_pending {path} {
    set pending [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            dict set pending $key $reason
        }
    }
    return $pending
}

proc figure {value} {
    set size [expr {abs($value)}]
    if {$size == 0} {
        return 0
    } elseif {$size >= 100} {
        return [format %.1f $value]
    } elseif {$size >= 10} {
        return [format %.2f $value]
    } elseif {$size >= 0.01} {
        return [format %.3f $value]
    }
    return [format %.2g $value]
}

# Decks that place the buffer pair, so that it comes from its extraction
proc places_pair {bench} {
    set deck benches/$bench.sp
    if {![file exists $deck]} {
        return 0
    }
    return [regexp -line {^(x\S+|\+) .* (colbuf|column)$} [read_text $deck]]
}

proc source_of {row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    switch -- $bench {
        model { return "model, parameters from block runs" }
        logic { return "logic simulation (Icarus)" }
        flow { return "OpenROAD flow" }
    }
    if {[dict get $row config] eq "colbuf"} {
        return "extracted pair"
    }
    if {[places_pair $bench]} {
        return "extracted pair, other blocks schematic"
    }
    return "schematic"
}

# One row of the datasheet: about, limit, shown, at, source, status
proc row_entry {row values pending} {
    set config [dict get $row config]
    set name [dict get $row name]
    foreach key {figure unit about} {
        if {![dict exists $row $key]} {
            if {$key eq "unit"} {
                dict set row unit ""
            } else {
                fail "row $config:$name has no $key"
            }
        }
    }
    if {[dict exists $row max]} {
        set limit "at most [dict get $row max]"
        set bound [dict get $row max]
        set sense max
    } elseif {[dict exists $row min]} {
        set limit "at least [dict get $row min]"
        set bound [dict get $row min]
        set sense min
    } else {
        fail "row $config:$name has no limit"
    }
    if {[dict get $row unit] ne ""} {
        append limit " [dict get $row unit]"
    }

    set key $config:spec:$name
    set found [expr {[dict exists $values $config $name]}]
    if {$found} {
        lassign [worst_of [dict get $values $config $name] $sense] worst at
        set met [expr {$sense eq "max" ? $worst <= $bound : $worst >= $bound}]
        set shown "[figure $worst] [dict get $row unit]"
    } else {
        set met 0
        set shown "not measured"
        set at ""
    }

    if {$met} {
        set status met
    } elseif {[dict get $row stretch]} {
        set status "missed, stretch row"
    } elseif {[dict exists $pending $key]} {
        set status "open: [dict get $pending $key]"
    } else {
        fail "row $key is neither met nor pending"
    }
    # Logic and flow rows carry no process corner of their own
    set figure [dict get $row figure]
    if {[string match logic.* $figure]} {
        set at "no corner"
    } elseif {[string match flow.*_slow_* $figure]} {
        set at "slow cell corner"
    } elseif {[string match flow.*_fast_* $figure]} {
        set at "fast cell corner"
    } elseif {[string match flow.* $figure]} {
        set at "both cell corners"
    }
    return [list [dict get $row about] $limit [string trim $shown] $at [source_of $row] $status]
}

# Print each row's worst figure, where it was taken and its status
if {$check ne ""} {
    set pending [read_pending [file join $check pending]]
    set rows [spec_rows [file join $check rows.toml] ascolgate]
    set values [dict create ascolgate [read_values [file join $check values.csv]]]
    foreach row $rows {
        set name [dict get $row name]
        lassign [row_entry $row $values $pending] about limit shown at source status
        if {$at ne ""} {
            append shown " at $at"
        }
        note "$name, $limit: $shown, $source, $status"
        if {$at ne ""} {
            puts "${name}_worst = [lindex $shown 0]"
            puts "${name}_at = $at"
        }
        puts "${name}_status = $status"
    }
    exit 0
}

# Gather the rows with their worst figures
set pending [read_pending signoff/pending]
set rows [concat [spec_rows signoff/ascolgate.toml ascolgate] [spec_rows signoff/colbuf.toml colbuf]]
set values [dict create]
foreach config {ascolgate colbuf} {
    dict set values $config [read_values build/signoff/$config/spec/values.csv]
}

set binding {}
set stretch {}
foreach row $rows {
    set entry [row_entry $row $values $pending]
    if {[dict get $row stretch]} {
        lappend stretch $entry
    } else {
        lappend binding $entry
    }
}
note "[llength $binding] binding rows, [llength $stretch] stretch rows"

# Line energy terms from the model's typical run, one line a term
set model_log build/signoff/ascolgate/spec/model/tt/command.log
set terms {}
set ctia_row ""
set energy ""
set line_mw ""
foreach line [split [read_text $model_log] "\n"] {
    if {[regexp {^model:   (.+?)\s{2,}([0-9.]+) pJ a read, ([0-9.]+) mW$} $line -> term pj mw]} {
        if {$term eq "line"} {
            set energy $pj
            set line_mw $mw
        } else {
            lappend terms [list $term $pj $mw]
        }
    } elseif {[regexp {^model: CTIAs of a 640-pixel row, apart: ([0-9.]+) mW} $line -> power]} {
        set ctia_row $power
    }
}
if {[llength $terms] != 6 || $ctia_row eq "" || $energy eq ""} {
    fail "$model_log: line energy terms not found"
}

# Write the document
proc table {headings rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    set first 1
    foreach row [concat [list $headings] $rows] {
        set lead "   * - "
        foreach cell $row {
            if {$cell eq ""} {
                set cell "\\-"
            }
            append text "$lead$cell\n"
            set lead "     - "
        }
    }
    return $text
}

set out [read_text doc/datasheet.in.rst]
set headings {Row Limit {Worst figure} At Source Status}
set power_rows {}
foreach term $terms {
    lappend power_rows $term
}
lappend power_rows [list "line, every term" $energy $line_mw]
set not_met {}
foreach key [lsort [dict keys $pending]] {
    lappend not_met [list "``$key``" [dict get $pending $key]]
}
set fields [dict create \
    @RUN@ $run \
    @BINDING@ [table $headings $binding] \
    @STRETCH@ [table $headings $stretch] \
    @POWER@ [table {Term {Energy a read (pJ)} {Line power (mW)}} $power_rows] \
    @LINE_MW@ $line_mw \
    @ENERGY_PJ@ $energy \
    @CTIA_MW@ $ctia_row \
    @NOT_MET@ [table {Item Reason} $not_met]]
foreach {field value} $fields {
    if {[string first $field $out] < 0} {
        fail "doc/datasheet.in.rst has no $field"
    }
    set out [string map [list $field $value] $out]
}
write_text doc/datasheet.rst $out
note "wrote doc/datasheet.rst"
