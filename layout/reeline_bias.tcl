# Reeline bias layout

namespace eval reeline::bias {
    # transistors as in the schematic: model, total w, l, fingers, gate, drain, source, bulk
    variable devices {
        XMp1 pfet_01v8_lvt 56   1    14 vbp    vbn    vdd        vdd
        XMp2 pfet_01v8_lvt 56   1    14 vbp    vbp    vdd        vdd
        XMpr pfet_01v8_lvt 224  1    56 vbp    vgb    vdd        vdd
        XMc1 nfet_01v8_lvt 80   0.5  8  vbn    vbn    drain1     vss
        XMc2 nfet_01v8_lvt 320  0.5  32 vbn    vbp    drain2     vss
        XMn1 nfet_01v8     5    0.15 1  vbn    drain1 vss        vss
        XMn2 nfet_01v8     160  0.15 32 vbn    drain2 rb         vss
        XMs1 pfet_01v8_lvt 0.42 20   1  vss    start  vdd        vdd
        XMs2 nfet_01v8     1    0.5  1  vbn    start  vss        vss
        XMs3 nfet_01v8     1    0.5  1  start  vbp    vbn        vss
        XMs4 nfet_01v8     1    0.5  1  start  vdd    vcas       vss
        XMs5 nfet_01v8     1    0.5  1  start  xr     vss        vss
        XMt  pfet_01v8_lvt 16   1    4  vbp    tail   vdd        vdd
        XMia pfet_01v8_lvt 32   0.5  8  target fold_a tail       vdd
        XMib pfet_01v8_lvt 32   0.5  8  sense  fold_b tail       vdd
        XMsa nfet_01v8     16   1    8  vsink  fold_a vss        vss
        XMsb nfet_01v8     16   1    8  vsink  fold_b vss        vss
        XMca nfet_01v8     8    0.5  2  vcn    mirror fold_a     vss
        XMcb nfet_01v8     8    0.5  2  vcn    vcas   fold_b     vss
        XMpa pfet_01v8_lvt 64   1    16 vcp    mirror load_a     load_a
        XMpb pfet_01v8_lvt 64   1    16 vcp    vcas   load_b     load_b
        XMla pfet_01v8     64   1    16 mirror load_a vdd        vdd
        XMlb pfet_01v8     64   1    16 mirror load_b vdd        vdd
        XMb1 pfet_01v8_lvt 4    1    1  vbp    vsink  vdd        vdd
        XMb2 nfet_01v8     4    1    2  vsink  vsink  vss        vss
        XMb3 pfet_01v8_lvt 2    1    1  vbp    vcn    vdd        vdd
        XMb4 nfet_01v8     0.8  3    1  vcn    vcn    vss        vss
        XMb5 nfet_01v8     4    1    2  vsink  vcp    vss        vss
        XMb6 pfet_01v8_lvt 32   1    8  vcp    vcp    vcp_source vcp_source
    }

    # fingers of the replica pair XM1r and XM2r, which the cell row draws
    variable replica_fingers 4

    # resistors with model, w, l and both ends, the divider listed from VDD down
    variable resistors {
        XRb  res_generic_po 4    110 rb     vss
        XRcp res_generic_po 0.5  130 vdd    vcp_source
        XR1  res_high_po    0.69 70  vdd    tap1
        XR2  res_high_po    0.69 70  tap1   tap2
        XR3  res_high_po    0.69 70  tap2   tap3
        XR4  res_high_po    0.69 70  tap3   target
        XR5  res_high_po    0.69 70  target vss
    }
    variable divider {XR1 XR2 XR3 XR4 XR5}

    # VCAS bypass: unit w and l, units, top plate, bottom plate
    variable bypass {30 30 14 vcas vss}

