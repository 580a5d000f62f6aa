# Reeline bias layout

namespace eval reeline::bias {
    # transistors as in the schematic: model, total w, l, fingers, gate, drain, source, bulk
    variable devices {
        XMp1 pfet_01v8_lvt 20   1    5  vbp    vbn    vdd    vdd
        XMp2 pfet_01v8_lvt 20   1    5  vbp    vbp    vdd    vdd
        XMpr pfet_01v8_lvt 168  1    42 vbp    vgb    vdd    vdd
        XMc1 nfet_01v8_lvt 10   0.15 2  vbn    vbn    drain1 vss
        XMc2 nfet_01v8_lvt 10   0.15 2  vbn    vbp    drain2 vss
        XMn1 nfet_01v8     1.8  0.15 1  vbn    drain1 vss    vss
        XMn2 nfet_01v8     7.2  0.15 4  vbn    drain2 rb     vss
        XMs1 pfet_01v8_lvt 0.42 20   1  vss    start  vdd    vdd
        XMs2 nfet_01v8     1    0.5  1  vbn    start  vss    vss
        XMs3 nfet_01v8     1    0.5  1  start  vbp    vbn    vss
        XMt  pfet_01v8_lvt 8    1    2  vbp    tail   vdd    vdd
        XMia pfet_01v8_lvt 32   0.5  8  target fold_a tail   vdd
        XMib pfet_01v8_lvt 32   0.5  8  sense  fold_b tail   vdd
        XMsa nfet_01v8     4    1    2  vsink  fold_a vss    vss
        XMsb nfet_01v8     4    1    2  vsink  fold_b vss    vss
        XMca nfet_01v8     4    0.5  1  vcn    mirror fold_a vss
        XMcb nfet_01v8     4    0.5  1  vcn    vcas   fold_b vss
        XMpa pfet_01v8_lvt 64   1    16 vcp    mirror load_a load_a
        XMpb pfet_01v8_lvt 64   1    16 vcp    vcas   load_b load_b
        XMla pfet_01v8_lvt 64   1    16 mirror load_a vdd    vdd
        XMlb pfet_01v8_lvt 64   1    16 mirror load_b vdd    vdd
        XMb1 pfet_01v8_lvt 4    1    1  vbp    vsink  vdd    vdd
        XMb2 nfet_01v8     2    1    1  vsink  vsink  vss    vss
        XMb3 pfet_01v8_lvt 2    1    1  vbp    vcn    vdd    vdd
        XMb4 nfet_01v8     0.5  3    1  vcn    vcn    vss    vss
        XMb5 nfet_01v8     1    1    1  vsink  vcp    vss    vss
        XMb6 pfet_01v8_lvt 3    1    1  vcp    vcp    vdd    vdd
    }

    # resistors: model, w, l, two ends (the divider is listed from VDD down)
    variable resistors {
        XRb res_generic_po 1    38 rb     vss
        XR1 res_high_po    0.69 70 vdd    tap1
        XR2 res_high_po    0.69 70 tap1   tap2
        XR3 res_high_po    0.69 70 tap2   tap3
        XR4 res_high_po    0.69 70 tap3   target
        XR5 res_high_po    0.69 70 target vss
    }
    variable divider {XR1 XR2 XR3 XR4 XR5}

    # VCAS bypass: unit w, l and count, top plate first
    variable bypass {XCc 30 30 14 vcas vss}

    # Matched groups
    # Each group is one array of single units of the same size. Units of every device are
    # spread over the array so that each device's centroid sits at the array's centre, and
    # a two-row array is folded so that the second row mirrors the first. Devices with
    # their own bulk are kept in separate wells, two blocks each in ABBA order.
    variable arrays {
        mirror   {devices {XMp2 XMp1 XMpr XMt XMb1} unit 1 rows 2 dummies 1}
        pair     {devices {XMn1 XMn2} unit 1 rows 1 dummies 2}
        cascode  {devices {XMc1 XMc2} unit 1 rows 1 dummies 1}
        startup  {devices {XMs2 XMs3} unit 1 rows 1 dummies 0}
        kick     {devices {XMs1} unit 1 rows 1 dummies 0}
        input    {devices {XMia XMib} unit 1 rows 1 dummies 1}
        sink     {devices {XMsa XMb2 XMsb} unit 1 rows 1 dummies 1}
        fold     {devices {XMca XMcb} unit 1 rows 1 dummies 1}
        load     {devices {XMla XMlb} unit 2 rows 2 dummies 1}
        cascoded {devices {XMpa XMpb} unit 2 rows 2 dummies 1 blocks 2}
        vcn_src  {devices {XMb3} unit 1 rows 1 dummies 0}
        vcn_ref  {devices {XMb4} unit 1 rows 1 dummies 0}
        vcp_src  {devices {XMb5} unit 1 rows 1 dummies 0}
        vcp_ref  {devices {XMb6} unit 1 rows 1 dummies 0}
    }

