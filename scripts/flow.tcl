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

puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $slack(setup,$corner)"
    puts "hold_slack_${corner}_ns = $slack(hold,$corner)"
}
