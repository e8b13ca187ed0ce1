# Known-answer tests of the measurement scripts

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# How each script is pointed at a case folder, and the settings it needs
set modes {
    settle {} glitch {} inl {}
    model --from flow --from logic --from datasheet --check plots --worst
}
set settings {model {SIGNOFF_VDD 1.8}}

# Figures that a script prints before a later step can fail
set early {model {param_* follower_gain hold_gain} logic {failures}}

# Each case: name, script, and either the figures expected (numbers within
# 2 %, words exactly) or the pattern that the refusal must contain
set known {
    settle_worst_up_busr settle {
        error_up_busr_mv 1.2 error_up_buss_mv 0.6 error_down_busr_mv 0.9
        error_down_buss_mv 0.3 error_mv 1.2 wake_ns 100
    }
    settle_worst_up_buss settle {
        error_up_busr_mv 0.3 error_up_buss_mv 1.1 error_down_busr_mv 0.8
        error_down_buss_mv 0.2 error_mv 1.1 wake_ns 100
    }
    settle_worst_down_busr settle {
        error_up_busr_mv 0.4 error_up_buss_mv 0.2 error_down_busr_mv 1.6
        error_down_buss_mv 0.9 error_mv 1.6 wake_ns 100
    }
    settle_worst_down_buss settle {
        error_up_busr_mv 0.5 error_up_buss_mv 0.4 error_down_busr_mv 0.7
        error_down_buss_mv 1.5 error_mv 1.5 wake_ns 100
    }
    glitch_kick_busr glitch {
        diff_quiet_mv 100 diff_wake_mv 101.6417 shift_mv 1.641700
    }
    glitch_kick_buss glitch {
        diff_quiet_mv 110 diff_wake_mv 109.5940 shift_mv 0.406006
    }
    inl_bow inl {
        residual_00_mv 0.75 residual_07_mv -0.45 residual_15_mv 0.75 inl_pct 0.15
    }
    inl_worst_last inl {
        residual_00_mv -0.196 residual_10_mv -0.468 residual_15_mv 0.896 inl_pct 0.1792
    }
    inl_worst_first inl {
        residual_00_mv -0.896 residual_05_mv 0.468 residual_15_mv 0.196 inl_pct 0.1792
    }
    model_worst_first model {
        param_vdd 1.8 param_tint 3e-5 param_ctia_reset 0.75 param_sf_gain 0.855
        param_pedestal_r -0.004 param_offset_sigma 2.58199e-3 param_noise 3.8e-4
        param_i_colsrc 2e-6 param_t_clamp 1.302e-5 param_t_scan 4.34e-5
        param_p_logic_scan 2.5e-4 param_t_logic_scan 6.6e-6 hold_gain 0.95
        agree_mv 3.0 window_fpn_mv 2.7 line_time_us 107.4
        energy_sources_pj 386.64 energy_bias_pj 135.928 energy_clamps_pj 42.1848
        energy_pair_pj 129.6 energy_gated_pj 0.09648 energy_logic_pj 27.3563
        read_energy_pj 721.806 line_power_mw 4.30126
    }
    model_worst_last model {
        param_offset_sigma 2.58199e-3 param_sf_gain 0.855 agree_mv 3.5
        read_energy_pj 721.806 line_power_mw 4.30126
    }
    flow_antenna_pins flow {
        route_violations 2 antenna_violations 3
        setup_slack_slow_ns 12.5 hold_slack_slow_ns 0.31
        setup_slack_fast_ns 40.2 hold_slack_fast_ns -0.05
        scan_power_mw 0.1393752 stopped_power_mw 2.626659e-4 scan_time_ns 6800
    }
    flow_antenna_nets flow {
        route_violations 0 antenna_violations 4
        setup_slack_slow_ns -1.5 hold_slack_slow_ns 0.52
        setup_slack_fast_ns 45.0 hold_slack_fast_ns 0.12
        scan_power_mw 0.25 stopped_power_mw 1.2e-3 scan_time_ns 6400
    }
    logic_counts logic {
        failures 3 unknown_outputs 7
    }
    datasheet_worst_first datasheet {
        settling_worst 3.87 settling_at ss_hot
        settling_status {open: the pair settles late at the slow corners}
        plate_floor_worst -0.076 plate_floor_at ff_hot plate_floor_status met
        stability_worst 75.4 stability_at {ff_hot cload=10p} stability_status met
        offset_worst 2.15 offset_at {tt, sigma of 30 samples} offset_status met
        noise_300uv_worst 401 noise_300uv_at ff_hot noise_300uv_status {missed, stretch row}
        model_agreement_status {open: the model bench has not been run}
    }
    datasheet_worst_last datasheet {
        settling_worst 3.87 settling_at ss_hot
        settling_status {open: the pair settles late at the slow corners}
        plate_floor_worst -0.076 plate_floor_at ff_hot plate_floor_status met
        stability_worst 75.4 stability_at {ff_hot cload=10p} stability_status met
        noise_300uv_worst 401 noise_300uv_at ff_hot noise_300uv_status {missed, stretch row}
    }
    plots_worst_first plots {
        linearity_corner ss_hot noise_corner ff_hot
    }
    plots_worst_last plots {
        linearity_corner tt noise_corner ss_cold
    }
}