    # columns of the device area from the bypass outward, each listed from the bottom up
    variable columns {
        {pair cascode startup}
        {kick mirror}
        {sink fold vcn_ref vcp_src}
        {input load}
        {cascoded vcn_src}
        {vcp_ref}
    }

    # m4 buses from the bottom; vgb and xr arrive from the row under the bypass
    variable buses {
        vgb 0.7 xr 0.7 sense 0.7 vss 1.0 vdd 1.0 vbp 0.5 vbn 0.5 drain1 0.5 drain2 0.5
        rb 0.5 start 0.5 target 0.5 tail 0.5 fold_a 0.5 fold_b 0.5 mirror 0.5 load_a 0.5
        load_b 0.5 vsink 0.5 vcn 0.5 vcp 0.5
    }

    # rules used by the wiring (um)
    variable height 32.74
    variable track_pitch 0.7
    variable track_width 0.4
    variable slot_pitch 0.8
    variable riser_width 0.4
    variable unit_gap 0.27
    variable block_gap 2.4
    variable array_gap 1.0
    variable column_gap 1.6
    variable bus_space 0.3
}

proc reeline::bias::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    reeline::rect $layer $x1 $y1 $x2 $y2
}

# Transistor lookups
proc reeline::bias::device {name} {
    variable devices
    foreach {instance model w l nf gate drain source bulk} $devices {
        if {$instance eq $name} {
            return [dict create model $model w [expr {double($w) / $nf}] l $l nf $nf \
                        gate $gate drain $drain source $source bulk $bulk]
        }
    }
    error "bias: no transistor $name"
}

# Generate one kit unit and measure it (um, from the unit's origin)
proc reeline::bias::unit {model w l nf top bottom} {
    variable units
    set key [list $model $w $l $nf $top $bottom]
    if {[info exists units($key)]} {
        return $units($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 0 viagate 0 topc $top botc $bottom]
    set diffusion [expr {[string match pfet* $model] ? "pdiff" : "ndiff"}]

    magic::pushstack $cell
    set saved [units]
    units microns
    box values -1000 -1000 1000 1000
    select area $diffusion
    set diff [select bbox]
    select clear
    box values -1000 -1000 1000 1000
    select area polycont
    set contacts [select bbox]
    select clear
    units {*}[lindex $saved 0]
    magic::popstack

    lassign $diff x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set shape [dict create cell $cell left $x1 right $x2 centre $centre \
                   half [expr {($y2 - $y1) / 2.0}] \
                   pitch [expr {($x2 - $x1 - 0.29) / $nf}]]
    lassign $contacts cx1 cy1 cx2 cy2
    if {$top} {
        dict set shape top [list [expr {$cy2 - 0.17 - $centre}] [expr {$cy2 - $centre}]]
    }
    if {$bottom} {
        dict set shape bottom [list [expr {$cy1 - $centre}] [expr {$cy1 + 0.17 - $centre}]]
    }
    set units($key) $shape
    return $shape
}

# Spread units of several devices symmetrically along a line
# Each unit goes to the ideal position of an even spread, and ties are broken in mirrored
# order on either half, so the line reads the same from both ends where the counts allow.
proc reeline::bias::spread {counts} {
    set total 0
    foreach {name count} $counts {
        incr total $count
    }
    set places {}
    set index 0
    foreach {name count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            set position [expr {($k + 0.5) * $total / double($count)}]
            set order [expr {$position < $total / 2.0 ? $index : -$index}]
            lappend places [list $position $order $name]
        }
        incr index
    }
    return [lmap place [lsort -real -index 0 [lsort -integer -index 1 $places]] {lindex $place 2}]
}

