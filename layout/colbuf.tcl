# colbuf layout

# Strip and channel
set strip_width 15.0
set ring_right 7.0
set device_gap 0.5
set track_first 7.5
set track_pitch 0.38
set track_half 0.085
set track_index {
    pbias 0 vdd 1 osel_b 2
    outr 3 outs 3 millgate 3
    osel 4
    busr 5 buss 5 tail 5
    pre 6 pre_b 7 inr 7 ins 7 park 8
    xr 9 xs 9 nbias 9
    yr 10 ys 10 vbp 10
    comr 11 coms 11
    dr 12 ds 12
    counterr 13 counters 13
    millr 14 mills 14 stackr 14 stacks 14 countr 14 counts 14
    zr 15 zs 15
    vcm 16
    refr 17 refs 17
    vss 18
    track 19 vcntr 19 vcnts 19
    shr_b 11
    earlyr 12 earlys 12
}

# One buffer from its output end inwards. Columns: name, kind, finger width,
# length, fingers, drain, gate, source, body, options. A source on the body
# net is tied down to the ring; "body" adds a strap from the ring to its track.
set buffer {
    {xmn% n 5 0.5 4 out% x% vss vss body}
    {gap 1.2}
    {xmp% p 8 0.5 5 out% y% vdd vdd body}
    {xmy% p 4 0.5 2 y% y% vdd vdd {}}
    {gap 2.0}
    {pair% A}
    {pair% B}
    {pair% B}
    {pair% A}
    {gap 2.0}
    {xmtail% p 10 0.5 6 com% pbias vdd vdd body}
    {xmg% p 0.42 0.15 1 y% pre vdd vdd {}}
    {xmcount%p p 4 1 1 counter% com% vcnt% vdd {}}
    {xmcount%q p 1 0.15 1 counter% pre vcnt% vdd {}}
    {xmop% p 16 0.15 1 out% osel_b bus% vdd {}}
    {gap 1.2}
    {xmon% n 4 0.15 1 out% osel bus% vss {}}
    {xmcount%n n 0.42 0.5 1 counter% com% count% vss {}}
    {xmcount%m n 0.42 0.15 1 count% pre vss vss {}}
    {xms% n 0.42 0.15 1 com% pre_b vss vss {}}
    {xm5% n 8 4 1 y% d% vss vss {}}
    {xm3% n 8 4 1 d% d% vss vss body}
    {xm4% n 8 4 1 x% d% vss vss {}}
    {xmd% n 0.42 0.15 1 d% pre_b vss vss {}}
    {xmx% n 0.84 0.15 1 x% pre_b stack% vss {}}
    {xmk% n 0.84 0.15 1 stack% park vss vss {}}
    {xmmil%n n 2 0.15 1 x% pre mill% vss {}}
    {xmsh% n 0.42 0.15 1 mill% park out% vss {}}
    {xmvcap% n 10 2 2 vss vcnt% vss vss {}}
    {gap 1.2}
    {xmvc% p 2 1 1 vcnt% shr_b vdd vdd body}
    {xmvk% p 2 1 1 vcnt% park vdd vdd {}}
    {gap 1.2}
    {xrz% res 0.35 0.6 1 mill% z% {} vss {}}
    {xmref% n 0.42 0.15 1 ref% track vcm vss {}}
    {gap 1.2}
    {xmmil% plvt 7 0.35 4 x% millgate mill% vdd body}
    {gap 1.2}
    {xme% n 6 0.5 1 y% nbias early% vss body}
    {xmes% n 1 0.15 1 early% counter% vss vss {}}
}

# Shared bias between the two buffers
set bias {
    {gap 1.2}
    {xmmilln n 2 0.15 1 millgate pre vss vss body}
    {xmparkn n 0.42 0.15 1 park pre vss vss {}}
    {xmnoff n 0.42 0.15 1 nbias pre_b vss vss {}}
    {gap 1.2}
    {xmmillp p 4 0.15 1 millgate pre vdd vdd {}}
    {xmparkp p 0.42 1 1 park pre vdd vdd {}}
    {xmpoff p 0.42 0.15 1 pbias pre vdd vdd {}}
    {xmpdiode p 5 0.5 2 pbias pbias vdd vdd body}
    {xmwake p 2 0.15 1 nbias pre_b tail vdd {}}
    {xmref p 4 1 1 tail vbp vdd vdd {}}
    {gap 1.2}
    {xmncopy n 2 0.5 1 pbias nbias vss vss body}
    {xmndiode n 2 0.5 1 nbias nbias vss vss {}}
    {gap 1.2}
}

