# Known-answer inputs for the measurement scripts

set here [file dirname [file normalize [info script]]]

# Write one table in the layout of ngspice wrdata
proc write_table {folder name columns rows} {
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts $channel [join $columns " "]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format "%.8g" $value]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

# Logic level with a 4 ns linear edge centred on each switching time
proc logic_level {time rise fall} {
    set high 1.8
    set value 0.0
    if {$time >= $rise + 2} {
        set value $high
    } elseif {$time > $rise - 2} {
        set value [expr {$high * ($time - $rise + 2) / 4.0}]
    }
    if {$time >= $fall + 2} {
        set value 0.0
    } elseif {$time > $fall - 2} {
        set value [expr {min($value, $high * ($fall + 2 - $time) / 4.0)}]
    }
    return $value
}

# Exponential settling from start to end after the step time
proc settling {time step start end tau} {
    if {$time <= $step} {
        return $start
    }
    return [expr {$end - ($end - $start) * exp(-($time - $step) / $tau)}]
}

# Time constant that leaves error_mv of a 500 mV step after 100 ns
proc tau_for {error_mv} {
    return [expr {100.0 / log(500.0 / $error_mv)}]
}

# Time points in ns: 2 ns steps to 320 ns, then 40 ns steps to the end
proc time_points {end} {
    set points {}
    for {set time 0} {$time <= 320} {incr time 2} {
        lappend points $time
    }
    for {set time 360} {$time <= $end} {incr time 40} {
        lappend points $time
    }
    return $points
}

# Write the four settling files. The errors are those of the lines at
# the sample instant in mV, in the order up busr, up buss, down busr,
# down buss. Options move the control edges or damage the files.
proc settle_case {folder errors args} {
    set options [dict merge {
        pre_rise 100 pre_fall 305 osel_rise 200 osel_fall 300
        osel_stuck 0 flat_line {} reverse_line {}
        drop_file {} garble_file {} drop_column {}
    } $args]
    dict with options {}
    file delete -force $folder
    set columns {time pre osel busr buss}

    set index 0
    foreach case {up down} {
        set busr_error [lindex $errors $index]
        set buss_error [lindex $errors [expr {$index + 1}]]
        incr index 2
        if {$case eq "up"} {
            set busr_levels {0.2 0.7}
            set buss_levels {0.7 0.2}
        } else {
            set busr_levels {0.7 0.2}
            set buss_levels {0.2 0.7}
        }
        if {$reverse_line eq "$case busr"} {
            set busr_levels [lreverse $busr_levels]
        }
        if {$flat_line eq "$case busr"} {
            set busr_levels {0.45 0.45}
        }

        foreach suffix {"" _final} extra {0 2000} end {320 2320} {
            set name settle_${case}${suffix}.dat
            if {$name eq $drop_file} {
                continue
            }
            set rows {}
            foreach time [time_points $end] {
                set pre [logic_level $time $pre_rise [expr {$pre_fall + $extra}]]
                set osel [logic_level $time $osel_rise [expr {$osel_fall + $extra}]]
                if {$osel_stuck && $suffix eq ""} {
                    set osel 0.0
                }
                set busr [settling $time $osel_rise {*}$busr_levels [tau_for $busr_error]]
                set buss [settling $time $osel_rise {*}$buss_levels [tau_for $buss_error]]
                lappend rows [list [expr {$time * 1e-9}] $pre $osel $busr $buss]
            }
            write_case_table $folder $name $columns $rows $garble_file $drop_column
        }
    }
}

# Write a table, garbling one line or dropping one column when asked
proc write_case_table {folder name columns rows garble_file drop_column} {
    if {$drop_column ne "" && [lindex $drop_column 0] eq $name} {
        set position [lsearch -exact $columns [lindex $drop_column 1]]
        set columns [lreplace $columns $position $position]
        set trimmed {}
        foreach row $rows {
            lappend trimmed [lreplace $row $position $position]
        }
        set rows $trimmed
    }
    write_table $folder $name $columns $rows
    if {$name eq $garble_file} {
        set path [file join $folder $name]
        set channel [open $path r]
        set lines [split [string trimright [read $channel] "\n"] "\n"]
        close $channel
        set middle [expr {[llength $lines] / 2}]
        set fields [regexp -all -inline {\S+} [lindex $lines $middle]]
        lset lines $middle [join [lreplace $fields 1 1 garbage] " "]
        set channel [open $path w]
        puts $channel [join $lines "\n"]
        close $channel
    }
}