set refused {
    settle_swapped_pre      settle "swapped edges"
    settle_short_wake       settle "is not the"
    settle_pre_falls_first  settle "pre falls"
    settle_osel_stuck       settle "osel never switches"
    settle_no_step          settle "no step"
    settle_wrong_direction  settle "no step"
    settle_missing_file     settle "cannot read"
    settle_unparsed_line    settle "cannot parse"
    settle_missing_column   settle "no column buss"
    glitch_pre_never        glitch "pre_next never switches"
    glitch_pre_early        glitch "outside the osel window"
    glitch_quiet_wakes      glitch "rises in the quiet run"
    glitch_missing_file     glitch "cannot read"
    glitch_unparsed_line    glitch "cannot parse"
    glitch_missing_column   glitch "no column buss"
    inl_15_levels           inl    "at least 16"
    inl_repeated_current    inl    "does not rise"
    inl_missing_file        inl    "cannot read"
    inl_unparsed_line       inl    "cannot parse"
    inl_missing_column      inl    "no column vout"
    model_missing_log       model  "cannot read */offset_7.log"
    model_missing_figure    model  "pixel.sp printed no i_colsrc"
    model_not_number        model  "pair.sp gave tau as '1,2E-08', which is not a number"
    model_nan_offset        model  "offset_3.sp gave offset as 'nan'"
    model_timestep          model  "pair.sp: doAnalyses: TRAN:  Timestep too small"
    model_same_offsets      model  "mismatch did not act"
    model_reference_short   model  "reference.sp printed no diff_l3_mv"
    model_short_figure      model  "the model at l2 did not print window_fpn_mv exactly once"
    model_error_printed     model  "the model at h3 printed 'model: ERROR bus line"
    model_missing_run       model  "cannot read */model_l3.log"
    model_logic_missing     model  "no logic power file */model_logic_missing/logic_power.txt"
    model_logic_garbled     model  "line 2 is not a name and a value: 'logic_scan_mw = 0.25'"
    model_logic_not_number  model  "gives logic_scan_ns as '66OO', which is not a number"
    model_logic_repeated    model  "line 5 repeats logic_scan_mw"
    model_logic_lacks_name  model  "logic_power.txt lacks logic_stopped_mw"
    model_logic_unknown_name model "names an unknown figure logic_idle_mw"
    model_logic_negative    model  "gives logic_stopped_mw as -0.001, which is negative"
    model_logic_too_long    model  "clocks a bank for 160000 ns, longer than the 107400.0 ns line"
    model_missing_term      model  "reference.sp printed no t_scan"
    model_missing_activity  model  "the model at l1 did not print awake_half_clocks exactly once"
    model_half_clock_apart  model  "the reference scans with a half-clock of 50 ns, the model with 100 ns"
    flow_missing_report     flow   "missing report */6_corner_slack.rpt"
    flow_count_mismatch     flow   "router report has 2 violations, its metric 3"
    flow_missing_metric     flow   "no detailedroute__antenna__violating__nets in the metrics"
    flow_metric_not_number  flow   "detailedroute__antenna__violating__pins in the metrics is '3e+'"
    flow_slack_missing      flow   "no setup slack for corner slow"
    flow_slack_nan          flow   "hold slack for corner fast is 'nan'"
    flow_slack_garbled      flow   "hold slack for corner slow is '0.31.0'"
    flow_power_missing_report flow "missing report */power/stopped_power.log"
    flow_power_missing_vcd  flow   "missing VCD */power/scan.vcd"
    flow_power_garbled      flow   "total power of the scan window is '1.393752e-O4', not a number"
    flow_power_parts        flow   "total power of the scan window is 1.593752e-04 W, its parts add up to 1.393752e-04 W"
    flow_power_swapped      flow   "the stopped bank's power 0.1393752 mW is not below the scan's 0.0002626659 mW"
    flow_power_unannotated  flow   "'12' pins without activity from the scan window's VCD"
    flow_power_short_vcd    flow   "the scan window's VCD spans 2600.0 to 5200.0 ns, the window 2600.0 to 9400.0 ns"
    flow_power_run_stopped  flow   "no single end of the stopped window in */power/stopped_sim.log"
    logic_missing_log       logic  "cannot read */seqr_reset_tb.log"
    logic_no_summary        logic  "expected one line of logic_tb checks, found 0"
    logic_two_summaries     logic  "expected one line of logic_tb checks, found 2"
    logic_unknown_x         logic  "expected one line of unknown_outputs, found 0"
    datasheet_missing_values   datasheet "cannot read */values.csv"
    datasheet_unparsed_line    datasheet "unparsed line 'settling,tt,1.00'"
    datasheet_not_number       datasheet "value '1.0O' of settling is not a number"
    datasheet_bad_header       datasheet "unexpected header 'row,value,unit'"
    datasheet_missing_figure   datasheet "row ascolgate:spec:settling is neither met nor pending"
    datasheet_no_limit         datasheet "row ascolgate:settling has no limit"
    plots_missing_values    plots  "cannot read */values.csv"
    plots_unparsed_line     plots  "unparsed line 'linearity,tt'"
    plots_not_number        plots  "value '0.04l0' of linearity is not a number"
    plots_missing_row       plots  "no figure of noise in"
}