# Capacitor units and their spacing. At 13.5 um the units keep capm.11's
# 1.34 um from the next strip's units.
set mim_width 13.5
set miller_unit 26
set hold_unit 24.4
set counter_unit 7
set unit_gap 1.0
set group_gap 2.0
set mim_left 0.3
set plate_strip {11.0 13.8}
set input_strip {8.5 11.0}
set island_clearance 1.34

# Input pair rows in the order A B B A: drain, gate, common source
set pair_rows {
    A {d% in% com%}
    B {x% ref% com%}
}

# Ports, labelled on metal
set port_names {inr ins outr outs vcm busr buss pre pre_b track osel osel_b shr_b vbp vdd vss}

# ---------------------------------------------------------------------------

set errors 0
set m2_shapes {}
set track_points [dict create]

proc fail {message} {
    global errors
    puts "colbuf: ERROR $message"
    incr errors
}

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return "[format %.3f [grid $value]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc track_x {net} {
    global track_index track_first track_pitch
    if {![dict exists $track_index $net]} {
        fail "no track for net $net"
        return $track_first
    }
    return [expr {$track_first + [dict get $track_index $net] * $track_pitch}]
}

proc note_m2 {net x0 y0 x1 y1} {
    global m2_shapes
    lappend m2_shapes [list $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# Whether a metal2 box keeps clear of other nets
proc m2_free {net x0 y0 x1 y1} {
    global m2_shapes
    foreach shape $m2_shapes {
        lassign $shape other u0 v0 u1 v1
        if {$net ne $other && $x0 < $u1 + 0.14 && $u0 < $x1 + 0.14 && $y0 < $v1 + 0.14 && $v0 < $y1 + 0.14} {
            return 0
        }
    }
    return 1
}

# Via from metal1 to metal2 with its pads, centred at x y; a wide pad
# for gate bars, a tall one on stripes
proc via1 {net x y {shape tall}} {
    if {$shape eq "wide"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    note_m2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Metal2 strap from a point in a device to the net's track
proc strap {net x y {shape tall}} {
    global track_points
    set tx [track_x $net]
    via1 $net $x $y $shape
    via1 $net $tx $y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$tx + 0.13}] [expr {$y + 0.16}]
    note_m2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$tx + 0.13}] [expr {$y + 0.16}]
    dict lappend track_points $net $y
}

# Via stack from a track up to metal3
proc stack3 {net y} {
    global track_points
    set x [track_x $net]
    via1 $net $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    note_m2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dict lappend track_points $net $y
}

# Place a generated cell so that its ring's upper right corner is at x y,
# and return the ring box in um
proc place {name generator parameters x y} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    select clear
    select cell $name
    set found [select bbox]
    # The well or pwell reaches 0.265 um past the ring's centre line.
    set right [expr {[lindex $found 2] * 0.005 - 0.265}]
    set top [expr {[lindex $found 3] * 0.005 - 0.265}]
    set dx [grid [expr {$x - $right}]]
    set dy [grid [expr {$y - $top}]]
    move e [um $dx]
    move n [um $dy]
    set found [select bbox]
    select clear
    return [list [expr {[lindex $found 0] * 0.005 + 0.265}] [expr {[lindex $found 1] * 0.005 + 0.265}] \
        [expr {[lindex $found 2] * 0.005 - 0.265}] [expr {[lindex $found 3] * 0.005 - 0.265}]]
}

# Contacts and metal1 over one side of a ring
proc ring_metal {x0 y0 x1 y1} {
    rect viali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect metal1 [expr {$x0 - 0.115}] [expr {$y0 - 0.145}] [expr {$x1 + 0.115}] [expr {$y1 + 0.145}]
}

# Evenly spread heights for straps over the diffusion
proc spread {bottom top count} {
    set heights {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend heights [expr {$bottom + ($top - $bottom) * $k / ($count + 1.0)}]
    }
    return $heights
}