    # Matched groups
    # A group is an array of equal units (unit = fingers per kit cell). Each row spreads its
    # share of every device's units so that the row reads the same from both ends, and the
    # second row runs backward, which makes a two-row array point-symmetric. Dummies close
    # each end. Devices whose bulk is their own source get one well per block, in ABBA order
    # over two rows.
    variable arrays {
        mirror   {devices {XMp2 XMp1 XMpr XMt XMb1} unit 1 rows 2 dummies 1}
        pair     {devices {XMn1 XMn2} unit 1 rows 1 dummies 2}
        cascode  {devices {XMc1 XMc2} unit 1 rows 1 dummies 1}
        startup  {devices {XMs2 XMs3 XMs4 XMs5} unit 1 rows 1 dummies 0}
        kick     {devices {XMs1} unit 1 rows 1 dummies 0}
        input    {devices {XMia XMib} unit 1 rows 1 dummies 1}
        sink     {devices {XMsa XMb2 XMb5 XMsb} unit 1 rows 1 dummies 1}
        fold     {devices {XMca XMcb} unit 1 rows 1 dummies 1}
        load     {devices {XMla XMlb} unit 2 rows 2 dummies 1}
        cascoded {devices {XMpa XMpb} unit 2 rows 2 dummies 1 blocks 2}
        vcn_src  {devices {XMb3} unit 1 rows 1 dummies 0}
        vcn_ref  {devices {XMb4} unit 1 rows 1 dummies 0}
        vcp_ref  {devices {XMb6} unit 1 rows 1 dummies 0}
    }

    # columns of groups from the bypass eastward, each from the bottom up
    variable columns {
        {cascode}
        {pair startup}
        {kick mirror}
        {sink fold vcn_ref}
        {input load}
        {cascoded vcn_src}
        {vcp_ref}
    }

    # m4 buses from the bottom with their heights, "-" for a space
    # Every net that leaves a group needs a bus here. VGB and XR pass under the bypass, so
    # they stay below its plates' m4.
    variable buses {
        vgb 0.5 - 0.3 xr 0.5 sense 0.5 vss 1.0 vdd 1.0 vbp 0.5 vbn 0.5 drain1 0.5 drain2 0.5
        rb 0.5 start 0.5 target 0.5 tail 0.5 fold_a 0.5 fold_b 0.5 mirror 0.5 load_a 0.5
        load_b 0.5 vsink 0.5 vcn 0.5 vcp 0.5 vcp_source 0.5
    }
    variable pins {vgb xr sense vss vdd vcas}

    # Risers of the nets that carry more than one via's current out of a group
    # A via2 or via3 cut takes 0.48 mA in the kit's tech LEF, and each riser is held under
    # 0.4 mA. The mirror group sources about 1.3 mA into VDD and 0.82 mA into VGB at ff,
    # 1.98 V, 85 C with passives low.
    variable riser_counts {mirror {vdd 4 vgb 3}}

    # wiring pitches and spaces (um)
    variable height 32.74
    variable track_pitch 0.7
    variable track_width 0.4
    variable slot_pitch 0.8
    variable riser_width 0.4
    variable unit_gap 0.27
    variable block_gap 2.4
    variable array_gap 1.0
    variable well_gap 1.35
    variable column_gap 1.6
    variable bus_space 0.3
}

proc reeline::bias::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {
        lassign [list $x2 $x1] x1 x2
    }
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    reeline::rect $layer $x1 $y1 $x2 $y2
}

proc reeline::bias::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc reeline::bias::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc reeline::bias::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Bounding box of one layer in a kit cell (um)
proc reeline::bias::extent {cell layer} {
    magic::pushstack $cell
    set saved [lindex [units] 0]
    units microns
    box values -1000 -1000 1000 1000
    select area $layer
    set result [select bbox]
    select clear
    units $saved
    magic::popstack
    return $result
}

# One transistor from the table, with its finger width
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

