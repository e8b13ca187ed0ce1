# Sequencer flow on sky130hd

set root [file normalize [file join [file dirname [info script]] ..]]

source [file join $root scripts common.tcl]
set_messages flow

# Run the flow, or read the reports of an earlier run with --from
set from [option_folder --from "tclsh scripts/flow.tcl ?--from WORK_FOLDER?" "work folder"]
cd $root

if {$from eq ""} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            fail "$name is not set to a folder"
        }
    }
    set flow_home $::env(FLOW_HOME)
    set pdk_root $::env(PDK_ROOT)

    # Start from an empty work folder, outside the flow's own tree
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set config [file join $root flow config.mk]

    # Run the stock stages one at a time
    set started [clock seconds]
    foreach stage {synth floorplan place cts route finish} {
        note $stage
        set stage_start [clock seconds]
        set status [catch {
            exec make -C $work -f [file join $flow_home Makefile] \
                DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 $stage >>& $log
        }]
        if {$status} {
            puts [exec tail -n 20 $log]
            fail "$stage failed, log in $log"
        }
        note "$stage done in [expr {[clock seconds] - $stage_start}] s"
    }
    note "all stages done in [expr {[clock seconds] - $started}] s"
} else {
    set work $from
    note "reports of an earlier run in $work"
}

set reports [file join $work reports sky130hd seqr base]
set logs [file join $work logs sky130hd seqr base]
set results [file join $work results sky130hd seqr base]
set power [file join $work power]
set windows {scan stopped}

# Run a tool with its output in a log, and stop with the log's end if it fails
proc run_logged {what log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        if {[file exists $log]} {
            puts [exec tail -n 20 $log]
        }
        fail "$what failed, log in $log"
    }
}

# Simulate the final netlist through one scan and a stop, then report the
# power of each window at typical from that run's own activity
if {$from eq ""} {
    file mkdir $power
    set models [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd verilog]
    set image [file join $power power_tb.vvp]
    note "gate-level run of 6_final.v with the kit's cell models"
    # The netlist has no timescale of its own and takes the testbench's
    run_logged "compiling the gate-level run" [file join $power compile.log] \
        iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY= -s power_tb -o $image \
        [file join $root flow power_tb.sv] [file join $results 6_final.v] \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]
    foreach window $windows {
        set vcd [file join $power $window.vcd]
        run_logged "the gate-level run of the $window window" [file join $power ${window}_sim.log] \
            vvp -n $image +vcd=$vcd +window=$window
        note "power of the $window window"
        set ::env(POWER_PLATFORM) [file join $flow_home platforms sky130hd]
        set ::env(POWER_RESULTS) $results
        set ::env(POWER_LIB) [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
        set ::env(POWER_VCD) $vcd
        run_logged "the power report of the $window window" [file join $power ${window}_power.log] \
            openroad -no_init -exit [file join $root flow power.tcl]
    }
}

proc read_report {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    return [read_text $path]
}

# Take the last value of a metric, which is the one after every repair
proc metric {text key} {
    set pattern "\"$key\":\\s*(-?\[0-9.eE+-\]+)"
    set values [regexp -all -inline -- $pattern $text]
    if {[llength $values] == 0} {
        fail "no $key in the metrics"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        fail "$key in the metrics is '$value', not a number"
    }
    return $value
}

# Count routing violations in the router's report and check its metric
set drc_report [read_report [file join $reports 5_route_drc.rpt]]
set route_metrics [read_report [file join $logs 5_2_route.json]]
set route_violations [regexp -all -- {violation type:} $drc_report]
set route_metric [metric $route_metrics detailedroute__route__drc_errors]
if {$route_violations != $route_metric} {
    fail "router report has $route_violations violations, its metric $route_metric"
}

# Count antenna violations as the larger of violating pins and nets
read_report [file join $reports drt_antennas.log]
set antenna_pins [metric $route_metrics detailedroute__antenna__violating__pins]
set antenna_nets [metric $route_metrics detailedroute__antenna__violating__nets]
set antenna_violations [expr {max($antenna_pins, $antenna_nets)}]

# Read the slack of each corner
set slack_report [read_report [file join $reports 6_corner_slack.rpt]]
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![regexp -line -- "^$corner $check (\\S+)\$" $slack_report -> value]} {
            fail "no $check slack for corner $corner"
        }
        # Refuse nan and inf as well, because Tcl takes them for numbers
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$check slack for corner $corner is '$value', not a number"
        }
        set slack($check,$corner) $value
    }
}

# Report the size of the block
set final_metrics [read_report [file join $logs 6_report.json]]
set cells [metric $final_metrics finish__design__instance__count__stdcell]
set taps [metric $final_metrics finish__design__instance__count__class:tap_cell]
set area [metric $final_metrics finish__design__instance__area__stdcell]
set die [metric $final_metrics finish__design__die__area]
note "[expr {$cells - $taps}] cells and $taps taps, $area um2 of cells on a $die um2 die"

# Take the window that the testbench dumped, in ns, from its log
proc sim_window {path window} {
    set text [read_report $path]
    foreach edge {from to} name {start end} {
        set matches [regexp -all -line -inline -- "^power_tb: $window window $edge (\\S+) ns\$" $text]
        if {[llength $matches] != 2} {
            fail "no single $name of the $window window in $path"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "the $name of the $window window in $path is '$value', not a number"
        }
        set time($edge) $value
    }
    if {[regexp -line -- {ERROR|FATAL} $text line]} {
        fail "the $window window's run printed '$line'"
    }
    if {$time(to) <= $time(from)} {
        fail "the $window window in $path ends at $time(to) ns, before it starts at $time(from) ns"
    }
    return [list $time(from) $time(to)]
}