# A transistor from the kit's generator, wired to the channel
proc mos {name kind w l nf drain gate source body options cursor} {
    global ring_right
    # The generator alternates gate contacts top and bottom below 0.26 um.
    if {$nf > 1 && $l < 0.26} {
        fail "$name: split it into single fingers, l = $l is too short for gate contacts on one side"
    }
    set generator [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 plvt sky130_fd_pr__pfet_01v8_lvt} $kind]
    set ring [place $name $generator [list w $w l $l nf $nf topc 1 botc 0 guard 1] $ring_right $cursor]
    lassign $ring left bottom right top
    set pitch [expr {$l + 0.29}]
    set low [expr {$bottom + 0.475}]
    set high [expr {$low + $w}]
    set pad_low [expr {$high + ($kind eq "n" ? 0.16 : 0.205)}]
    set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set stripes {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {$right - 0.57 - ($nf - $j) * $pitch}]
    }

    # Join the gate contacts
    set first [expr {[lindex $stripes 0] + $l / 2.0 + 0.145}]
    set last [expr {[lindex $stripes end] - $l / 2.0 - 0.145}]
    rect metal1 [expr {$first - $pad_half}] $pad_low [expr {$last + $pad_half}] [expr {$pad_low + 0.26}]

    # Tie the body ring to its rail and the sources to the ring
    ring_metal $right $bottom $right $top
    set tied [expr {$source eq $body}]
    if {$tied} {
        ring_metal $left $bottom $right $bottom
        for {set j 1} {$j <= $nf} {incr j 2} {
            set x [lindex $stripes $j]
            rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $low
        }
    }

    # Strap the terminals
    set straps {}
    if {$drain ne $gate} {
        lappend straps [list gate $gate]
    } else {
        set x [lindex $stripes 0]
        rect metal1 [expr {$x - 0.115}] [expr {$high - 0.3}] [expr {$x + 0.315}] [expr {$pad_low + 0.26}]
    }
    set inside [list [list drain $drain]]
    if {!$tied} {
        if {$w < 1.3} {
            lappend straps [list below $source]
        } else {
            lappend inside [list source $source]
        }
    }
    if {[lsearch $options body] >= 0} {
        lappend inside [list body $body]
    }
    foreach item $inside y [spread [expr {$low + 0.05}] [expr {$high - 0.05}] [llength $inside]] {
        lappend straps [list {*}$item $y]
    }
    foreach item $straps {
        lassign $item role net y
        switch $role {
            gate {
                strap $net [expr {$last + $pad_half - 0.16}] [expr {$pad_low + 0.13}] wide
            }
            drain {
                for {set j 0} {$j <= $nf} {incr j 2} {
                    via1 $net [lindex $stripes $j] $y
                }
                strap $net [lindex $stripes 0] $y
            }
            source {
                for {set j 1} {$j <= $nf} {incr j 2} {
                    via1 $net [lindex $stripes $j] $y
                }
                strap $net [lindex $stripes 1] $y
            }
            below {
                set x [lindex $stripes 1]
                set y [expr {$low - 0.28}]
                rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $low
                strap $net $x $y
            }
            body {
                strap $net $right $y
            }
        }
    }
    return $bottom
}

# Input pair row: dummy, two fingers of one device around its drain,
# dummy. The dummies sit on the common source, gate included, so they add no
# load to the drains.
proc pair_row {name drain gate common cursor} {
    global ring_right
    set w 15
    set l 0.5
    set ring [place $name sky130_fd_pr__pfet_01v8 [list w $w l $l nf 4 topc 1 botc 0 guard 1] $ring_right $cursor]
    lassign $ring left bottom right top
    set pitch [expr {$l + 0.29}]
    set low [expr {$bottom + 0.475}]
    set high [expr {$low + $w}]
    set pad_low [expr {$high + 0.205}]
    # Gate pads stay clear of the next finger's pad at short lengths
    set pad_half [expr {min(0.48, ($pitch - 0.14) / 2.0 - 0.01)}]
    set stripes {}
    for {set j 0} {$j <= 4} {incr j} {
        lappend stripes [expr {$right - 0.57 - (4 - $j) * $pitch}]
    }
    set gates {}
    for {set j 0} {$j < 4} {incr j} {
        lappend gates [expr {[lindex $stripes $j] + $pitch / 2.0}]
    }
    lassign $stripes s0 s1 s2 s3 s4
    lassign $gates g0 g1 g2 g3

    # Short each dummy to the common source beside it
    rect metal1 [expr {$s0 - 0.115}] $low [expr {$s1 + 0.115}] $high
    rect metal1 [expr {$s0 - 0.115}] [expr {$high - 0.3}] [expr {$g0 + $pad_half}] [expr {$pad_low + 0.23}]
    rect metal1 [expr {$s3 - 0.115}] $low [expr {$s4 + 0.115}] $high
    rect metal1 [expr {$g3 - $pad_half}] [expr {$high - 0.3}] [expr {$s4 + 0.115}] [expr {$pad_low + 0.23}]

    # Common source to the well ring
    ring_metal $right $bottom $right $top
    ring_metal $left $bottom $right $bottom
    foreach x [list $s0 $s1 $s3 $s4] {
        rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $low
    }

    # Gate, drain and well
    rect metal1 [expr {$g1 - $pad_half}] $pad_low [expr {$g2 + $pad_half}] [expr {$pad_low + 0.26}]
    strap $gate [expr {$g2 + $pad_half - 0.16}] [expr {$pad_low + 0.13}] wide
    lassign [spread [expr {$low + 0.05}] [expr {$high - 0.05}] 2] y1 y2
    strap $drain $s2 $y1
    strap $common $right $y2
    return $bottom
}