# Generate one kit unit and measure it from its origin (um)
# Gate contacts are left in li so that the strips can rise over them on m1.
proc reeline::bias::unit {model w l nf top bottom} {
    variable unit_cache
    set key [list $model $w $l $nf $top $bottom]
    if {[info exists unit_cache($key)]} {
        return $unit_cache($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 0 viagate 0 topc $top botc $bottom]
    set diffusion [expr {[string match pfet* $model] ? "pdiff" : "ndiff"}]
    lassign [extent $cell $diffusion] x1 y1 x2 y2
    lassign [extent $cell polycont] - contact_low - contact_high

    set centre [expr {($y1 + $y2) / 2.0}]
    set shape [dict create cell $cell left $x1 right $x2 centre $centre \
        pitch [expr {($x2 - $x1 - 0.29) / $nf}]]
    if {$top} {
        dict set shape top [list [expr {$contact_high - 0.17 - $centre}] [expr {$contact_high - $centre}]]
    }
    if {$bottom} {
        dict set shape bottom [list [expr {$contact_low - $centre}] [expr {$contact_low + 0.17 - $centre}]]
    }
    set unit_cache($key) $shape
    return $shape
}

# Spread the units of several devices along a line
# Each unit takes the ideal place of an even spread, and ties are broken in mirrored order
# on the two halves, so the line reads the same from both ends wherever the counts allow.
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

# Units of one group, row by row and block by block, with the dummies
proc reeline::bias::pattern {spec} {
    set names [dict get $spec devices]
    set unit [dict get $spec unit]
    set rows [dict get $spec rows]
    set dummies [dict get $spec dummies]

    set counts {}
    foreach name $names {
        set nf [dict get [device $name] nf]
        if {$nf % $unit} {
            error "bias: $name has $nf fingers, not a multiple of $unit"
        }
        lappend counts $name [expr {$nf / $unit}]
    }

    # split the wells, one block of each device in every row
    if {[dict exists $spec blocks]} {
        lassign $names first second
        set count [dict get $counts $first]
        if {[llength $names] != 2 || $rows != 2 || $count != [dict get $counts $second] || $count % 2} {
            error "bias: split wells need two devices of equal, even unit counts in two rows"
        }
        set half [expr {$count / 2}]
        set runs [list [list [lrepeat $half $first] [lrepeat $half $second]] \
                      [list [lrepeat $half $second] [lrepeat $half $first]]]
    } else {
        # share each device's units among the rows, odd ones in turn
        set shares [lrepeat $rows {}]
        set turn 0
        foreach {name count} $counts {
            for {set r 0} {$r < $rows} {incr r} {
                set share [expr {$count / $rows + (($r - $turn) % $rows < $count % $rows)}]
                lset shares $r [concat [lindex $shares $r] [list $name $share]]
            }
            set turn [expr {($turn + $count % $rows) % $rows}]
        }

        # spread each row, run every other one backward and pad short ones in the middle
        set lines {}
        set length 0
        for {set r 0} {$r < $rows} {incr r} {
            set line [spread [lindex $shares $r]]
            if {$r % 2} {
                set line [lreverse $line]
            }
            lappend lines $line
            set length [expr {max($length, [llength $line])}]
        }
        set runs {}
        foreach line $lines {
            set extra [expr {$length - [llength $line]}]
            if {$extra} {
                set line [linsert $line [expr {[llength $line] / 2}] {*}[lrepeat $extra dummy]]
            }
            lappend runs [list $line]
        }
    }

    set result {}
    foreach row $runs {
        lappend result [lmap run $row {concat [lrepeat $dummies dummy] $run [lrepeat $dummies dummy]}]
    }
    return $result
}

# Plan one group: unit shapes, gate straps, channel tracks and rows
# Each row has, from the bottom, its tap, a channel of source and bulk tracks, the units
# and a channel of drain tracks. The nearest track of each channel carries the gate.
proc reeline::bias::plan {name} {
    variable arrays
    variable track_pitch
    variable unit_gap
    variable block_gap
    variable well_gap

    set spec [dict get $arrays $name]
    set names [dict get $spec devices]
    set unit [dict get $spec unit]
    set first [device [lindex $names 0]]
    set model [dict get $first model]
    set w [dict get $first w]
    set l [dict get $first l]
    set bulks {}
    foreach other $names {
        set d [device $other]
        if {[dict get $d model] ne $model || [dict get $d w] != $w || [dict get $d l] != $l} {
            error "bias: $other does not match the unit of group $name"
        }
        lappend bulks [dict get $d bulk]
    }
    if {[llength [lsort -unique $bulks]] > 1 && ![dict exists $spec blocks]} {
        error "bias: group $name mixes bulks in one well"
    }

    # choose the gate straps, one net on both ends or two nets one end each
    set gates [lsort -unique [lmap other $names {dict get [device $other] gate}]]
    if {[llength $gates] > 2} {
        error "bias: group $name has more than two gate nets"
    }
    set top_gate [dict get $first gate]
    set bottom_gate [lsearch -inline -not -exact $gates $top_gate]
    if {$bottom_gate eq ""} {
        set bottom_gate $top_gate
    }
    set both [expr {$top_gate eq $bottom_gate}]

    # list the channel nets, nearest the units first
    set top_nets [list $top_gate]
    set bottom_nets [list $bottom_gate]
    foreach other $names {
        set d [device $other]
        foreach {side key} {top drain bottom source bottom bulk} {
            if {[dict get $d $key] ni [set ${side}_nets]} {
                lappend ${side}_nets [dict get $d $key]
            }
        }
    }

    # Dummies take all their terminals from the top gate net, so LVS drops them as shorted
    # devices and the gate strap runs through them unbroken.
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
    set top_pad [dict get $shapes dummy top]
    foreach other $names {
        if {[dict get [device $other] gate] eq $bottom_gate} {
            set bottom_pad [dict get $shapes $other bottom]
        }
    }
    set shape [dict get $shapes [lindex $names 0]]
    set step [expr {[dict get $shape right] - [dict get $shape left] + $unit_gap}]

    # stack the rows
    set rows {}
    set y 0
    set width 0
    foreach row [pattern $spec] {
        set bottom_track [expr {[lindex $bottom_pad 0] - 0.45}]
        set tap [expr {$bottom_track - ([llength $bottom_nets] - 1) * $track_pitch - 0.75}]
        set centre [expr {$y - $tap + 0.6}]
        set top_track [expr {[lindex $top_pad 1] + 0.45}]
        set top [expr {$centre + $top_track + ([llength $top_nets] - 1) * $track_pitch + 0.5}]

        # place the units, block after block
        set x 0.9
        set places {}
        set blocks {}
        foreach block $row {
            set start $x
            foreach token $block {
                lappend places [list $token $x]
                set x [expr {$x + $step}]
            }
            lappend blocks [list $start [expr {$x - $unit_gap}] [lsearch -inline -not -exact $block dummy]]
            set x [expr {$x - $unit_gap + $block_gap}]
        }
        set width [expr {max($width, $x - $block_gap + 1.2)}]

        lappend rows [dict create centre $centre places $places blocks $blocks base $y top $top \
            tap [expr {$centre + $tap}] top_track [expr {$centre + $top_track}] \
            bottom_track [expr {$centre + $bottom_track}]]
        set y [expr {[dict exists $spec blocks] ? $top + $well_gap : $top}]
    }

    return [dict create name $name model $model unit $unit shapes $shapes step $step \
        top_pad $top_pad bottom_pad $bottom_pad top_gate $top_gate bottom_gate $bottom_gate \
        top_nets $top_nets bottom_nets $bottom_nets rows $rows width $width height $top]
}

# Height of a net's track in one row
proc reeline::bias::track {plan row net side} {
    variable track_pitch
    set index [lsearch -exact [dict get $plan ${side}_nets] $net]
    if {$index < 0} {
        error "bias: $net has no $side track in group [dict get $plan name]"
    }
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {[dict get $row ${side}_track] + $sign * $index * $track_pitch}]
}