# Lay out the units of one group row by row, with dummies at the ends of every block
proc reeline::bias::pattern {spec} {
    set names [dict get $spec devices]
    set unit [dict get $spec unit]
    set rows [dict get $spec rows]
    set dummies [dict get $spec dummies]
    set blocks [expr {[dict exists $spec blocks] ? [dict get $spec blocks] : 1}]

    set counts {}
    foreach name $names {
        set nf [dict get [device $name] nf]
        if {$nf % $unit} {
            error "bias: $name has $nf fingers, not a multiple of $unit"
        }
        lappend counts $name [expr {$nf / $unit}]
    }

    # split wells: ABBA runs, one block of each device per row
    if {$blocks > 1} {
        if {[llength $names] != 2 || $rows != 2} {
            error "bias: split wells need two devices in two rows"
        }
        lassign $names first second
        set half [expr {[dict get $counts $first] / 2}]
        if {[dict get $counts $first] != [dict get $counts $second] || [dict get $counts $first] % 2} {
            error "bias: $first and $second must have equal, even unit counts"
        }
        set runs [list [list [lrepeat $half $first] [lrepeat $half $second]] \
                      [list [lrepeat $half $second] [lrepeat $half $first]]]
    } else {
        set line [spread $counts]
        set extra [expr {(-[llength $line]) % $rows}]
        if {$extra} {
            set middle [expr {[llength $line] / 2}]
            set line [linsert $line $middle {*}[lrepeat $extra dummy]]
        }
        set width [expr {[llength $line] / $rows}]
        set runs {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend runs [list [lrange $line [expr {$r * $width}] [expr {($r + 1) * $width - 1}]]]
        }
    }

    set result {}
    foreach row $runs {
        set blocks_out {}
        foreach run $row {
            lappend blocks_out [concat [lrepeat $dummies dummy] $run [lrepeat $dummies dummy]]
        }
        lappend result $blocks_out
    }
    return $result
}

# Plan one group: unit shapes, gate straps, channels and row heights
proc reeline::bias::plan {name} {
    variable arrays
    variable track_pitch
    variable unit_gap
    variable block_gap

    set spec [dict get $arrays $name]
    set names [dict get $spec devices]
    set unit [dict get $spec unit]
    set first [device [lindex $names 0]]
    set model [dict get $first model]
    set w [dict get $first w]
    set l [dict get $first l]
    foreach other $names {
        set d [device $other]
        if {[dict get $d model] ne $model || [dict get $d w] != $w || [dict get $d l] != $l} {
            error "bias: $other does not match the unit of group $name"
        }
    }

    # gate straps: one gate net on both ends, two nets one end each
    set gates {}
    foreach other $names {
        set gate [dict get [device $other] gate]
        if {$gate ni $gates} {
            lappend gates $gate
        }
    }
    if {[llength $gates] > 2} {
        error "bias: group $name has more than two gate nets"
    }
    set top_gate [lindex $gates 0]
    set bottom_gate [lindex $gates end]

    # channel nets, nearest the devices first
    set top_nets [list $top_gate]
    set bottom_nets [list $bottom_gate]
    foreach other $names {
        set d [device $other]
        if {[dict get $d drain] ni $top_nets} {
            lappend top_nets [dict get $d drain]
        }
        if {[dict get $d source] ni $bottom_nets} {
            lappend bottom_nets [dict get $d source]
        }
        if {[dict get $d bulk] ni $bottom_nets} {
            lappend bottom_nets [dict get $d bulk]
        }
    }

    # unit shapes for each gate side
    set both [expr {$top_gate eq $bottom_gate}]
    set shapes [dict create]
    foreach other [concat $names dummy] {
        if {$other eq "dummy" || $both} {
            set sides [list 1 $both]
        } elseif {[dict get [device $other] gate] eq $top_gate} {
            set sides {1 0}
        } else {
            set sides {0 1}
        }
        dict set shapes $other [unit $model $w $l $unit {*}$sides]
    }
    set shape [dict get $shapes [lindex $names 0]]
    set step [expr {[dict get $shape right] - [dict get $shape left] + $unit_gap}]

    # pad heights, the same for every unit of the group
    set half [dict get $shape half]
    set top_pad [dict get [dict get $shapes dummy] top]
    foreach other $names {
        if {[dict get [device $other] gate] eq $bottom_gate} {
            set bottom_pad [dict get [dict get $shapes $other] bottom]
        }
    }

    # rows, each with its tap, bottom channel, devices and top channel
    set layout [pattern $spec]
    set rows {}
    set y 0
    set width 0
    foreach row $layout {
        set bottom_track [expr {[lindex $bottom_pad 0] - 0.45}]
        set lowest [expr {$bottom_track - ([llength $bottom_nets] - 1) * $track_pitch}]
        set tap [expr {$lowest - 0.75}]
        set base [expr {$tap - 0.6}]
        set centre [expr {$y - $base}]
        set top_track [expr {[lindex $top_pad 1] + 0.45}]
        set highest [expr {$top_track + ([llength $top_nets] - 1) * $track_pitch}]
        set top [expr {$centre + $highest + 0.5}]

        # units along the row
        set x 0.9
        set places {}
        set block_edges {}
        foreach block $row {
            set start $x
            foreach token $block {
                lappend places [list $token $x]
                set x [expr {$x + $step}]
            }
            set owner [lsearch -inline -not -exact $block dummy]
            lappend block_edges [list $start [expr {$x - $unit_gap}] $owner]
            set x [expr {$x - $unit_gap + $block_gap}]
        }
        set width [expr {max($width, $x - $block_gap + 1.2)}]

        lappend rows [dict create centre $centre places $places blocks $block_edges \
            base $y top $top tap [expr {$centre + $tap}] \
            top_track [expr {$centre + $top_track}] \
            bottom_track [expr {$centre + $bottom_track}]]
        set y $top
        if {[dict exists $spec blocks]} {
            set y [expr {$y + 1.3}]
        }
    }

    return [dict create name $name spec $spec model $model w $w l $l unit $unit \
        shapes $shapes step $step half $half top_pad $top_pad bottom_pad $bottom_pad \
        top_gate $top_gate bottom_gate $bottom_gate both $both \
        top_nets $top_nets bottom_nets $bottom_nets rows $rows \
        width $width height $top]
}