# Poly resistor from the kit's generator, its ring on the body net
proc resistor {name l first second body cursor} {
    global ring_right
    set ring [place $name sky130_fd_pr__res_high_po_0p35 [list l $l guard 1] $ring_right $cursor]
    lassign $ring left bottom right top
    set x [expr {($left + $right) / 2.0}]
    set middle [expr {($bottom + $top) / 2.0}]
    ring_metal $right $bottom $right $top
    strap $first $x [expr {$middle + 1.4}]
    strap $second $x [expr {$middle - 1.4}]
    return $bottom
}

# Lay a list of rows down from the cursor, and return the new cursor
proc stack {rows side cursor} {
    global pair_rows device_gap ring_right
    set joined 0
    foreach row $rows {
        set row [string map [list % $side] $row]
        set kind [lindex $row 1]
        if {[lindex $row 0] eq "gap"} {
            set cursor [expr {$cursor - $kind}]
            set joined 0
            continue
        }

        # Separate rings within a cluster, with their rails joined
        if {$joined} {
            rect metal1 [expr {$ring_right - 0.115}] [expr {$cursor - $device_gap}] [expr {$ring_right + 0.115}] $cursor
            set cursor [expr {$cursor - $device_gap}]
        }
        set joined 1
        if {[string match pair* [lindex $row 0]]} {
            set name "xmpair${side}[incr ::pair_count]"
            set nets [string map [list % $side] [dict get $pair_rows $kind]]
            set cursor [pair_row $name {*}$nets $cursor]
        } elseif {$kind eq "res"} {
            lassign $row name kind w l nf first second source body
            set cursor [resistor $name $l $first $second $body $cursor]
        } else {
            set cursor [mos {*}$row $cursor]
        }
    }
    return $cursor
}