# Centroid of each device from the centre of all units (um)
proc reeline::bias::centroids {plan} {
    set sums [dict create]
    set all {0 0 0}
    foreach row [dict get $plan rows] {
        foreach place [dict get $row places] {
            lassign $place token x
            set y [dict get $row centre]
            lassign $all n sx sy
            set all [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]]
            if {$token ne "dummy"} {
                lassign [expr {[dict exists $sums $token] ? [dict get $sums $token] : {0 0 0}}] n sx sy
                dict set sums $token [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]]
            }
        }
    }
    lassign $all n sx sy
    set result {}
    dict for {token sum} $sums {
        lassign $sum count tx ty
        lappend result [format "%s %+.2f/%+.2f" $token [expr {$tx / $count - $sx / $n}] [expr {$ty / $count - $sy / $n}]]
    }
    return [join $result ", "]
}

# Draw one planned group with its lower-left corner at (x0, y0), its tracks width long
# Returns every net's tracks as {y x1 x2}.
proc reeline::bias::draw_array {plan x0 y0 width} {
    variable track_width
    set pfet [string match pfet* [dict get $plan model]]
    set unit [dict get $plan unit]
    set top_gate [dict get $plan top_gate]
    set bottom_gate [dict get $plan bottom_gate]
    set half [expr {$track_width / 2.0}]
    set tracks [dict create]

    foreach row [dict get $plan rows] {
        set centre [expr {$y0 + [dict get $row centre]}]
        set places [dict get $row places]

        # draw the channel tracks
        foreach side {top bottom} {
            foreach net [dict get $plan ${side}_nets] {
                set y [expr {$y0 + [track $plan $row $net $side]}]
                rect metal2 $x0 [expr {$y - $half}] [expr {$x0 + $width}] [expr {$y + $half}]
                dict lappend tracks $net [list $y $x0 [expr {$x0 + $width}]]
            }
        }

        # place the units, drains up and sources down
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
                    lassign [list $top_gate top] net side
                } elseif {$j % 2} {
                    lassign [list [dict get [device $token] drain] top] net side
                } else {
                    lassign [list [dict get [device $token] source] bottom] net side
                }
                set y [expr {$y0 + [track $plan $row $net $side]}]
                rect metal1 [expr {$strip - 0.115}] $centre [expr {$strip + 0.115}] $y
                via1 $strip $y
            }
        }

        # strap the gates in li and take them to their tracks past the last unit
        set west [expr {$x0 + [lindex $places 0 1] + 0.3}]
        set east [expr {$x0 + [lindex $places end 1] + [dict get $plan step] + 0.23}]
        set pad [expr {$east - 0.165}]
        foreach {side net} [list top $top_gate bottom $bottom_gate] {
            lassign [dict get $plan ${side}_pad] low high
            set low [expr {$centre + $low}]
            set high [expr {$centre + $high}]
            set middle [expr {($low + $high) / 2.0}]
            rect locali $west $low $east $high
            rect locali [expr {$pad - 0.165}] [expr {$middle - 0.165}] $east [expr {$middle + 0.165}]
            rect mcon [expr {$pad - 0.085}] [expr {$middle - 0.085}] [expr {$pad + 0.085}] [expr {$middle + 0.085}]
            set y [expr {$y0 + [track $plan $row $net $side]}]
            set back [expr {$side eq "top" ? $middle - 0.145 : $middle + 0.145}]
            rect metal1 [expr {$pad - 0.13}] $back [expr {$pad + 0.13}] $y
            via1 $pad $y
        }

        # tap each block and jump the tap to its bulk track
        set tap [expr {$y0 + [dict get $row tap]}]
        foreach block [dict get $row blocks] {
            lassign $block start stop owner
            set start [expr {$x0 + $start}]
            set stop [expr {$x0 + $stop}]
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
            set y [expr {$y0 + [track $plan $row [dict get [device $owner] bulk] bottom]}]
            rect metal1 [expr {$jumper - 0.13}] $tap [expr {$jumper + 0.13}] $y
            via1 $jumper $y
        }
    }
    return $tracks
}