# Track height of a net in one row's channels
proc reeline::bias::track {plan row net side} {
    variable track_pitch
    set nets [dict get $plan ${side}_nets]
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "bias: $net has no $side track in [dict get $plan name]"
    }
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {[dict get $row ${side}_track] + $sign * $index * $track_pitch}]
}

# Drop a via1 from an m1 strip onto a track
proc reeline::bias::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw one planned group with its lower-left corner at (x0, y0), tracks span wide
# Returns the tracks of every net as {y x1 x2} in the cell's coordinates.
proc reeline::bias::draw_array {plan x0 y0 width} {
    variable track_width
    set model [dict get $plan model]
    set pfet [string match pfet* $model]
    set unit [dict get $plan unit]
    set top_gate [dict get $plan top_gate]
    set bottom_gate [dict get $plan bottom_gate]
    set tracks [dict create]
    set half_track [expr {$track_width / 2.0}]

    foreach row [dict get $plan rows] {
        set centre [expr {$y0 + [dict get $row centre]}]
        set places [dict get $row places]

        # channel tracks
        foreach side {top bottom} {
            foreach net [dict get $plan ${side}_nets] {
                set y [expr {$y0 + [track $plan $row $net $side]}]
                rect metal2 $x0 [expr {$y - $half_track}] [expr {$x0 + $width}] [expr {$y + $half_track}]
                dict lappend tracks $net [list $y $x0 [expr {$x0 + $width}]]
            }
        }

        # units and their source and drain strips
        foreach place $places {
            lassign $place token x
            set shape [dict get $plan shapes $token]
            set x [expr {$x0 + $x}]
            box values 0 0 0 0
            getcell [dict get $shape cell] child 0 0 parent \
                [reeline::um [expr {$x - [dict get $shape left]}]] \
                [reeline::um [expr {$centre - [dict get $shape centre]}]]
            for {set j 0} {$j <= $unit} {incr j} {
                set strip [expr {$x + 0.145 + $j * [dict get $shape pitch]}]
                if {$token eq "dummy"} {
                    set net $top_gate
                    set side top
                } elseif {$j % 2} {
                    set net [dict get [device $token] drain]
                    set side top
                } else {
                    set net [dict get [device $token] source]
                    set side bottom
                }
                set y [expr {$y0 + [track $plan $row $net $side]}]
                rect metal1 [expr {$strip - 0.115}] $centre [expr {$strip + 0.115}] $y
                via1 $strip $y
            }
        }

        # gate straps, joined to their tracks past the last unit
        set first [expr {$x0 + [lindex $places 0 1] + 0.3}]
        set end [expr {$x0 + [lindex $places end 1] + [dict get $plan step] + 0.23}]
        foreach {side net} [list top $top_gate bottom $bottom_gate] {
            lassign [dict get $plan ${side}_pad] low high
            set low [expr {$centre + $low}]
            set high [expr {$centre + $high}]
            set middle [expr {($low + $high) / 2.0}]
            rect locali $first $low $end $high
            rect locali [expr {$end - 0.33}] [expr {$middle - 0.165}] $end [expr {$middle + 0.165}]
            set pad [expr {$end - 0.165}]
            rect mcon [expr {$pad - 0.085}] [expr {$middle - 0.085}] [expr {$pad + 0.085}] [expr {$middle + 0.085}]
            set y [expr {$y0 + [track $plan $row $net $side]}]
            rect metal1 [expr {$pad - 0.13}] $middle [expr {$pad + 0.13}] $y
            rect metal1 [expr {$pad - 0.13}] [expr {$middle - 0.145}] [expr {$pad + 0.13}] [expr {$middle + 0.145}]
            via1 $pad $y
        }

        # taps and wells, one of each for every block
        set tap [expr {$y0 + [dict get $row tap]}]
        foreach block [dict get $row blocks] {
            lassign $block start stop owner
            set start [expr {$x0 + $start}]
            set stop [expr {$x0 + $stop}]
            set bulk [dict get [device $owner] bulk]
            if {$pfet} {
                lassign {nsd nsc} implant contact
                rect nwell [expr {$start - 0.4}] [expr {$y0 + [dict get $row base]}] \
                    [expr {$stop + 0.4}] [expr {$y0 + [dict get $row top]}]
            } else {
                lassign {psd psc} implant contact
            }
            rect $implant $start [expr {$tap - 0.205}] $stop [expr {$tap + 0.205}]
            rect locali $start [expr {$tap - 0.085}] $stop [expr {$tap + 0.085}]
            rect $contact [expr {$start + 0.165}] [expr {$tap - 0.085}] [expr {$stop - 0.165}] [expr {$tap + 0.085}]
            rect mcon [expr {$start + 0.165}] [expr {$tap - 0.085}] [expr {$stop - 0.165}] [expr {$tap + 0.085}]
            rect metal1 [expr {$start - 0.58}] [expr {$tap - 0.25}] $stop [expr {$tap + 0.25}]
            set jumper [expr {$start - 0.45}]
            set y [expr {$y0 + [track $plan $row $bulk bottom]}]
            rect metal1 [expr {$jumper - 0.13}] $tap [expr {$jumper + 0.13}] $y
            via1 $jumper $y
        }
    }
    return $tracks
}

