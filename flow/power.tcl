# Sequencer power from one window of activity

foreach name {POWER_PLATFORM POWER_RESULTS POWER_LIB POWER_VCD} {
    if {![info exists ::env($name)]} {
        puts "power: $name is not set"
        exit 1
    }
}

# Read the final netlist with its extracted parasitics
read_lef $::env(POWER_PLATFORM)/lef/sky130_fd_sc_hd.tlef
read_lef $::env(POWER_PLATFORM)/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(POWER_LIB)
read_verilog $::env(POWER_RESULTS)/6_final.v
link_design seqr
read_sdc $::env(POWER_RESULTS)/6_final.sdc
read_spef $::env(POWER_RESULTS)/6_final.spef

# Take every pin's activity from the gate-level run
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