# Heights of the m4 buses, clear of the band that the bypass exit takes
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
        if {$net ne "-"} {
            dict set heights $net [list $y [expr {$y + $size}]]
        }
        set y [expr {$y + $size + $bus_space}]
    }
    return $heights
}

# Stack the groups in columns and give each net of a group an m3 riser to its bus
# Risers take free slots of their column, so they can cross the other groups there.
# Returns the risers of each net and the east edge of the last column.
proc reeline::bias::draw_columns {x0 heights} {
    variable columns
    variable riser_counts
    variable height
    variable array_gap
    variable well_gap
    variable column_gap
    variable slot_pitch
    variable riser_width
    set half [expr {$riser_width / 2.0}]

    set risers [dict create]
    set x $x0
    foreach column $columns {
        set plans {}
        set gaps {}
        set width 0
        set slots 0
        set total 0
        set previous {}
        foreach name $column {
            set plan [plan $name]
            lappend plans $plan

            # keep two pfet groups a well spacing apart
            set model [dict get $plan model]
            if {$previous eq ""} {
                set space 0
            } elseif {[string match pfet* $previous] && [string match pfet* $model]} {
                set space $well_gap
            } else {
                set space $array_gap
            }
            lappend gaps $space
            set previous $model
            set width [expr {max($width, [dict get $plan width])}]
            set total [expr {$total + $space + [dict get $plan height]}]
            incr slots [llength [lsort -unique [concat [dict get $plan top_nets] [dict get $plan bottom_nets]]]]
            if {[dict exists $riser_counts $name]} {
                foreach count [dict values [dict get $riser_counts $name]] {
                    incr slots [expr {$count - 1}]
                }
            }
        }
        set width [expr {max($width, $slots * $slot_pitch + 1.2)}]
        if {$total > $height - 0.4} {
            error [format "bias: column {%s} is %.2f um tall, more than %.2f um" $column $total $height]
        }

        # draw the groups from the bottom
        set y [expr {($height - $total) / 2.0}]
        set taken {}
        foreach plan $plans space $gaps {
            set y [expr {$y + $space}]
            set tracks [draw_array $plan $x $y $width]
            puts [format "bias: group %-8s at %.2f, %.2f um, %.2f by %.2f um, centroids %s" \
                [dict get $plan name] $x $y [dict get $plan width] [dict get $plan height] [centroids $plan]]

            # give each net a riser, or several, up to its bus if it leaves the group
            set counts [expr {[dict exists $riser_counts [dict get $plan name]] \
                ? [dict get $riser_counts [dict get $plan name]] : {}}]
            dict for {net list} $tracks {
                set ys [lmap track $list {lindex $track 0}]
                if {![dict exists $heights $net] && [llength $ys] == 1} {
                    continue
                }
                set count [expr {[dict exists $counts $net] ? [dict get $counts $net] : 1}]
                for {set i 0} {$i < $count} {incr i} {
                    set slot [expr {$x + 0.6}]
                    while {$slot in $taken} {
                        set slot [expr {$slot + $slot_pitch}]
                    }
                    if {$slot > $x + $width - 0.6} {
                        error "bias: no riser slot left for $net in group [dict get $plan name]"
                    }
                    lappend taken $slot
                    set levels $ys
                    foreach level $levels {
                        via2 $slot $level
                    }
                    if {[dict exists $heights $net]} {
                        lassign [dict get $heights $net] low high
                        set bus [expr {($low + $high) / 2.0}]
                        lappend levels $bus
                        via3 $slot $bus
                        dict lappend risers $net $slot
                    }
                    set bottom [expr {[tcl::mathfunc::min {*}$levels] - 0.2}]
                    set top [expr {max([tcl::mathfunc::max {*}$levels] + 0.2, $bottom + 0.8)}]
                    rect metal3 [expr {$slot - $half}] $bottom [expr {$slot + $half}] $top
                }
            }
            set y [expr {$y + [dict get $plan height]}]
        }
        set x [expr {$x + $width + $column_gap}]
    }
    return [list $risers [expr {$x - $column_gap}]]
}