# Heights of the m4 buses, skipping the band that the VCAS plate exit needs
proc reeline::bias::bus_heights {reserved} {
    variable buses
    variable bus_space
    lassign $reserved low high
    set y 0.2
    set heights [dict create]
    foreach {net size} $buses {
        if {$y + $size + $bus_space > $low && $y < $high + $bus_space} {
            set y [expr {$high + $bus_space}]
        }
        dict set heights $net [list $y [expr {$y + $size}]]
        set y [expr {$y + $size + $bus_space}]
    }
    return $heights
}

# Drop a via3 from a riser or stack onto a bus
proc reeline::bias::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack the groups in columns, give each net a riser and return the risers by net
proc reeline::bias::draw_columns {x0 heights} {
    variable columns
    variable height
    variable array_gap
    variable column_gap
    variable slot_pitch
    variable riser_width
    set half [expr {$riser_width / 2.0}]

    set risers [dict create]
    set x $x0
    foreach column $columns {
        set plans {}
        set gaps {}
        set column_width 0
        set slots 0
        set total 0
        set previous {}
        foreach name $column {
            set plan [plan $name]
            lappend plans $plan

            # wells of two pfet groups in a row must clear the well spacing
            set space $array_gap
            if {[string match pfet* $previous] && [string match pfet* [dict get $plan model]]} {
                set space [expr {$array_gap + 0.35}]
            }
            if {$previous eq ""} {
                set space 0
            }
            lappend gaps $space
            set previous [dict get $plan model]
            set column_width [expr {max($column_width, [dict get $plan width])}]
            set total [expr {$total + [dict get $plan height] + $space}]
            incr slots [llength [lsort -unique [concat [dict get $plan top_nets] [dict get $plan bottom_nets]]]]
        }
        set column_width [expr {max($column_width, $slots * $slot_pitch + 1.2)}]
        if {$total > $height - 0.4} {
            error [format "bias: column {%s} is %.2f um tall, more than %.2f um" $column $total $height]
        }
        puts [format "bias: column {%s} %.2f um by %.2f um" $column $column_width $total]

        # groups from the bottom, with a riser for every net on a free slot of the column
        set y [expr {($height - $total) / 2.0}]
        set taken {}
        foreach plan $plans space $gaps {
            set y [expr {$y + $space}]
            set tracks [draw_array $plan $x $y $column_width]
            dict for {net list} $tracks {
                set slot [expr {$x + 0.6}]
                while {$slot in $taken} {
                    set slot [expr {$slot + $slot_pitch}]
                }
                if {$slot > $x + $column_width - 0.6} {
                    error "bias: no riser slot left for $net in [dict get $plan name]"
                }
                lappend taken $slot
                set ys [lmap track $list {lindex $track 0}]
                lassign [dict get $heights $net] low high
                lappend ys [expr {($low + $high) / 2.0}]
                set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
                set top [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $bottom + 0.8)}]
                rect metal3 [expr {$slot - $half}] $bottom [expr {$slot + $half}] $top
                foreach track $list {
                    set ty [lindex $track 0]
                    rect via2 [expr {$slot - 0.14}] [expr {$ty - 0.14}] [expr {$slot + 0.14}] [expr {$ty + 0.14}]
                }
                via3 $slot [expr {($low + $high) / 2.0}]
                dict lappend risers $net $slot
            }
            set y [expr {$y + [dict get $plan height]}]
        }
        set x [expr {$x + $column_width + $column_gap}]
    }
    return [list $risers [expr {$x - $column_gap}]]
}

