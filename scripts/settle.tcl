# Bus settling, each line read at the 50 % fall of the live pair's osel

source [file join [file dirname [info script]] wave.tcl]

set folder [wave::run_folder $argv]
set columns {time pre osel busr buss}

# Direction of each line's step in each case
set steps {
    up   {busr 1 buss -1}
    down {busr -1 buss 1}
}

set errors {}
set wakes {}
foreach case {up down} {
    set name settle_$case.dat
    set run [wave::read_table [file join $folder $name] $columns 3]
    set final [wave::read_table [file join $folder settle_${case}_final.dat] $columns 2]
    set times [dict get $run time]
    wave::check_time $name $times

    # Find the control edges
    set osel [dict get $run osel]
    set pre [dict get $run pre]
    set osel_level [wave::threshold $name osel $osel]
    set pre_level [wave::threshold $name pre $pre]
    set osel_rise [wave::first_crossing $name osel $times $osel $osel_level rise]
    set osel_fall [wave::first_crossing $name osel $times $osel $osel_level fall $osel_rise]
    set pre_rise [wave::first_crossing $name pre $times $pre $pre_level rise]
    set pre_fall [wave::first_crossing $name pre $times $pre $pre_level fall $pre_rise]

    # Check the wake against the output-select half-clock
    set half_clock [expr {$osel_fall - $osel_rise}]
    set wake [expr {$osel_rise - $pre_rise}]
    if {$pre_rise >= $osel_rise} {
        wave::fail [format "%s: pre rises %.2f ns after osel (swapped edges)" $name [expr {-$wake * 1e9}]]
    }
    if {$wake < 0.9 * $half_clock || $wake > 1.1 * $half_clock} {
        wave::fail [format "%s: wake of %.2f ns is not the %.2f ns half-clock within 10 %%" \
            $name [expr {$wake * 1e9}] [expr {$half_clock * 1e9}]]
    }
    if {$pre_fall <= $osel_fall} {
        wave::fail [format "%s: pre falls %.2f ns before osel" $name [expr {($osel_fall - $pre_fall) * 1e9}]]
    }
    if {[lindex [dict get $final time] end] <= $osel_fall} {
        wave::fail "settle_${case}_final.dat ends before the sample instant"
    }
    wave::note [format "%s: wake %.2f ns, osel high %.2f ns, sample at %.2f ns" \
        $case [expr {$wake * 1e9}] [expr {$half_clock * 1e9}] [expr {$osel_fall * 1e9}]]
    lappend wakes $wake

    # Measure each line against its final value
    foreach line {busr buss} {
        set values [dict get $run $line]
        set start [wave::value_at $times $values $osel_rise]
        set sampled [wave::value_at $times $values $osel_fall]
        set settled [lindex [dict get $final $line] end]
        set moved [expr {($settled - $start) * [dict get $steps $case $line]}]
        if {$moved < 0.4} {
            wave::fail [format "%s: %s moved %.1f mV in the expected direction, at least 400 mV is needed (no step)" \
                $name $line [expr {$moved * 1e3}]]
        }
        set error [expr {abs($sampled - $settled) * 1e3}]
        wave::note [format "%s %s: %.4f V to %.4f V, %.4f V at the sample, error %.4f mV" \
            $case $line $start $settled $sampled $error]
        dict set errors error_${case}_${line}_mv $error
    }
}

# Print the figures
dict for {name error} $errors {
    wave::figure $name $error
}
wave::figure wake_ns [expr {[tcl::mathfunc::min {*}$wakes] * 1e9}]
wave::figure error_mv [tcl::mathfunc::max {*}[dict values $errors]]