# Generate resistors of one size side by side in one kit cell
# A single narrow high-po resistor would leave its implant under the minimum width, which
# the kit avoids by drawing the implant of a set as one shape. Returns the cell, the reach of
# the ends from the centre, the pitch and each resistor's nets.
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
    lassign [extent $cell metal1] - - - y2
    lassign [extent $cell xpolycontact] x1
    set pitch [expr {$count > 1 ? (-2.0 * $x1 - $w) / ($count - 1) : 0}]
    return [dict create cell $cell reach [expr {$y2 - 1.05}] half $y2 pitch $pitch nets $nets]
}

# Place a resistor cell along x with its ends' outer edge at right, the lowest one at y
# Returns the height of each resistor from the bottom and the x of both ends.
proc reeline::bias::place_resistors {shape right y} {
    set count [llength [dict get $shape nets]]
    set pitch [dict get $shape pitch]
    set centre [expr {$right - [dict get $shape half]}]
    set middle [expr {$y + ($count - 1) * $pitch / 2.0}]
    box values 0 0 0 0
    getcell [dict get $shape cell] 90 child 0 0 parent [reeline::um $centre] [reeline::um $middle]
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ys [expr {$y + $k * $pitch}]
    }
    set reach [dict get $shape reach]
    return [list $ys [expr {$centre - $reach}] [expr {$centre + $reach}]]
}