# Write the two glitch files. The live output-select is high from 200 ns
# to 300 ns, and the neighbour's pre-select rises at pre_next_rise in the
# wake run. The wake run adds a kick of kick_mv decaying with tau_ns to
# the line named in kick_line.
proc glitch_case {folder busr buss kick_line kick_mv tau_ns args} {
    set options [dict merge {
        pre_next_rise 200 quiet_pre_next_rise {}
        drop_file {} garble_file {} drop_column {}
    } $args]
    dict with options {}
    file delete -force $folder
    set columns {time osel pre_next busr buss}

    foreach case {wake quiet} {
        set name glitch_$case.dat
        if {$name eq $drop_file} {
            continue
        }
        set rows {}
        foreach time [time_points 320] {
            set osel [logic_level $time 200 300]
            set pre_next 0.0
            if {$case eq "wake" && $pre_next_rise ne ""} {
                set pre_next [logic_level $time $pre_next_rise 400]
            }
            if {$case eq "quiet" && $quiet_pre_next_rise ne ""} {
                set pre_next [logic_level $time $quiet_pre_next_rise 400]
            }
            set kick 0.0
            if {$case eq "wake" && $time > 200} {
                set kick [expr {$kick_mv * 1e-3 * exp(-($time - 200) / double($tau_ns))}]
            }
            set line_r $busr
            set line_s $buss
            if {$kick_line eq "busr"} {
                set line_r [expr {$busr + $kick}]
            } else {
                set line_s [expr {$buss + $kick}]
            }
            lappend rows [list [expr {$time * 1e-9}] $osel $pre_next $line_r $line_s]
        }
        write_case_table $folder $name $columns $rows $garble_file $drop_column
    }
}

# Write the INL table: a straight line plus a residual that is orthogonal
# to it, c3 times the cubic and c2 times the quadratic Gram polynomial of
# 16 evenly spaced points, in mV. A least-squares fit then returns exactly
# that residual.
proc inl_case {folder c2 c3 args} {
    set options [dict merge {levels 16 repeat_level {} drop_column {} garble_file {} file_name inl.dat} $args]
    dict with options {}
    file delete -force $folder
    set rows {}
    for {set level 0} {$level < $levels} {incr level} {
        set current [expr {$level * 1e-9}]
        if {$level eq $repeat_level} {
            set current [expr {($level - 1) * 1e-9}]
        }
        set u [expr {$level - 7.5}]
        set residual [expr {($c3 * ($u ** 3 - 38.05 * $u) + $c2 * ($u ** 2 - 21.25)) * 1e-3}]
        lappend rows [list $current [expr {0.25 + 0.5 / 15e-9 * $level * 1e-9 + $residual}]]
    }
    write_case_table $folder $file_name {iph vout} $rows $garble_file $drop_column
}

# Settling: the worst error in each place, in both orders
settle_case [file join $here settle_worst_up_busr] {1.2 0.6 0.9 0.3}
settle_case [file join $here settle_worst_up_buss] {0.3 1.1 0.8 0.2}
settle_case [file join $here settle_worst_down_busr] {0.4 0.2 1.6 0.9}
settle_case [file join $here settle_worst_down_buss] {0.5 0.4 0.7 1.5}

# Settling: inputs that must be refused
settle_case [file join $here settle_swapped_pre] {1 1 1 1} pre_rise 204
settle_case [file join $here settle_short_wake] {1 1 1 1} pre_rise 150
settle_case [file join $here settle_pre_falls_first] {1 1 1 1} pre_fall 296
settle_case [file join $here settle_osel_stuck] {1 1 1 1} osel_stuck 1
settle_case [file join $here settle_no_step] {1 1 1 1} flat_line {down busr}
settle_case [file join $here settle_wrong_direction] {1 1 1 1} reverse_line {up busr}
settle_case [file join $here settle_missing_file] {1 1 1 1} drop_file settle_down_final.dat
settle_case [file join $here settle_unparsed_line] {1 1 1 1} garble_file settle_up.dat
settle_case [file join $here settle_missing_column] {1 1 1 1} drop_column {settle_down.dat buss}

# Glitch: a kick on either line
glitch_case [file join $here glitch_kick_busr] 0.45 0.35 busr 20 40
glitch_case [file join $here glitch_kick_buss] 0.46 0.35 buss 3 50

# Glitch: inputs that must be refused
glitch_case [file join $here glitch_pre_never] 0.45 0.35 busr 20 40 pre_next_rise {}
glitch_case [file join $here glitch_pre_early] 0.45 0.35 busr 20 40 pre_next_rise 150
glitch_case [file join $here glitch_quiet_wakes] 0.45 0.35 busr 20 40 quiet_pre_next_rise 200
glitch_case [file join $here glitch_missing_file] 0.45 0.35 busr 20 40 drop_file glitch_quiet.dat
glitch_case [file join $here glitch_unparsed_line] 0.45 0.35 busr 20 40 garble_file glitch_wake.dat
glitch_case [file join $here glitch_missing_column] 0.45 0.35 busr 20 40 drop_column {glitch_quiet.dat buss}

# INL: a bow, then the worst level at either end
inl_case [file join $here inl_bow] [expr {0.75 / 35}] 0
inl_case [file join $here inl_worst_last] 0.01 0.004
inl_case [file join $here inl_worst_first] -0.01 0.004

# INL: inputs that must be refused
inl_case [file join $here inl_15_levels] 0.01 0 levels 15
inl_case [file join $here inl_repeated_current] 0.01 0 repeat_level 9
inl_case [file join $here inl_missing_file] 0.01 0 file_name inl_previous.dat
inl_case [file join $here inl_unparsed_line] 0.01 0 garble_file inl.dat
inl_case [file join $here inl_missing_column] 0.01 0 drop_column {inl.dat vout}

puts "make_cases: inputs written under $here"
