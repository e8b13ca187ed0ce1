# Datasheet plots from a sign-off run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts common.tcl]
set_messages plots ERROR stderr

set spec build/signoff/ascolgate/spec
set values $spec/values.csv

# Print the worst corners from a folder's values.csv alone with --worst
set folder [option_folder --worst "tclsh scripts/plots.tcl ?--worst FOLDER?"]
set check [expr {$folder ne ""}]
if {$check} {
    set values [file join $folder values.csv]
}
cd $root

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed"
    }
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

# Corner of a row's worst figure, from values.csv
proc worst_corner {row sense} {
    global values
    set table [read_values $values]
    if {![dict exists $table $row]} {
        fail "no figure of $row in $values"
    }
    lassign [worst_of [dict get $table $row] $sense] worst at
    return [lindex [split $at " "] 0]
}

# Stop at the corners with --worst
if {$check} {
    set linearity [worst_corner linearity max]
    set noise [worst_corner noise max]
    puts "linearity_corner = $linearity"
    puts "noise_corner = $noise"
    exit 0
}

set style "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset grid\n"

# Bus settling at the hand-over, typical, case up
set data $spec/settle/tt/settle_up.dat
if {![file readable $data]} {
    fail "cannot read $data"
}
gnuplot "$style
set output 'doc/settle.png'
set xlabel 'time (ns)'
set ylabel 'bus line (V)'
set key bottom right
plot '$data' using (\$1*1e9-7000):4 skip 1 with lines lw 2 title 'busr', \
     '' using (\$1*1e9-7000):5 skip 1 with lines lw 2 title 'buss', \
     '' using (\$1*1e9-7000):(\$3/4) skip 1 with lines dt 2 title 'osel / 4'
"
note "wrote doc/settle.png from $data"

# Linearity residuals at the worst corner, both gains
set corner [worst_corner linearity max]
set post $spec/inl/$corner/post.log
# The post step reads the high-gain run first and the low-gain run second
set reads 0
set tables {high {} low {}}
foreach line [split [read_text $post] "\n"] {
    if {[regexp {^inl: read } $line]} {
        incr reads
        set gain [lindex {none high low} [expr {min($reads, 2)}]]
    }
    if {[regexp {^inl: level\s+([0-9]+): ([0-9.eE+-]+) A, ([0-9.eE+-]+) V, residual ([0-9.eE+-]+) mV} $line -> level current vout residual]} {
        dict lappend tables $gain "$level $residual"
    }
}
if {$reads != 2} {
    fail "$post: $reads runs read, 2 expected"
}
foreach gain {high low} {
    if {[llength [dict get $tables $gain]] != 16} {
        fail "$post: [llength [dict get $tables $gain]] levels at $gain gain, 16 expected"
    }
    write_text build/inl_$gain.dat "[join [dict get $tables $gain] \n]\n"
}
gnuplot "$style
set output 'doc/inl.png'
set xlabel 'photocurrent level'
set ylabel 'residual from the fit (mV)'
set title 'INL at $corner'
plot 'build/inl_high.dat' using 1:2 with linespoints lw 2 title 'high gain', \
     'build/inl_low.dat' using 1:2 with linespoints lw 2 title 'low gain'
"
note "wrote doc/inl.png from $post"

# Noise terms at the worst corner
set corner [worst_corner noise max]
set log $spec/noise/$corner/run.log
set terms {ctia_uv CTIA ktc_uv kTC follower_uv follower bias_uv bias vcm_uv vcm buffer_uv pair reference_uv references total_uv total}
set rows {}
set text [read_text $log]
foreach {name label} $terms {
    if {![regexp -line "^$name = (\[0-9.eE+-\]+)\$" $text -> value]} {
        fail "$log: no $name"
    }
    lappend rows "\"$label\" $value"
}
write_text build/noise_terms.dat "[join $rows \n]\n"
gnuplot "$style
set output 'doc/noise.png'
set ylabel 'output-referred rms (uV)'
set title 'Noise terms at $corner'
set style fill solid 0.6
set boxwidth 0.6
set yrange \[0:*\]
plot 'build/noise_terms.dat' using 0:2:xtic(1) with boxes notitle
"
note "wrote doc/noise.png from $log"
