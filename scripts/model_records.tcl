# Model records outside CI

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts common.tcl]
source [file join $root scripts wave.tcl]
set_messages model-records FAILED,

set usage "usage: tclsh scripts/model_records.tcl inl256|line640 ?PARAMETER_FILE?"
set record [lindex $argv 0]
if {$record ni {inl256 line640} || [llength $argv] > 2} {
    fail $usage
}
set record model-$record
set_messages $record FAILED,

# Find the parameter file and the compiled testbench
set params [file join $root build signoff model spec model tt model_params.txt]
if {[llength $argv] == 2} {
    set params [file normalize [lindex $argv 1]]
}
if {![file readable $params]} {
    fail "no parameter file at $params, so nothing was run. Write it with make model (about 6 minutes)."
}
set name [string range $record 6 end]
set testbench [file join $root build model ${name}_tb.vvp]
if {![file readable $testbench]} {
    fail "the testbench $testbench is missing, build it with make $record"
}

# Limits held here
set full_scale 0.5
set inl_limit_pct 0.3
set offset_limit_mv 4.0
set power_limit_mw 4.5

set misses 0
proc judge {what value limit unit} {
    if {$value <= $limit} {
        note [format "%s %.4g %s, limit %.4g %s: met" $what $value $unit $limit $unit]
    } else {
        note [format "%s %.4g %s, limit %.4g %s: MISSED" $what $value $unit $limit $unit]
        incr ::misses
    }
}

# Run the testbench into its log
set log [file join $root build model $name.log]
note "parameters from $params"
note "running $testbench, log in $log"
set started [clock milliseconds]
set status [catch {exec vvp -n $testbench +params=$params >& $log} result]
set text [read_text $log]
if {$status} {
    puts $text
    fail "the testbench stopped ($result), see $log"
}
if {[regexp -line {^.*ERROR.*$} $text line]} {
    fail "the testbench printed '$line'"
}
note [format "testbench ran in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Take each figure, which must be printed once
proc figure {text name} {
    set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $matches] != 2} {
        fail "the testbench printed $name [expr {[llength $matches] / 2}] times, not once"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$name is '$value', which is not a number"
    }
    return $value
}

if {[figure $text early_selects] != 0} {
    fail "[figure $text early_selects] reads began before their pair was awake"
}

# Least-squares line about the means, and the worst residual
proc fit {currents outputs} {
    lassign [wave::line_fit $currents $outputs] slope mean_current mean_output
    set worst 0.0
    set worst_level 0
    set level 0
    foreach current $currents output $outputs {
        set residual [expr {$output - $mean_output - $slope * ($current - $mean_current)}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
            set worst_level $level
        }
        incr level
    }
    return [list $slope $worst $worst_level]
}

if {$name eq "inl256"} {
    foreach gain {high low} {
        set currents {}
        set reads {}
        set settled {}
        foreach {- current read level_settled} [regexp -all -inline -line \
                "^level $gain \\d+ (\\S+) (\\S+) (\\S+)\\s*$" $text] {
            lappend currents $current
            lappend reads $read
            lappend settled $level_settled
        }
        if {[llength $currents] != 256} {
            fail "$gain gain has [llength $currents] levels, 256 are needed"
        }
        for {set level 1} {$level < 256} {incr level} {
            if {[lindex $currents $level] <= [lindex $currents [expr {$level - 1}]]} {
                fail "$gain gain: level $level does not rise above the level before it"
            }
        }

        # Fit the read at the sample instant, then the settled level
        lassign [fit $currents $reads] slope worst level
        set pct [expr {abs($worst) / $full_scale * 100}]
        note [format "%s gain: slope %.6g V/A, worst residual %.4f mV at level %d (%.4g A)" \
            $gain $slope [expr {$worst * 1e3}] $level [lindex $currents $level]]
        judge "$gain gain, INL at the sample instant" $pct $inl_limit_pct %
        lassign [fit $currents $settled] - worst_settled level_settled
        note [format "%s gain: settled levels alone, worst residual %.3g uV at level %d" \
            $gain [expr {$worst_settled * 1e6}] $level_settled]
        puts [format "inl_%s_pct = %.5f" $gain $pct]
        puts [format "inl_%s_worst_level = %d" $gain $level]
        puts [format "inl_%s_settled_pct = %.5f" $gain [expr {abs($worst_settled) / $full_scale * 100}]]
    }
} else {
    foreach line [split $text \n] {
        if {[string match "line640: *" $line]} {
            puts $line
        }
    }
    set energy_names {line_time_us energy_sources_pj energy_bias_pj energy_clamps_pj energy_pair_pj
        energy_gated_pj energy_logic_pj read_energy_pj line_power_mw}
    set record [dict create]
    foreach figure_name [list line_fpn_mv {*}$energy_names bus_error_uniform_mv bus_error_bars_mv bus_misses] {
        dict set record $figure_name [figure $text $figure_name]
    }
    judge "column-to-column sigma over 640 columns" [dict get $record line_fpn_mv] $offset_limit_mv mV
    judge "line power, lines back to back" [dict get $record line_power_mw] $power_limit_mw mW
    set bus_misses [dict get $record bus_misses]
    if {$bus_misses != 0} {
        note "$bus_misses column reads missed their settled value by more than 2 mV: MISSED"
        incr misses
    } else {
        note "every column read is within 2 mV of its settled value on both bus lines: met"
    }

    # Compare the line with the model bench's own figures from the same run.
    # The record starts its row 1 ns before a clock edge, so its line runs
    # 1 ns longer, well inside the 0.1 % allowed.
    set run [file dirname $params]
    set vdd ""
    foreach line [split [read_text $params] \n] {
        if {[regexp {^vdd\s+(\S+)\s*$} $line -> vdd]} {
            break
        }
    }
    if {$vdd eq ""} {
        fail "$params gives no vdd"
    }
    note "model bench figures from its run in $run"
    set status [catch {exec env SIGNOFF_VDD=$vdd [info nameofexecutable] [file join $root scripts model.tcl] --from $run} bench]
    if {$status} {
        puts $bench
        fail "the model bench's run in $run cannot be read again, so the line is not compared"
    }
    foreach figure_name $energy_names {
        set matches [regexp -all -inline -line "^$figure_name = (\\S+)\\s*$" $bench]
        if {[llength $matches] != 2} {
            fail "the model bench printed $figure_name [expr {[llength $matches] / 2}] times, not once"
        }
        set bench_value [lindex $matches 1]
        set value [dict get $record $figure_name]
        set apart [expr {abs($value - $bench_value)}]
        if {$apart <= 1e-3 * abs($bench_value) + 1e-3} {
            note [format "%-18s record %10.4f, model bench %10.4f: agree" $figure_name $value $bench_value]
        } else {
            note [format "%-18s record %10.4f, model bench %10.4f: DISAGREE" $figure_name $value $bench_value]
            incr misses
        }
    }
    dict for {figure_name value} $record {
        puts "$figure_name = $value"
    }
}

if {$misses} {
    fail "figures that missed their limits: $misses"
}
note "done, every figure held to a limit met it"