# Run a script on a case folder, by argument or through SIGNOFF_DIR as
# signoff does. Returns exit status, output and error text.
proc run_script {script folder {through_environment 0}} {
    global root modes settings
    set command [list [info nameofexecutable] [file join $root scripts $script.tcl]]
    if {$through_environment} {
        set ::env(SIGNOFF_DIR) $folder
    } else {
        lappend command {*}[dict get $modes $script] $folder
    }
    set names {}
    if {[dict exists $settings $script]} {
        dict for {name value} [dict get $settings $script] {
            set ::env($name) $value
            lappend names $name
        }
    }
    set status 0
    set output ""
    set errors ""
    close [file tempfile error_file]
    try {
        set output [exec {*}$command 2> $error_file]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $message "" output
    } on error {message} {
        set status -1
    }
    if {[file exists $error_file]} {
        set channel [open $error_file r]
        set errors [read $channel]
        close $channel
        file delete $error_file
    }
    foreach name [list SIGNOFF_DIR {*}$names] {
        unset -nocomplain ::env($name)
    }
    return [list $status $output $errors]
}

# Figures printed as NAME = VALUE, each with every value printed under it
proc figures {output} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (.+)$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# Names printed more than once
proc repeated {found} {
    set names {}
    dict for {name values} $found {
        if {[llength $values] > 1} {
            lappend names $name
        }
    }
    return $names
}

# Figures that a refusal must not print: all but those printed before a later step
proc late_figures {script found} {
    global early
    set names {}
    foreach name [dict keys $found] {
        set allowed 0
        if {[dict exists $early $script]} {
            foreach pattern [dict get $early $script] {
                if {[string match $pattern $name]} {
                    set allowed 1
                }
            }
        }
        if {!$allowed} {
            lappend names $name
        }
    }
    return $names
}

# Error text, and the last output line, where some scripts print their refusal
proc failure_text {output errors} {
    return [string trim "[string trim $errors]\n[lindex [split [string trim $output] \n] end]"]
}

set passed 0
set failed 0

proc report {name problems} {
    global passed failed
    if {[llength $problems] == 0} {
        incr passed
        puts "$name: pass"
    } else {
        incr failed
        puts "$name: FAIL ([join $problems {; }])"
    }
}

# Check the known answers
foreach {name script expected} $known {
    lassign [run_script $script [file join $cases $name]] status output errors
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: [failure_text $output $errors]"
    } else {
        set found [figures $output]
        foreach figure [repeated $found] {
            lappend problems "$figure printed more than once"
        }
        dict for {figure value} $expected {
            if {![dict exists $found $figure]} {
                lappend problems "no $figure"
                continue
            }
            set got [lindex [dict get $found $figure] end]
            if {[string is double -strict $value]} {
                set wrong [expr {![string is double -strict $got] || abs($got - $value) > 0.02 * abs($value)}]
            } else {
                set wrong [expr {$got ne $value}]
            }
            if {$wrong} {
                lappend problems "$figure = $got, expected $value"
            }
        }
    }
    report $name $problems
}

# Check that signoff's way of passing the folder works
lassign [run_script settle [file join $cases settle_worst_up_busr] 1] status output errors
set problems {}
if {$status != 0 || ![dict exists [figures $output] error_mv]} {
    lappend problems "no figure with SIGNOFF_DIR: [string trim $errors]"
}
report "settle through SIGNOFF_DIR" $problems

# Check the refusals
foreach {name script reason} $refused {
    lassign [run_script $script [file join $cases $name]] status output errors
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    set failure [failure_text $output $errors]
    if {![string match "*$reason*" $failure]} {
        lappend problems "no '$reason' in: $failure"
    }
    set late [late_figures $script [figures $output]]
    if {[llength $late] > 0} {
        lappend problems "printed [join $late {, }]"
    }
    report $name $problems
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
