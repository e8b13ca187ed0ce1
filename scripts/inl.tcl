# Integral nonlinearity over the photocurrent levels

source [file join [file dirname [info script]] wave.tcl]

set folder [wave::run_folder $argv]
set levels 16
set full_scale 0.5

set table [wave::read_table [file join $folder inl.dat] {iph vout} $levels]
set currents [dict get $table iph]
set outputs [dict get $table vout]
if {[llength $currents] != $levels} {
    wave::fail "inl.dat has [llength $currents] rows, exactly $levels are needed"
}
for {set level 1} {$level < $levels} {incr level} {
    if {[lindex $currents $level] <= [lindex $currents [expr {$level - 1}]]} {
        wave::fail "inl.dat: photocurrent of level $level does not rise above level [expr {$level - 1}]"
    }
}

# Fit the least-squares line about the means
lassign [wave::line_fit $currents $outputs] slope mean_current mean_output
wave::note [format "fit: %.6g V/A, %.6f V at %.4g A" $slope $mean_output $mean_current]

# Take each level's residual
set residuals {}
set level 0
foreach current $currents output $outputs {
    set residual [expr {($output - $mean_output - $slope * ($current - $mean_current)) * 1e3}]
    wave::note [format "level %2d: %.4g A, %.6f V, residual %.4f mV" $level $current $output $residual]
    lappend residuals $residual
    incr level
}

# Print the figures
set worst 0.0
set level 0
foreach residual $residuals {
    wave::figure [format "residual_%02d_mv" $level] $residual
    set worst [expr {max($worst, abs($residual))}]
    incr level
}
wave::figure inl_pct [expr {$worst / ($full_scale * 1e3) * 100}]