proc reeline::bias::common {nets others} {
    foreach net $nets {
        if {$net in $others} {
            return $net
        }
    }
    error "bias: resistors {$nets} and {$others} share no net"
}

# m1 stub from a resistor end down or up to an m2 lane
proc reeline::bias::stub {x y lane} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $lane
    via1 $x $lane
}

# Rb and the VDD/5 divider under the bypass, their east ends at right
# Returns the west end and height of each external net's lane.
proc reeline::bias::draw_resistors {right} {
    variable divider
    set lanes [dict create vcp_source 3.0 rb 5.4 vss 6.2 target 7.0]
    set starts [dict create]

    # place Rb, and the cascode load's bias resistor west of it
    set right_end $right
    foreach name {XRb XRcp} {
        set shape [resistors $name]
        lassign [place_resistors $shape $right_end 4.0] ys west east
        lassign [lindex [dict get $shape nets] 0] east_net west_net
        foreach {x net} [list $west $west_net $east $east_net] {
            if {[dict exists $lanes $net]} {
                stub $x 4.0 [dict get $lanes $net]
            } else {
                dict lappend risers $net $x
            }
            dict lappend starts $net $x
        }
        set right_end [expr {$west - 6.0}]
    }

    # Place the divider, bottom segment first. A net shared by two segments sits at the same
    # end of both, so the ends alternate.
    set segments [lreverse $divider]
    set count [llength $segments]
    set shape [resistors $segments]
    lassign [place_resistors $shape $right 8.6] ys ends(west) ends(east)
    set nets [dict get $shape nets]
    dict set lanes vdd [expr {[lindex $ys end] + 1.2}]

    # take the ends that wait for a higher lane up to it
    if {[info exists risers]} {
        dict for {net xs} $risers {
            foreach x $xs {
                stub $x 4.0 [dict get $lanes $net]
            }
        }
    }
    set lower_side west
    for {set i 0} {$i < $count} {incr i} {
        set y [lindex $ys $i]
        set mine [lindex $nets $i]
        set upper_side [expr {$lower_side eq "east" ? "west" : "east"}]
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

    dict for {net xs} $starts {
        dict set starts $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [dict get $lanes $net]]
    }
    return $starts
}