# Generate resistors of one size side by side in one kit cell
# The kit draws their implant as one shape, which a single narrow high-po resistor would
# leave under its minimum width. Returns the cell, the end reach from the cell's centre,
# the pitch and the ends of each resistor.
proc reeline::bias::resistors {names} {
    variable resistors
    set nets {}
    foreach name $names {
        set found 0
        foreach {instance model w l a b} $resistors {
            if {$instance eq $name} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "bias: no resistor $name"
        }
        if {[info exists size] && $size ne [list $model $w $l]} {
            error "bias: resistors {$names} differ in size"
        }
        set size [list $model $w $l]
        lappend nets [list $a $b]
    }
    set count [llength $names]
    if {$model eq "res_high_po"} {
        set model [format "res_high_po_%s" [string map {. p} [format %.2f $w]]]
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nx $count guard 0]
    lassign [extent $cell metal1] x1 y1 x2 y2
    lassign [extent $cell xpolycontact] x1
    set pitch [expr {$count > 1 ? (-2.0 * $x1 - $w) / ($count - 1) : 0}]
    return [dict create cell $cell reach [expr {$y2 - 1.05}] half $y2 pitch $pitch nets $nets]
}

# Place generated resistors along x with their right ends at right, the lowest centred on y
# Returns the y of each resistor from the bottom and the x of both ends.
proc reeline::bias::place_resistors {shape right y} {
    set count [llength [dict get $shape nets]]
    set pitch [dict get $shape pitch]
    set centre [expr {$right - [dict get $shape half]}]
    set middle [expr {$y + ($count - 1) * $pitch / 2.0}]
    box values 0 0 0 0
    getcell [dict get $shape cell] 90 child 0 0 parent [reeline::um $centre] [reeline::um $middle]
    set reach [dict get $shape reach]
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ys [expr {$y + $k * $pitch}]
    }
    return [list $ys [expr {$centre - $reach}] [expr {$centre + $reach}]]
}

# Net that two resistors share
proc reeline::bias::common {nets others} {
    foreach net $nets {
        if {$net in $others} {
            return $net
        }
    }
    error "bias: resistors {$nets} and {$others} share no net"
}

# m1 stub from a resistor end to an m2 lane
proc reeline::bias::stub {x y lane} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $lane
    via1 $x $lane
}

