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

# Logic power of a bank, kept with the run
# Read it before any deck runs, so that a missing file costs no simulation.
if {$from eq ""} {
    set logic_file [file join $root model logic_power.txt]
    set logic [logic_power $logic_file]
    file copy -force $logic_file [file join $folder logic_power.txt]
} else {
    set logic_file [file join $folder logic_power.txt]
    set logic [logic_power $logic_file]
}
note "logic power from $logic_file: [dict get $logic logic_scan_mw] mW for [dict get $logic logic_scan_ns] ns of scan, [dict get $logic logic_stopped_mw] mW stopped"
dict set params p_logic_scan [expr {[dict get $logic logic_scan_mw] * 1e-3}]
dict set params p_logic_stopped [expr {[dict get $logic logic_stopped_mw] * 1e-3}]
dict set params t_logic_scan [expr {[dict get $logic logic_scan_ns] * 1e-9}]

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

# Reference: the channel on transistors, and the row's timing
set timing {tint t_clamp t_release t_window t_scan}
set names [list {*}$timing t_half]
foreach {column gain} $columns {
    lappend names current_$column diff_${column}_mv
}
set reference [figures [run_deck [write_deck reference reference]] $names reference.sp]
foreach name $timing {
    dict set params $name [dict get $reference $name]
}

# Write the parameter file, one name and value a line
set order {vdd tint ctia_reset ctia_gain_high ctia_gain_low sf_reset sf_gain pedestal_r pedestal_s
    offset_sigma tau slew wake noise i_active i_off i_colsrc i_bias i_clamp i_ctia t_clamp
    t_release t_window t_scan p_logic_scan p_logic_stopped t_logic_scan}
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
set scan_names {awake_half_clocks half_clock_ns line_columns line_banks}
set scan_figures {}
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
    set model_names [list settled_diff_mv window_fpn_mv {*}$scan_names]
    foreach name $model_names {
        if {[llength [regexp -all -inline -line "^$name = " $text]] != 1} {
            fail "the model at $column did not print $name exactly once, see $log"
        }
    }
    set model [figures $text $model_names model_$column.log]
    set transistors [dict get $reference diff_${column}_mv]
    set difference [expr {abs([dict get $model settled_diff_mv] - $transistors)}]
    note [format "%s, %s gain, %.4g A: transistors %.3f mV, model %.3f mV, apart %.3f mV" \
        $column $gain $current $transistors [dict get $model settled_diff_mv] $difference]
    set worst [expr {max($worst, $difference)}]

    # The line and the pair's activity do not depend on the level
    foreach name $scan_names {
        if {[dict exists $scan_figures $name] && [dict get $scan_figures $name] != [dict get $model $name]} {
            fail "the model at $column gives $name as [dict get $model $name], the columns before it [dict get $scan_figures $name]"
        }
        dict set scan_figures $name [dict get $model $name]
    }
}

# Line of the energy figures
foreach name {line_columns line_banks} {
    if {![string is integer -strict [dict get $scan_figures $name]] || [dict get $scan_figures $name] <= 0} {
        fail "the model gives $name as '[dict get $scan_figures $name]', which is not a count"
    }
}
set columns_a_line [dict get $scan_figures line_columns]
set banks [dict get $scan_figures line_banks]
set awake [dict get $scan_figures awake_half_clocks]
set half [expr {[dict get $scan_figures half_clock_ns] * 1e-9}]
if {$awake <= 0 || $half <= 0} {
    fail "the model gives each pair $awake half-clocks awake of $half s, which cannot be a scan"
}
if {abs([dict get $reference t_half] - $half) > 1e-3 * $half} {
    fail [format "the reference scans with a half-clock of %.4g ns, the model with %.4g ns" \
        [expr {[dict get $reference t_half] * 1e9}] [expr {$half * 1e9}]]
}
set t_scan [dict get $params t_scan]
set period [expr {$t_scan + $columns_a_line * $half}]
set scan_time [expr {[dict get $logic logic_scan_ns] * 1e-9}]
if {$scan_time > $period} {
    fail [format "the logic power file clocks a bank for %s ns, longer than the %.1f ns line" \
        [dict get $logic logic_scan_ns] [expr {$period * 1e9}]]
}
note [format "line of %.2f us: the row's sampling up to its first output-select at %.2f us, then %d columns at %.0f ns" \
    [expr {$period * 1e6}] [expr {$t_scan * 1e6}] $columns_a_line [expr {$half * 1e9}]]

# Energy terms of one read, in J
# Each is the line's energy in that part over the line's reads. A bank's
# logic runs at its scan power for its scan and stopped for the rest.
foreach name {vdd i_colsrc i_bias i_clamp t_clamp i_active i_off i_ctia p_logic_scan p_logic_stopped} {
    set $name [dict get $params $name]
}
set terms {sources bias clamps pair gated logic}
set reads $columns_a_line
set energy [dict create \
    sources [expr {$columns_a_line * $i_colsrc * $vdd * $period / $reads}] \
    bias [expr {$banks * $i_bias * $vdd * $period / $reads}] \
    clamps [expr {$columns_a_line * $i_clamp * $vdd * $t_clamp / $reads}] \
    pair [expr {$columns_a_line * $i_active * $vdd * $awake * $half / $reads}] \
    gated [expr {$columns_a_line * $i_off * $vdd * ($period - $awake * $half) / $reads}] \
    logic [expr {$banks * ($p_logic_scan * $scan_time + $p_logic_stopped * ($period - $scan_time)) / $reads}]]
set read_energy [tcl::mathop::+ {*}[dict values $energy]]
set line_power [expr {$read_energy * $reads / $period}]

# Show each term as a share of the line's power
set labels [dict create \
    sources "column sources, $columns_a_line on the whole line" \
    bias "bias and vcm, $banks banks" \
    clamps "clamps while shr is closed" \
    pair [format "each pair for %.2f half-clocks" $awake] \
    gated "gated pairs' leakage" \
    logic "logic, $banks banks clocked in their own scan"]
foreach term $terms {
    set value [dict get $energy $term]
    note [format "  %-46s %8.2f pJ a read, %.4f mW" [dict get $labels $term] \
        [expr {$value * 1e12}] [expr {$value * $reads / $period * 1e3}]]
}
note [format "  %-46s %8.2f pJ a read, %.4f mW" "line" [expr {$read_energy * 1e12}] [expr {$line_power * 1e3}]]
note [format "CTIAs of a %d-pixel row, apart: %.3f mW" $columns_a_line [expr {$columns_a_line * $i_ctia * $vdd * 1e3}]]

# Print the figures
puts "agree_mv = $worst"
puts "window_fpn_mv = [dict get $model window_fpn_mv]"
puts [format "line_time_us = %.4f" [expr {$period * 1e6}]]
foreach term $terms {
    puts [format "energy_%s_pj = %.4f" $term [expr {[dict get $energy $term] * 1e12}]]
}
puts [format "read_energy_pj = %.4f" [expr {$read_energy * 1e12}]]
puts [format "line_power_mw = %.5f" [expr {$line_power * 1e3}]]
note "done in [expr {[clock seconds] - $started}] s"
