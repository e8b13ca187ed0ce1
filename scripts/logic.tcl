# Logic bench: the sequencer around the bank model, then its reset test

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root scripts common.tcl]
set_messages logic ERROR

# Run the benches, or read their output from an earlier run with --from
set from [option_folder --from "tclsh scripts/logic.tcl ?--from RUN_FOLDER?" "run folder"]

cd $root
if {$from ne ""} {
    set work $from
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Plausible block values, written by hand and not taken from a block run
set params [file join $root tests cases logic_params.txt]

set model {model/model_params.sv model/channel_model.sv model/bank_model.sv}

# Simulate the clock gate from the kit's own cell models
proc cell_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    return [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
}
set cell_defines {-DFUNCTIONAL -DUNIT_DELAY=}

# Run a tool and return what it printed; any exit status but 0 stops the bench
proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            puts $output
            fail "$what exited with status [lindex $code 2]"
        }
        puts $output
        fail "$what did not run: [lindex $code 0] [dict get $options -errorinfo]"
    }
    return $output
}

proc require_files {files} {
    foreach file $files {
        if {![file readable $file]} {
            fail "cannot read $file"
        }
    }
}

# Keep a testbench's output in the work folder
proc save_output {name output} {
    global work
    write_text [file join $work $name.log] $output
}

# Read back the output of an earlier run
proc saved_output {name} {
    global work
    set log [file join $work $name.log]
    set output [read_text $log]
    note "reading $log"
    return $output
}

# Print a testbench's lines, keeping back any that look like a figure
proc relay {output} {
    foreach line [split $output \n] {
        if {![regexp {^\s*\w+\s*=\s*\S+\s*$} $line]} {
            puts $line
        }
    }
}

# Take one count from a line that must appear exactly once
proc count_from {output pattern what} {
    set matches [regexp -all -line -inline $pattern $output]
    if {[llength $matches] != 2} {
        fail "expected one line of $what, found [expr {[llength $matches] / 2}]"
    }
    return [lindex $matches 1]
}

# Build and run the sequencer with the bank model
if {$from eq ""} {
    set sources [list rtl/seqr.sv {*}$model tests/logic_tb.sv]
    set cells [cell_models]
    require_files [list {*}$sources {*}$cells $params]
    note "compiling [join $sources { }] with the kit's cell models"
    set image [file join $work logic_tb.vvp]
    puts -nonewline [run iverilog iverilog -g2012 -Wall {*}$cell_defines -I model -s logic_tb -o $image {*}$sources {*}$cells]
    note "running logic_tb with $params"
    set output [run logic_tb vvp -n $image +params=$params]
    save_output logic_tb $output
} else {
    set output [saved_output logic_tb]
}
relay $output
set failures [count_from $output {^logic_tb: (\d+) of \d+ checks failed$} "logic_tb checks"]
puts "failures = $failures"

# Build and run the reset test of the sequencer alone
if {$from eq ""} {
    set sources {rtl/seqr.sv tests/seqr_reset_tb.sv}
    set cells [cell_models]
    require_files [list {*}$sources {*}$cells]
    note "compiling [join $sources { }] with the kit's cell models"
    set image [file join $work seqr_reset_tb.vvp]
    puts -nonewline [run iverilog iverilog -g2012 -Wall {*}$cell_defines -o $image {*}$sources {*}$cells]
    note "running seqr_reset_tb"
    set output [run seqr_reset_tb vvp -n $image]
    save_output seqr_reset_tb $output
} else {
    set output [saved_output seqr_reset_tb]
}
relay $output
set unknown [count_from $output {^\s*unknown_outputs\s*=\s*(\d+)\s*$} "unknown_outputs"]
puts "unknown_outputs = $unknown"