# Rb and the VDD/5 divider, lying under the bypass with their right ends at right
# The divider is a stack of equal segments joined at alternate ends; its top end and both
# ends of its bottom segment leave on m2 lanes, as do both ends of Rb.
proc reeline::bias::draw_resistors {right} {
    variable divider
    set lanes [dict create rb 5.4 vss 6.2 target 7.0 vdd 0]
    set starts [dict create]

    # Rb
    set shape [resistors XRb]
    lassign [place_resistors $shape $right 4.0] ys west east
    lassign [lindex [dict get $shape nets] 0] east_net west_net
    foreach {x net} [list $west $west_net $east $east_net] {
        stub $x 4.0 [dict get $lanes $net]
        dict lappend starts $net $x
    }

    # divider, bottom segment first
    # A net shared by two segments sits at the same end of both, so the ends alternate.
    set segments [lreverse $divider]
    set count [llength $segments]
    set shape [resistors $segments]
    lassign [place_resistors $shape $right 8.6] ys ends(west) ends(east)
    set nets [dict get $shape nets]
    set top [lindex $ys end]
    dict set lanes vdd [expr {$top + 1.2}]
    set lower_side west
    for {set i 0} {$i < $count} {incr i} {
        set y [lindex $ys $i]
        set mine [lindex $nets $i]
        set upper_side [expr {$lower_side eq "east" ? "west" : "east"}]

        # ends toward the segments below and above
        if {$i == 0} {
            set upper [common $mine [lindex $nets 1]]
            set lower [lsearch -inline -not -exact $mine $upper]
            foreach {net side} [list $lower $lower_side $upper $upper_side] {
                stub $ends($side) $y [dict get $lanes $net]
                dict lappend starts $net $ends($side)
            }
        } else {
            set lower [common $mine [lindex $nets [expr {$i - 1}]]]
            set upper [lsearch -inline -not -exact $mine $lower]
            set x $ends($lower_side)
            rect metal1 [expr {$x - 0.25}] [lindex $ys [expr {$i - 1}]] [expr {$x + 0.25}] $y
        }
        if {$i == $count - 1} {
            stub $ends($upper_side) $y [dict get $lanes $upper]
            dict lappend starts $upper $ends($upper_side)
        }
        set lower_side $upper_side
    }

    # lanes, run out toward the device area
    dict for {net xs} $starts {
        set lane [dict get $lanes $net]
        dict set starts $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $lane]
    }
    return $starts
}

# Bounding box of one layer in a generated cell (um)
proc reeline::bias::extent {cell layer} {
    magic::pushstack $cell
    set saved [units]
    units microns
    box values -1000 -1000 1000 1000
    select area $layer
    set result [select bbox]
    select clear
    units {*}[lindex $saved 0]
    magic::popstack
    return $result
}