# Take the first and last time of a VCD, in ns
proc vcd_span {path} {
    if {![file exists $path]} {
        fail "missing VCD $path"
    }
    set text [read_text $path]
    if {![regexp -- {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        fail "no timescale in $path"
    }
    set scale [expr {$count * [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $unit]}]
    set times [regexp -all -line -inline -- {^#(\d+)\s*$} $text]
    if {[llength $times] < 4} {
        fail "fewer than two times in $path"
    }
    return [list [expr {[lindex $times 1] * $scale}] [expr {[lindex $times end] * $scale}]]
}

# Take the total power in mW from an OpenSTA power report
proc total_power {path window} {
    set text [read_report $path]
    if {[regexp -line -- {^(\[ERROR.*|Error:.*)$} $text line]} {
        fail "the power report of the $window window has '$line'"
    }

    # Every pin must take its activity from the VCD
    set annotated [regexp -all -line -inline -- {^Annotated (\S+) pin activities\.$} $text]
    set missing [regexp -all -line -inline -- {^unannotated\s+(\S+)$} $text]
    if {[llength $annotated] != 2 || [llength $missing] != 2} {
        fail "no single count of annotated pins in $path"
    }
    set annotated [lindex $annotated 1]
    set missing [lindex $missing 1]
    if {![string is integer -strict $annotated] || $annotated <= 0} {
        fail "the $window window's VCD gave '$annotated' pins an activity"
    }
    if {![string is integer -strict $missing] || $missing != 0} {
        fail "'$missing' pins without activity from the $window window's VCD"
    }

    set rows [regexp -all -line -inline -- {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $text]
    if {[llength $rows] != 5} {
        fail "no single total row in $path"
    }
    foreach name {internal switching leakage total} value [lrange $rows 1 end] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$name power of the $window window is '$value', not a number"
        }
        set part($name) $value
    }
    set sum [expr {$part(internal) + $part(switching) + $part(leakage)}]
    if {$part(total) <= 0.0 || abs($sum - $part(total)) > 1e-4 * $part(total)} {
        fail [format "total power of the %s window is %.6e W, its parts add up to %.6e W" $window $part(total) $sum]
    }
    return [list [expr {$part(total) * 1e3}] $annotated]
}

# Read each window's run, VCD and power report. The figures use the activity
# of the gate-level run alone: one scan of all 64 columns from the rise of
# line_start until the bank's clock stops, and 100 us with the clock stopped.
foreach window $windows {
    lassign [sim_window [file join $power ${window}_sim.log] $window] start end
    lassign [vcd_span [file join $power $window.vcd]] first last
    if {abs($first - $start) > 0.5 || abs($last - $end) > 0.5} {
        fail "the $window window's VCD spans $first to $last ns, the window $start to $end ns"
    }
    lassign [total_power [file join $power ${window}_power.log] $window] power_mw($window) pins
    set time_ns($window) [expr {$end - $start}]
    note "$window window of $time_ns($window) ns, $pins pins from the VCD, $power_mw($window) mW"
}
if {$power_mw(stopped) >= $power_mw(scan)} {
    fail "the stopped bank's power $power_mw(stopped) mW is not below the scan's $power_mw(scan) mW"
}

puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $slack(setup,$corner)"
    puts "hold_slack_${corner}_ns = $slack(hold,$corner)"
}
puts "scan_power_mw = $power_mw(scan)"
puts "stopped_power_mw = $power_mw(stopped)"
puts "scan_time_ns = $time_ns(scan)"

# Round to three significant digits, written out in full
proc significant {value} {
    set exponent [expr {int(floor(log10(abs($value))))}]
    set step [expr {10.0 ** ($exponent - 2)}]
    set value [expr {round($value / $step) * $step}]
    set exponent [expr {int(floor(log10(abs($value))))}]
    return [format "%.*f" [expr {max(0, 2 - $exponent)}] $value]
}

# Write the channel model's copy of the figures after a real run
if {$from eq ""} {
    set text "# Logic power of one bank at typical, generated by scripts/flow.tcl (make flow); do not edit\n"
    append text "logic_scan_mw [significant $power_mw(scan)]\n"
    append text "logic_stopped_mw [significant $power_mw(stopped)]\n"
    append text "logic_scan_ns [significant $time_ns(scan)]\n"
    set built [file join $work logic_power.txt]
    write_text $built $text
    note "written $built"

    # Refuse a committed copy that this run no longer gives, because the
    # channel model reads its logic term from there
    set committed [file join $root model logic_power.txt]
    if {![file exists $committed]} {
        fail "model/logic_power.txt is missing, copy $built there"
    }
    set fresh [dict create logic_scan_mw $power_mw(scan) logic_stopped_mw $power_mw(stopped) logic_scan_ns $time_ns(scan)]
    set kept [logic_power $committed]
    dict for {name value} $fresh {
        set old [dict get $kept $name]
        if {abs($old - $value) > 0.02 * abs($value)} {
            fail "model/logic_power.txt gives $name $old, this run $value (more than 2 % apart), copy $built there"
        }
    }
    note "model/logic_power.txt agrees with this run within 2 %"
}