# MIM units from the kit's generator, trimmed to the pitch. The generator
# puts the bottom plate's contact beside the unit, which would leave the
# strip, so each unit is flattened and that contact cut off; the bottom
# plates are joined in metal3 and taken down between the units instead.
# Magic extracts the metal4 over a plate as extra capacitance between the
# plates (37 fF on a full unit), so only a strip of the top plate's metal4
# and vias is kept.
proc mim_unit {name height y width left strip} {
    box [um $left] [um [expr {$y - 0.2}]] [um $left] [um [expr {$y - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $height
    select clear
    select cell $name
    flatten -doinplace $name
    select clear
    lassign $strip strip_left strip_right
    box [um [expr {$left + $width + 0.4}]] [um [expr {$y - 1}]] [um 16.5] [um [expr {$y + $height + 1}]]
    erase metal3
    box [um [expr {$left - 0.5}]] [um [expr {$y - 0.5}]] [um $strip_left] [um [expr {$y + $height + 0.5}]]
    erase via3,metal4
    box [um $strip_right] [um [expr {$y - 0.5}]] [um 16.5] [um [expr {$y + $height + 0.5}]]
    erase via3,metal4
}

# Group of three units from capacitor edge y going away from the bus
# (direction -1 downwards, +1 upwards); returns the far capacitor edge
proc mim_group {name top bottom height y direction} {
    global unit_gap mim_left mim_width plate_strip
    set edges {}
    for {set k 1} {$k <= 3} {incr k} {
        set near $y
        set far [expr {$y + $direction * $height}]
        mim_unit "$name$k" $height [expr {min($near, $far)}] $mim_width $mim_left $plate_strip
        lappend edges [list $near $far]
        set y [expr {$far + $direction * $unit_gap}]
    }
    set start [lindex $edges 0 0]
    set end [lindex $edges 2 1]

    # Join bottom plates and top plates across the gaps
    rect metal3 $mim_left [expr {$start - $direction * 0.2}] [expr {$mim_left + $mim_width + 0.4}] [expr {$end + $direction * 0.2}]
    rect metal4 [lindex $plate_strip 0] $start [lindex $plate_strip 1] $end

    # Take the bottom plate down in the first gap that no strap crosses
    set x [track_x $bottom]
    foreach pair [lrange $edges 0 1] {
        set gap_middle [expr {[lindex $pair 1] + $direction * $unit_gap / 2.0}]
        if {[m2_free $bottom [expr {$x - 0.2}] [expr {$gap_middle - 0.2}] [expr {$x + 0.2}] [expr {$gap_middle + 0.2}]]} {
            stack3 $bottom $gap_middle
            return $end
        }
    }
    fail "$name: every gap is crossed by a strap, so the bottom plate has no way down"
    return $end
}

# Counter-charge units after the Miller group, on the right of the band so
# that their plates lie over the input and counter tracks. The input unit's
# top plate lands on an island on the Miller side, and the reference unit's
# is joined in metal4 to the hold group that follows. Returns the far
# capacitor edge.
proc mim_counter {name input reference bottom edge direction} {
    global mim_left mim_width counter_unit unit_gap group_gap island_clearance plate_strip input_strip
    set size $counter_unit
    set left [expr {$mim_left + $mim_width - $size}]
    set near [expr {$edge + $direction * (2 * $island_clearance + 1.4)}]
    set middle [expr {$near + $direction * $size}]
    mim_unit "${name}in" $size [expr {min($near, $middle)}] $size $left $input_strip
    set second [expr {$middle + $direction * $unit_gap}]
    set far [expr {$second + $direction * $size}]
    mim_unit "${name}ref" $size [expr {min($second, $far)}] $size $left $plate_strip

    # Join the bottom plates, and take them down between the units, since
    # no via2 may sit under a plate
    rect metal3 $left [expr {$near - $direction * 0.2}] [expr {$left + $size + 0.4}] [expr {$far + $direction * 0.2}]
    set tx [track_x $bottom]
    set y [expr {$middle + $direction * $unit_gap / 2.0}]
    if {[m2_free $bottom [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}]]} {
        stack3 $bottom $y
    } else {
        fail "$name: a strap crosses the gap between the units, so the bottom plate has no way down"
    }

    # Input plate to its island, reference plate to the hold group
    mim_island $input $near [expr {-$direction}] [expr {$edge + $direction * 1.2}]
    rect metal4 [lindex $plate_strip 0] [expr {$second + $direction * 1.0}] [lindex $plate_strip 1] [expr {$far + $direction * ($group_gap + 1.0)}]
    return $far
}

# Landing for a top plate: metal4 from the plate to a metal3 island clear of
# every MIM, and down to the track
proc mim_island {net edge direction limit} {
    global island_clearance
    set x [track_x $net]
    set y [expr {$edge + $direction * ($island_clearance + 0.3)}]

    # Step away from the capacitor until no strap crosses the landing
    while {![m2_free $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]]} {
        set y [expr {$y + $direction * 0.5}]
        if {$direction * ($limit - $y) < 0.6} {
            fail "$net: no free place for the top plate's landing"
            break
        }
    }
    stack3 $net $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.3}] [expr {$edge - $direction * 2.0}] [expr {$x + 0.3}] [expr {$y + $direction * 0.3}]
}

# ---------------------------------------------------------------------------

load colbuf -force
set pair_count 0

# Devices from the top down: reset buffer, bias, signal buffer reversed
set top_margin 0.4
set cursor [expr {-$top_margin}]
set cursor [stack $buffer r $cursor]
set cursor [stack $bias {} $cursor]
set reversed {}
foreach row $buffer {
    set reversed [linsert $reversed 0 $row]
}
set pair_count 0
set cursor [stack $reversed s $cursor]
set device_bottom $cursor
puts "colbuf: devices span [format %.2f [expr {-$device_bottom}]] um"

