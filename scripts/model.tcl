# Model parameters and agreement

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts common.tcl]
set_messages model FAILED,

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so the script does not run under signoff"
    }
    return $::env($name)
}

# Simulate under signoff, or read the logs of an earlier run with --from
set from [option_folder --from "tclsh scripts/model.tcl ?--from RUN_FOLDER?" "run folder"]
if {$from eq ""} {
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set vdd [setting SIGNOFF_VDD]
    set corner [setting SIGNOFF_CORNER]
} else {
    set folder $from
    set vdd [setting SIGNOFF_VDD]
}

# Fixed seeds of the mismatch runs
set seeds {1 2 3 4 5 6 7 8 9 10}

# Reference columns, the same in the deck and for the model
set columns {h1 high h2 high h3 high l1 low l2 low l3 low}

# Write one deck into the run folder with its paths filled in
proc write_deck {name copy {seed 1}} {
    global root folder header netlist from
    if {$from ne ""} {
        return [file join $folder $copy.sp]
    }
    set text [read_text [file join $root model decks $name.sp]]
    set text [string map [list \
        {$SIGNOFF_HEADER} $header {$SIGNOFF_NETLIST} $netlist {$ROOT} $root {$SEED} $seed] $text]
    set deck [file join $folder $copy.sp]
    write_text $deck $text
    return $deck
}

# Run a deck in the run folder and return its log
proc run_deck {deck} {
    global folder from
    set log [file rootname $deck].log
    set started [clock milliseconds]
    set status 0
    if {$from eq ""} {
        set status [catch {exec ngspice -b $deck >& $log} result]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [read_text $log]
    if {$status} {
        fail "ngspice stopped on [file tail $deck] ($result), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|failed!?$} $line]} {
            fail "[file tail $deck]: [string trim $line], see $log"
        }
    }
    if {$from eq ""} {
        note [format "%s ran in %.1f s" [file tail $deck] $seconds]
    } else {
        note "read [file tail $log]"
    }
    return $text
}

# Take the last value printed under each name
proc figures {text names source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$source printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$source gave $name as '$value', which is not a number"
        }
        dict set values $name $value
    }
    return $values
}

set params [dict create vdd $vdd]
set started [clock seconds]
if {$from eq ""} {
    note "corner $corner, runs in $folder"
} else {
    note "logs of an earlier run in $folder"
}

# Pixel: CTIA and follower
set text [run_deck [write_deck pixel pixel]]
set params [dict merge $params [figures $text \
    {ctia_reset ctia_gain_high ctia_gain_low sf_reset follower_gain i_ctia i_colsrc} pixel.sp]]

# Hold and pair
set text [run_deck [write_deck pair pair]]
set params [dict merge $params [figures $text \
    {pedestal_r pedestal_s hold_gain tau slew wake i_active i_off i_bias i_clamp} pair.sp]]

# The model carries no gain of its own for the hold and pair, so sf_gain takes
# it, and the pedestals are taken with both branches at the reset level.
dict set params sf_gain [expr {[dict get $params follower_gain] * [dict get $params hold_gain]}]

# Offset sigma over the fixed seeds
# Each seed is one mismatch draw of the whole circuit, and the sigma is the
# sample sigma about the mean, as the offset row takes it over its samples.
set offsets {}
foreach seed $seeds {
    set text [run_deck [write_deck offset offset_$seed $seed]]
    set offset [dict get [figures $text offset offset_$seed.sp] offset]
    note [format "seed %d: offset %.4f mV" $seed [expr {$offset * 1e3}]]
    lappend offsets $offset
}
set count [llength $offsets]
set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
set sum 0.0
foreach offset $offsets {
    set sum [expr {$sum + ($offset - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ($count - 1))}]
# Compare the offsets themselves, because rounding in the mean leaves a sigma
# of about 1e-19 when every run gives the same offset
if {[llength [lsort -unique -real $offsets]] < 2} {
    fail "the $count mismatch runs gave the same offset, so mismatch did not act"
}
dict set params offset_sigma $sigma

# Noise, the noise bench's estimate
set text [run_deck [write_deck noise noise]]
dict set params noise [expr {[dict get [figures $text total_uv noise.sp] total_uv] * 1e-6}]

# Reference: the channel on transistors
set names {tint t_clamp}
foreach {column gain} $columns {
    lappend names current_$column diff_${column}_mv
}
set reference [figures [run_deck [write_deck reference reference]] $names reference.sp]
dict set params tint [dict get $reference tint]
dict set params t_clamp [dict get $reference t_clamp]

# Write the parameter file, one name and value a line
set order {vdd tint ctia_reset ctia_gain_high ctia_gain_low sf_reset sf_gain pedestal_r pedestal_s
    offset_sigma tau slew wake noise i_active i_off i_colsrc i_bias i_clamp i_ctia t_clamp}
set file [file join $folder model_params.txt]
if {$from eq ""} {
    set channel [open $file w]
    foreach name $order {
        puts $channel "$name [dict get $params $name]"
    }
    close $channel
    note "parameters written to $file"
}
foreach name $order {
    puts "param_$name = [dict get $params $name]"
}
foreach name {follower_gain hold_gain} {
    puts "$name = [dict get $params $name]"
}
flush stdout

# Run the model at each reference point
set testbench [file join $root build model model_tb.vvp]
if {$from eq "" && ![file exists $testbench]} {
    fail "the model testbench $testbench is missing, build it with make model-build"
}
set worst 0.0
set model {}
foreach {column gain} $columns {
    set current [dict get $reference current_$column]
    set log [file join $folder model_$column.log]
    set status 0
    if {$from eq ""} {
        set status [catch {exec vvp -n $testbench +params=$file +iph=$current +gain=$gain +seed=1 >& $log} result]
    }
    set text [read_text $log]
    if {$status} {
        fail "the model stopped at $column ($result), see $log"
    }
    if {[regexp -line {^model: ERROR.*$} $text line]} {
        fail "the model at $column printed '$line'"
    }
    foreach name {settled_diff_mv line_power_mw read_energy_pj window_fpn_mv} {
        if {[llength [regexp -all -inline -line "^$name = " $text]] != 1} {
            fail "the model at $column did not print $name exactly once, see $log"
        }
    }
    set model [figures $text {settled_diff_mv line_power_mw read_energy_pj window_fpn_mv} model_$column.log]
    set transistors [dict get $reference diff_${column}_mv]
    set difference [expr {abs([dict get $model settled_diff_mv] - $transistors)}]
    note [format "%s, %s gain, %.4g A: transistors %.3f mV, model %.3f mV, apart %.3f mV" \
        $column $gain $current $transistors [dict get $model settled_diff_mv] $difference]
    set worst [expr {max($worst, $difference)}]
}

# Print the figures
puts "agree_mv = $worst"
foreach name {line_power_mw read_energy_pj window_fpn_mv} {
    puts "$name = [dict get $model $name]"
}
note "done in [expr {[clock seconds] - $started}] s"
