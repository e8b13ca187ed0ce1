# Hand-over glitch at the sample instant

source [file join [file dirname [info script]] wave.tcl]

set folder [wave::run_folder $argv]
set columns {time osel pre_next busr buss}

set differences {}
foreach case {wake quiet} {
    set name glitch_$case.dat
    set run [wave::read_table [file join $folder $name] $columns 3]
    set times [dict get $run time]
    wave::check_time $name $times

    # Find the live output-select window
    set osel [dict get $run osel]
    set osel_level [wave::threshold $name osel $osel]
    set osel_rise [wave::first_crossing $name osel $times $osel $osel_level rise]
    set osel_fall [wave::first_crossing $name osel $times $osel $osel_level fall $osel_rise]

    # Check the neighbour's pre-select. Both edges come from one clock edge
    # through different drivers, so pre_next may lead osel by 5 % of the
    # half-clock. The quiet run has no pre_next edge to scale from, so its
    # threshold is taken from osel.
    set pre_next [dict get $run pre_next]
    if {$case eq "wake"} {
        set pre_level [wave::threshold $name pre_next $pre_next]
        set pre_rise [wave::first_crossing $name pre_next $times $pre_next $pre_level rise]
        set lead [expr {0.05 * ($osel_fall - $osel_rise)}]
        if {$pre_rise < $osel_rise - $lead || $pre_rise > $osel_fall} {
            wave::fail [format "%s: pre_next rises at %.2f ns, outside the osel window %.2f to %.2f ns" \
                $name [expr {$pre_rise * 1e9}] [expr {$osel_rise * 1e9}] [expr {$osel_fall * 1e9}]]
        }
        wave::note [format "wake: pre_next rises at %.2f ns" [expr {$pre_rise * 1e9}]]
    } elseif {[wave::maximum $pre_next] >= $osel_level} {
        wave::fail "$name: pre_next rises in the quiet run"
    }

    # Sample the differential output
    set busr [wave::value_at $times [dict get $run busr] $osel_fall]
    set buss [wave::value_at $times [dict get $run buss] $osel_fall]
    set difference [expr {($busr - $buss) * 1e3}]
    wave::note [format "%s: sample at %.2f ns, busr %.4f V, buss %.4f V" \
        $case [expr {$osel_fall * 1e9}] $busr $buss]
    dict set differences $case $difference
}

# Print the figures
set wake [dict get $differences wake]
set quiet [dict get $differences quiet]
wave::figure diff_wake_mv $wake
wave::figure diff_quiet_mv $quiet
wave::figure shift_mv [expr {abs($wake - $quiet)}]