# Draw the bias into the current edit cell, lower-left corner at (0, 0)
# Returns a dict of connection points in um: vgb, xr and vcas where the row's wires land on
# the west side, vss for the row's ground bus, pins on the east edge, width and height.
proc reeline::bias::draw {} {
    variable bypass
    variable height
    variable track_width

    # VCAS bypass, one row of units on a continuous bottom plate
    # A via4 can't sit on the top plate's own contact, so each top plate is brought out on m4
    # into the gap west of its unit and taken up there to the m5 strap.
    lassign $bypass name unit_w unit_l count top_net bottom_net
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
    lassign [extent $cap metal3] mx1 my1 mx2 my2
    lassign [extent $cap mimcapcontact] tx1 ty1 tx2 ty2
    lassign [extent $cap metal4] px1 py1 px2 py2
    set stub 3.0
    set gap 2.0
    set pitch [expr {$mx2 - $mx1 + $gap}]
    set yc [expr {$height - $my2}]
    set plate_y [expr {$yc + ($ty1 + $ty2) / 2.0}]
    set plate_bottom [expr {$yc + $my1}]
    for {set i 0} {$i < $count} {incr i} {
        set origin [expr {$stub + $gap - $mx1 + $i * $pitch}]
        box values 0 0 0 0
        getcell $cap child 0 0 parent [reeline::um $origin] [reeline::um $yc]
        set edge [expr {$origin + $tx1}]
        rect metal4 [expr {$edge - 1.75}] [expr {$plate_y - 0.8}] $edge [expr {$plate_y + 0.8}]
        rect via4 [expr {$edge - 1.6}] [expr {$plate_y - 0.59}] [expr {$edge - 0.42}] [expr {$plate_y + 0.59}]
        if {$i == 0} {
            set first [expr {$edge - 1.6}]
            set entry $edge
        }
    }
    set east [expr {$stub + $count * $pitch}]
    puts [format "bias: %d bypass units of %s um by %s um, %.2f um long" $count $unit_w $unit_l [expr {$east - $stub}]]

    # top plates joined on m5 and brought down east of the bank
    rect metal5 [expr {$first - 0.2}] [expr {$plate_y - 1.0}] [expr {$east + 2.45}] [expr {$plate_y + 1.0}]
    rect via4 [expr {$east + 1.06}] [expr {$plate_y - 0.59}] [expr {$east + 2.24}] [expr {$plate_y + 0.59}]
    rect metal4 [expr {$east + 0.7}] [expr {$plate_y - 0.8}] [expr {$east + 2.6}] [expr {$plate_y + 0.8}]

    # bottom plate, extended at both ends; the west end takes the row's ground on m2
    rect metal3 0 $plate_bottom [expr {$east + 3.0}] $height
    rect metal2 0 0 $stub 9.0
    rect via2 0.3 [expr {$plate_bottom + 0.3}] [expr {$stub - 0.3}] 8.7

    # buses
    set heights [bus_heights [list [expr {$plate_y - 0.8}] [expr {$plate_y + 0.8}]]]
    dict set heights $top_net [list [expr {$plate_y - 0.5}] [expr {$plate_y + 0.5}]]
    set ends [dict create vgb 0 xr 0 $top_net [expr {$east + 0.7}] $bottom_net [expr {$east + 0.3}]]

    # resistors under the bank, their lanes brought up east of it
    set lanes [draw_resistors [expr {$east - 6.0}]]
    set half_track [expr {$track_width / 2.0}]
    set stack [expr {$east + 4.0}]
    dict for {net start} $lanes {
        lassign $start x lane
        if {$net eq $bottom_net} {
            set stop [expr {$east + 1.3}]
            rect via2 [expr {$east + 0.86}] [expr {$lane - 0.14}] [expr {$east + 1.14}] [expr {$lane + 0.14}]
        } else {
            set stop [expr {$stack + 0.3}]
            lassign [dict get $heights $net] low high
            set bus [expr {($low + $high) / 2.0}]
            rect metal3 [expr {$stack - 0.3}] [expr {min($lane, $bus) - 0.3}] \
                [expr {$stack + 0.3}] [expr {max($lane, $bus) + 0.3}]
            rect via2 [expr {$stack - 0.14}] [expr {$lane - 0.14}] [expr {$stack + 0.14}] [expr {$lane + 0.14}]
            via3 $stack $bus
            dict set ends $net [expr {$stack - 0.3}]
            set stack [expr {$stack + 1.2}]
        }
        rect metal2 $x [expr {$lane - $half_track}] $stop [expr {$lane + $half_track}]
    }

    # devices
    lassign [draw_columns [expr {$stack + 0.6}] $heights] risers right
    set width [expr {$right + 1.0}]

    # buses from the west ends to the risers, pins out to the east edge
    set pins [dict create]
    lassign [dict get $heights $bottom_net] low high
    for {set y [expr {$low + 0.1}]} {$y + 0.32 <= $high - 0.05} {set y [expr {$y + 0.5}]} {
        rect via3 [expr {$east + 0.5}] $y [expr {$east + 2.5}] [expr {$y + 0.32}]
    }
    dict for {net span} $heights {
        lassign $span low high
        if {[dict exists $risers $net]} {
            set xs [dict get $risers $net]
        } else {
            set xs {}
        }
        if {[dict exists $ends $net]} {
            lappend xs [dict get $ends $net]
        }
        if {[llength $xs] == 0} {
            error "bias: bus $net joins nothing"
        }
        set west [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set east_end [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$net in {vgb xr sense vcas vdd vss}} {
            set east_end $width
            dict set pins $net [list [expr {$width - 1.0}] $low $width $high]
        }
        if {[dict exists $ends $net]} {
            set west [dict get $ends $net]
        }
        rect metal4 $west $low $east_end $high
    }

    return [dict create width $width height $height pins $pins \
        vgb [dict get $heights vgb] xr [dict get $heights xr] \
        vcas [list $entry [expr {$yc + $ty1}] [expr {$yc + $ty2}]] \
        vss [list 0 0 $stub 9.0]]
}