# Draw the bias into the edit cell with its lower-left corner at (0, 0)
# Returns a dict in um with the width and height, the west-edge heights of the vgb and xr
# buses, the first top plate's west edge and height span (vcas), the m2 area that takes the
# row's ground bus (vss) and the east-edge pin rectangles (pins).
proc reeline::bias::draw {} {
    variable bypass
    variable height
    variable track_width
    variable pins
    lassign $bypass unit_w unit_l count top_net bottom_net

    # Place the VCAS bypass units on one bottom plate. A via4 can't sit on a top plate's own
    # contact, so each top plate is brought out on m4 into the gap west of its unit and taken
    # up there to the m5 strap.
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
    lassign [extent $cap metal3] mx1 my1 mx2 my2
    lassign [extent $cap mimcapcontact] tx1 ty1 tx2 ty2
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
            set entry $edge
        }
    }
    set east [expr {$stub + $count * $pitch}]
    puts [format "bias: %d bypass units of %s um by %s um, %.2f um long" $count $unit_w $unit_l [expr {$east - $stub}]]

    # join the top plates on m5 and take them down east of the bank
    rect metal5 [expr {$entry - 1.8}] [expr {$plate_y - 1.0}] [expr {$east + 2.45}] [expr {$plate_y + 1.0}]
    rect via4 [expr {$east + 1.06}] [expr {$plate_y - 0.59}] [expr {$east + 2.24}] [expr {$plate_y + 0.59}]
    rect metal4 [expr {$east + 0.7}] [expr {$plate_y - 0.8}] [expr {$east + 2.6}] [expr {$plate_y + 0.8}]

    # extend the bottom plate, the west end meeting the row's ground on m2
    rect metal3 0 $plate_bottom [expr {$east + 3.0}] $height
    rect metal2 0 0 $stub 9.0
    rect via2 0.3 [expr {$plate_bottom + 0.3}] [expr {$stub - 0.3}] 8.7

    # set the bus heights and the west ends of buses fed from the bank
    set heights [bus_heights [list [expr {$plate_y - 0.8}] [expr {$plate_y + 0.8}]]]
    dict set heights $top_net [list [expr {$plate_y - 0.5}] [expr {$plate_y + 0.5}]]
    set ends [dict create vgb 0 xr 0 $top_net [expr {$east + 0.7}] $bottom_net [expr {$east + 0.3}]]
    lassign [dict get $heights $bottom_net] low high
    rect via3 [expr {$east + 0.5}] [expr {$low + 0.1}] [expr {$east + 2.5}] [expr {$high - 0.1}]

    # place the resistors and take their lanes up to the buses east of the bank
    set lanes [draw_resistors [expr {$east - 6.0}]]
    set half [expr {$track_width / 2.0}]
    set stack [expr {$east + 4.0}]
    dict for {net start} $lanes {
        lassign $start x lane
        if {$net eq $bottom_net} {
            set stop [expr {$east + 1.3}]
            via2 [expr {$east + 1.0}] $lane
        } else {
            set stop [expr {$stack + 0.3}]
            lassign [dict get $heights $net] low high
            set bus [expr {($low + $high) / 2.0}]
            rect metal3 [expr {$stack - 0.3}] [expr {min($lane, $bus) - 0.3}] \
                [expr {$stack + 0.3}] [expr {max($lane, $bus) + 0.3}]
            via2 $stack $lane
            via3 $stack $bus
            dict set ends $net [expr {$stack - 0.3}]
            set stack [expr {$stack + 1.2}]
        }
        rect metal2 $x [expr {$lane - $half}] $stop [expr {$lane + $half}]
    }

    # draw the transistors
    lassign [draw_columns [expr {$stack + 0.6}] $heights] risers right
    set width [expr {$right + 1.0}]

    # draw the buses, those of pins out to the east edge
    set places [dict create]
    dict for {net span} $heights {
        lassign $span low high
        set xs [expr {[dict exists $risers $net] ? [dict get $risers $net] : {}}]
        if {[dict exists $ends $net]} {
            lappend xs [dict get $ends $net]
        }
        if {[llength $xs] == 0} {
            error "bias: bus $net joins nothing"
        }
        set west [expr {[dict exists $ends $net] ? [dict get $ends $net] : [tcl::mathfunc::min {*}$xs] - 0.25}]
        set reach [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$net in $pins} {
            set reach $width
            dict set places $net [list [expr {$width - 1.0}] $low $width $high]
        }
        rect metal4 $west $low $reach $high
    }

    return [dict create width $width height $height pins $places \
        vgb [dict get $heights vgb] xr [dict get $heights xr] \
        vcas [list $entry [expr {$yc + $ty1}] [expr {$yc + $ty2}]] \
        vss [list 0 0 $stub 9.0]]
}