# Bus lines and capacitor bands. The device stack hangs from y = 0; the
# capacitor band is laid out from both ends of the strip.
set mim_span [expr {2 * (3 * $miller_unit + 3 * $hold_unit + 5 * $unit_gap + 2 * $island_clearance + 1.4 + 2 * $counter_unit + $group_gap)}]
set end_space [expr {0.15 + 1.0 + 0.3 + 0.6 + $island_clearance}]
set center_space [expr {2 * $island_clearance + 2 * 0.6 + 0.4}]
set height [expr {max(-$device_bottom + 2 * 0.6, $mim_span + 2 * $end_space + $center_space)}]
set strip_top [grid [expr {($height - (-$device_bottom)) / 2.0}]]
set strip_bottom [grid [expr {$strip_top - $height}]]

foreach side {r s} direction {-1 1} edge [list $strip_top $strip_bottom] {
    set bus_near [expr {$edge + $direction * 0.15}]
    set bus_far [expr {$bus_near + $direction * 1.0}]
    rect metal3 0 $bus_near $strip_width $bus_far
    stack3 bus$side [expr {($bus_near + $bus_far) / 2.0}]
    set capacitor [expr {$bus_far + $direction * (0.3 + 0.6 + $island_clearance)}]
    set end [mim_group xcc$side z$side out$side $miller_unit $capacitor $direction]
    mim_island z$side $capacitor [expr {-$direction}] $bus_far
    set end [mim_counter xcount$side in$side ref$side counter$side $end $direction]
    set capacitor [expr {$end + $direction * $group_gap}]
    set end [mim_group xcref$side ref$side vss $hold_unit $capacitor $direction]
    mim_island ref$side $end $direction [expr {($strip_top + $strip_bottom) / 2.0}]
}

# Run pre alongside both inputs, so that no bus track lies next to an input
foreach net {inr ins} {
    set heights [dict get $track_points $net]
    dict lappend track_points pre [expr {[tcl::mathfunc::min {*}$heights] - 1.0}]
    dict lappend track_points pre [expr {[tcl::mathfunc::max {*}$heights] + 1.0}]
}

# Tracks
dict for {net heights} $track_points {
    set index [dict get $track_index $net]
    set x [track_x $net]
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.16}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.16}]
    rect metal1 [expr {$x - $track_half}] $low [expr {$x + $track_half}] $high
    lappend track_spans [list $index $net $low $high]

    # Fill between pads too close to leave a legal notch
    set sorted [lsort -real $heights]
    foreach below [lrange $sorted 0 end-1] above [lrange $sorted 1 end] {
        if {$above - $below < 0.46} {
            rect metal1 [expr {$x - 0.13}] $below [expr {$x + 0.13}] $above
        }
    }
}

# Check that no two nets share a track over the same heights
set count [llength $track_spans]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $track_spans $i] index net low high
        lassign [lindex $track_spans $j] index_other net_other low_other high_other
        if {$index == $index_other && $low < $high_other + 0.14 && $low_other < $high + 0.14} {
            fail "tracks of $net and $net_other overlap on track $index"
        }
    }
}

# Check metal2 spacing between nets
set count [llength $m2_shapes]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $m2_shapes $i] net x0 y0 x1 y1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $m2_shapes $j] other u0 v0 u1 v1
        if {$net ne $other && $x0 < $u1 + 0.14 && $u0 < $x1 + 0.14 && $y0 < $v1 + 0.14 && $v0 < $y1 + 0.14} {
            fail [format "metal2 of %s and %s meet near (%.2f, %.2f)" $net $other $x0 $y0]
        }
    }
}

# Port labels on metal in the top cell
foreach name $port_names {
    if {$name in {busr buss}} {
        set y [expr {$name eq "busr" ? $strip_top - 0.65 : $strip_bottom + 0.65}]
        box [um 0.5] [um [expr {$y - 0.3}]] [um 1.5] [um [expr {$y + 0.3}]]
        label $name c metal3
    } else {
        set x [track_x $name]
        set heights [dict get $track_points $name]
        set y [lindex [lsort -real $heights] 0]
        box [um [expr {$x - $track_half}]] [um [expr {$y - 0.16}]] [um [expr {$x + $track_half}]] [um [expr {$y + 0.16}]]
        label $name c metal1
    }
    port make
}

puts [format "colbuf: strip %.2f x %.2f um, %.0f um2" $strip_width $height [expr {$strip_width * $height}]]

# Write the layout
file mkdir build/layout
select top cell
gds write build/layout/colbuf.gds
cd build/layout
writeall force
cd ../..
if {$errors > 0} {
    puts "colbuf: $errors errors, layout not usable"
    exit 1
}
puts "colbuf: written to build/layout"
quit -noprompt
