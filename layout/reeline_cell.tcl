# Reeline cell row

namespace eval reeline {
    # drawn transistors
    variable finger 5.0
    variable length 0.15
    variable pitch 0.48
    variable cell_fingers 50

    # vertical plan, shared by every cell and the replica
    variable vss_top 9.0
    variable plate 9.0
    variable bus 2.0

    # sheet and contact resistance, from the kit's Magic resist table (ohm)
    variable poly_sheet 48.2
    variable m1_sheet 0.125
    variable m2_sheet 0.125
    variable m3_sheet 0.047
    variable licon_poly 152.0
    variable mcon 9.3
    variable via1 4.5
    variable via2 3.41
}

proc reeline::um {value} {
    return [format %.3fum $value]
}

proc reeline::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Centre of diffusion strip j (0 to nf) and of gate finger i
proc reeline::strip_x {x nf j} {
    variable pitch
    return [expr {$x + ($j - $nf / 2.0) * $pitch}]
}

proc reeline::finger_x {x nf i} {
    variable pitch
    return [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
}

# Place one kit transistor, centred on (x, y)
proc reeline::transistor {name nf x y} {
    variable finger
    variable length
    set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $finger l $length nf $nf guard 0]
    box values 0 0 0 0
    getcell $device child 0 0 parent [um $x] [um $y]
    identify $name
}

# Gate bar along one end of the fingers (side 1 above, -1 below)
# The generator alternates the poly contacts from finger to finger when L is under 0.26 um,
# so every finger gets its own two contacts at both ends here and the ends are joined in poly.
proc reeline::gate_bar {nf x y side} {
    variable finger
    set edge [expr {$y + $side * $finger / 2.0}]
    set left [expr {[finger_x $x $nf 0] - 0.165}]
    set right [expr {[finger_x $x $nf [expr {$nf - 1}]] + 0.165}]

    band poly $left $right $edge $side 0.11 0.78
    band locali $left $right $edge $side 0.19 0.72
    for {set i 0} {$i < $nf} {incr i} {
        set center [finger_x $x $nf $i]
        foreach {near far} {0.19 0.36 0.53 0.70} {
            band pc [expr {$center - 0.085}] [expr {$center + 0.085}] $edge $side $near $far
        }
        foreach {near far} {0.19 0.36 0.55 0.72} {
            band mcon [expr {$center - 0.085}] [expr {$center + 0.085}] $edge $side $near $far
        }
    }
    band metal1 [expr {[strip_x $x $nf 0] - 1.31}] [expr {[strip_x $x $nf $nf] + 1.31}] \
        $edge $side 0.16 1.16
}

# Paint a band measured outward from a diffusion edge
proc reeline::band {layer x1 x2 edge side near far} {
    set y1 [expr {$edge + $side * $near}]
    set y2 [expr {$edge + $side * $far}]
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Source and drain strips
# Strips of exit_parity carry the device current out through the gate bar on exit_side, on
# m1 and m2 down to reach. The others keep the generator's m1 and rise to m3 through four
# via stacks, where a plate collects them. Only the exit strips are doubled in m2, because
# m2 on every strip at minimum spacing added about 20 fF between drain and source.
proc reeline::strips {nf x y exit_parity exit_side reach} {
    variable finger
    set half [expr {$finger / 2.0}]
    set bottom [expr {$y - $half}]
    set top [expr {$y + $half}]
    set edge [expr {$y + $exit_side * $half}]

    for {set j 0} {$j <= $nf} {incr j} {
        set center [strip_x $x $nf $j]
        if {$j % 2 == $exit_parity} {
            rect metal1 [expr {$center - 0.15}] $bottom [expr {$center + 0.15}] $top
            rect metal2 [expr {$center - 0.15}] $bottom [expr {$center + 0.15}] $top
            rect via1 [expr {$center - 0.13}] [expr {$bottom + 0.03}] \
                [expr {$center + 0.13}] [expr {$top - 0.03}]
            band metal2 [expr {$center - 0.15}] [expr {$center + 0.15}] $edge $exit_side 0 0.14
            set near [expr {$edge + $exit_side * 0.14}]
            if {$near < $reach} {
                rect metal2 [expr {$center - 0.2}] $near [expr {$center + 0.2}] $reach
            } else {
                rect metal2 [expr {$center - 0.2}] $reach [expr {$center + 0.2}] $near
            }
        } else {
            foreach offset {-1.8 -0.6 0.6 1.8} {
                set middle [expr {$y + $offset}]
                rect metal1 [expr {$center - 0.13}] [expr {$middle - 0.16}] \
                    [expr {$center + 0.13}] [expr {$middle + 0.16}]
                rect metal2 [expr {$center - 0.14}] [expr {$middle - 0.185}] \
                    [expr {$center + 0.14}] [expr {$middle + 0.185}]
                rect via1 [expr {$center - 0.13}] [expr {$middle - 0.13}] \
                    [expr {$center + 0.13}] [expr {$middle + 0.13}]
                rect via2 [expr {$center - 0.14}] [expr {$middle - 0.14}] \
                    [expr {$center + 0.14}] [expr {$middle + 0.14}]
            }
        }
    }
}

# Strap the gate bar that the exit strips cross with m3
# Via stacks sit between the crossing strips.
proc reeline::gate_strap {nf x y side exit_parity} {
    variable finger
    set edge [expr {$y + $side * $finger / 2.0}]
    set middle [expr {$edge + $side * 0.66}]

    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == $exit_parity} {
            continue
        }
        set center [strip_x $x $nf $j]
        rect metal2 [expr {$center - 0.14}] [expr {$middle - 0.185}] \
            [expr {$center + 0.14}] [expr {$middle + 0.185}]
        rect via1 [expr {$center - 0.13}] [expr {$middle - 0.13}] \
            [expr {$center + 0.13}] [expr {$middle + 0.13}]
        rect via2 [expr {$center - 0.14}] [expr {$middle - 0.14}] \
            [expr {$center + 0.14}] [expr {$middle + 0.14}]
    }
    band metal3 [expr {[strip_x $x $nf 0] - 1.31}] [expr {[strip_x $x $nf $nf] + 1.31}] \
        $edge $side 0.16 1.16
}

# Double the free gate bar in m2
proc reeline::gate_bridge {nf x y side} {
    variable finger
    set edge [expr {$y + $side * $finger / 2.0}]
    set left [expr {[strip_x $x $nf 0] - 1.31}]
    set right [expr {[strip_x $x $nf $nf] + 1.31}]
    band metal2 $left $right $edge $side 0.16 1.16
    band via1 [expr {$left + 0.1}] [expr {$right - 0.1}] $edge $side 0.3 1.02
}

# Join both gate bars at the device ends
proc reeline::side_straps {nf x y} {
    variable finger
    set low [expr {$y - $finger / 2.0 - 1.16}]
    set high [expr {$y + $finger / 2.0 + 1.16}]
    set west [strip_x $x $nf 0]
    set east [strip_x $x $nf $nf]
    rect metal1 [expr {$west - 1.31}] $low [expr {$west - 0.31}] $high
    rect metal1 [expr {$east + 0.31}] $low [expr {$east + 1.31}] $high
}

# One transistor with its contacts, bars and strips
proc reeline::device {name nf x y exit_parity exit_side reach} {
    transistor $name $nf $x $y
    gate_bar $nf $x $y 1
    gate_bar $nf $x $y -1
    strips $nf $x $y $exit_parity $exit_side $reach
    gate_strap $nf $x $y $exit_side $exit_parity
    side_straps $nf $x $y
}

# Heights of the cell rows
proc reeline::plan {} {
    variable finger
    variable vss_top
    variable plate
    variable bus
    set half [expr {$finger / 2.0}]
    dict set rows lower [expr {$vss_top + 1.30 + $half}]
    dict set rows lower_plate [expr {$vss_top + 1.30 + 0.24}]
    dict set rows upper_plate [expr {[dict get $rows lower_plate] + $plate + 0.40}]
    dict set rows upper [expr {[dict get $rows upper_plate] + $plate + 0.24 - $half}]
    set upper_edge [expr {[dict get $rows upper] + $half}]
    dict set rows tap_gap [expr {([dict get $rows lower] + $half + 1.16
                                  + [dict get $rows upper] - $half - 1.16) / 2.0}]
    dict set rows tap_top [expr {$upper_edge + 1.175}]
    dict set rows strap_top [expr {$upper_edge + 0.16}]
    dict set rows bus [expr {$upper_edge + 1.56}]
    dict set rows top [expr {$upper_edge + 1.56 + $bus}]
    return $rows
}

# Substrate ring of a cell
# A cell draws its west stripe, and its neighbour's stripe closes it on the east. Contacts
# must not overlap between cells, so the contact rows stop short of the east edge. Only the
# bottom row and the gap row carry m1, because routes on m1 cross the top row.
proc reeline::taps {width {east 0}} {
    variable vss_top
    set rows [plan]
    set top_row [dict get $rows tap_top]
    set lefts [list 0]
    if {$east} {
        lappend lefts [expr {$width - 0.5}]
    }

    # rows
    set contact_end [expr {$width - 0.525}]
    foreach center [list 0.505 [dict get $rows tap_gap] $top_row] {
        rect psd 0 [expr {$center - 0.205}] $width [expr {$center + 0.205}]
        rect locali 0 [expr {$center - 0.085}] $width [expr {$center + 0.085}]
        rect psc 0.165 [expr {$center - 0.085}] $contact_end [expr {$center + 0.085}]
    }
    foreach center [list 0.505 [dict get $rows tap_gap]] {
        rect mcon 0.165 [expr {$center - 0.085}] $contact_end [expr {$center + 0.085}]
        rect metal1 0 [expr {$center - 0.25}] $width [expr {$center + 0.25}]
    }

    # stripes
    foreach left $lefts {
        rect psd [expr {$left + 0.045}] 0.3 [expr {$left + 0.455}] [expr {$top_row + 0.205}]
        rect locali [expr {$left + 0.165}] 0.34 [expr {$left + 0.335}] [expr {$top_row + 0.165}]
        rect psc [expr {$left + 0.165}] 0.42 [expr {$left + 0.335}] [expr {$top_row + 0.085}]
        rect mcon [expr {$left + 0.165}] 0.42 [expr {$left + 0.335}] [expr {$top_row - 0.5}]
        rect metal1 $left 0 [expr {$left + 0.5}] [expr {$top_row - 0.4}]
    }

    # ground bus, held back from the M1 gate bar by the wide-metal spacing
    rect metal1 0 0 $width [expr {$vss_top - 0.14}]
    rect metal2 0 0 $width $vss_top
    rect via1 0.2 1.0 [expr {$width - 0.7}] [expr {$vss_top - 0.3}]
}

# Place the common-source device below and the cascode above, each with its exit strips
proc reeline::stack {lower_name upper_name nf x} {
    variable vss_top
    set rows [plan]
    set upper [dict get $rows upper]
    device $lower_name $nf $x [dict get $rows lower] 0 -1 $vss_top
    device $upper_name $nf $x $upper 1 1 [dict get $rows bus]
    gate_bridge $nf $x $upper -1
}

# Take M2's lower gate bar up to the top edge on m1 and m2, and on m3 from the upper strap
proc reeline::gate_column {left right} {
    variable finger
    set rows [plan]
    set top [dict get $rows top]
    set strap [dict get $rows strap_top]
    set low [expr {[dict get $rows upper] - $finger / 2.0 - 1.16}]
    rect metal1 $left $low $right $top
    rect metal2 $left $low $right $top
    rect metal3 $left $strap $right $top
    rect via1 [expr {$left + 0.1}] [expr {$low + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]
    rect via2 [expr {$left + 0.1}] [expr {$strap + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]
}

# Cascode cell: M1 below, M2 above, routes to the top edge on the east side
proc reeline::cascode {} {
    variable cell_fingers
    variable finger
    variable plate
    set nf $cell_fingers
    set rows [plan]
    set lower [dict get $rows lower]
    set top [dict get $rows top]
    set half [expr {$finger / 2.0}]

    set x [expr {2.2 + $nf * 0.24}]
    set west [strip_x $x $nf 0]
    set east [strip_x $x $nf $nf]
    set bus [dict get $rows bus]
    set columns [dict create \
        g [list [expr {$x - 2.0}] [expr {$x + 2.0}]] \
        d [list [expr {[strip_x $x $nf 1] - 0.2}] [expr {[strip_x $x $nf [expr {$nf - 1}]] + 0.2}]] \
        cg [list [expr {$east + 0.6}] [expr {$east + 2.6}]] \
        xb [list [expr {$east + 3.0}] [expr {$east + 12.0}]] \
        xa [list [expr {$east + 12.4}] [expr {$east + 21.4}]]]
    set width [expr {$east + 22.2}]

    # transistors
    stack M1 M2 $nf $x

    # gate column
    lassign [dict get $columns g] left right
    rect metal3 $left 0 $right [expr {$lower - $half - 0.16}]

    # drain bus
    lassign [dict get $columns d] left right
    rect metal2 $left $bus $right $top
    rect metal3 $left $bus $right $top
    rect via2 [expr {$left + 0.1}] [expr {$bus + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]

    # cascode gate column
    gate_column {*}[dict get $columns cg]

    # interstage plates and columns
    set lower_plate [dict get $rows lower_plate]
    set upper_plate [dict get $rows upper_plate]
    lassign [dict get $columns xa] left right
    rect metal3 [expr {$west - 0.2}] $lower_plate $right [expr {$lower_plate + $plate}]
    rect metal3 $left $lower_plate $right $top
    lassign [dict get $columns xb] left right
    rect metal3 [expr {$west - 0.2}] $upper_plate $right [expr {$upper_plate + $plate}]
    rect metal3 $left $upper_plate $right $top

    taps $width
    return [dict create width $width height $top device $x columns $columns]
}

# Replica pair: M1r below, M2r above, on the same rows as the cells
proc reeline::replica {nf} {
    variable finger
    variable plate
    set rows [plan]
    set lower [dict get $rows lower]
    set top [dict get $rows top]
    set half [expr {$finger / 2.0}]

    set x [expr {3.51 + $nf * 0.24}]
    set west [strip_x $x $nf 0]
    set east [strip_x $x $nf $nf]
    set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
    set bus [dict get $rows bus]
    set columns [dict create \
        vgb [list [expr {$west - 2.71}] [expr {$west - 1.71}]] \
        xr [list [expr {$x - 0.5}] [expr {$x + 0.5}]] \
        vcas [list [expr {$east + 0.6}] [expr {$east + 2.6}]]]
    set width [expr {2 * $x}]

    # transistors
    stack M1r M2r $nf $x

    # internal node plate, brought up on m4
    set lower_plate [dict get $rows lower_plate]
    set upper_plate [dict get $rows upper_plate]
    rect metal3 [expr {$west - 0.2}] $lower_plate [expr {$east + 0.2}] [expr {$upper_plate + $plate}]
    lassign [dict get $columns xr] left right
    rect via3 [expr {$left + 0.2}] [expr {$upper_plate - 2.0}] [expr {$right - 0.2}] [expr {$upper_plate + 2.0}]
    rect metal4 $left [expr {$upper_plate - 2.2}] $right $top

    # replica drain bus, tied to the M1r gate strap by the west column
    lassign [dict get $columns vgb] left right
    set drain_right [expr {[strip_x $x $nf $last_drain] + 0.2}]
    rect metal2 [expr {[strip_x $x $nf 1] - 0.2}] $bus $drain_right $top
    rect metal3 $left $bus $drain_right $top
    rect via2 [expr {[strip_x $x $nf 1] - 0.14}] [expr {$bus + 0.1}] [expr {$drain_right - 0.06}] [expr {$top - 0.1}]
    rect metal3 $left [expr {$lower - $half - 1.16}] $right $top
    rect metal3 $left [expr {$lower - $half - 1.16}] [expr {$east + 1.31}] [expr {$lower - $half - 0.16}]

    # cascode gate column
    gate_column {*}[dict get $columns vcas]

    taps $width 1
    return [dict create width $width height $top device $x columns $columns]
}

# Build a cell once, inside its own Magic cell
proc reeline::build {name script} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return [cellname list property $name reeline]
    }
    suspendall
    cellname create $name
    pushstack $name
    set shape [eval $script]
    property reeline $shape
    popstack
    resumeall
    return $shape
}

# Label one port on metal in the edit cell
proc reeline::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

# Draw the row of four cells with the replica pair in the middle
# Cells 3 and 4 are mirrored so that the replica sits on the mean of the four cells' centres.
# replica_fingers sets the 5 um fingers of M1r and of M2r. Returns a dict from net name to {layer x1 y1 x2 y2} in um, relative to the row's origin:
#   g1..g4      m3, bottom edge
#   d1..d4, cg1..cg4, xb1..xb4, xa1..xa4   m3, top edge
#   vgb, vcas   m3, top edge of the replica
#   xr          m4, top edge of the replica
#   vss         m2, the bus along the bottom, which also ties the substrate rings
proc reeline::row {{replica_fingers 3}} {
    set cell [build reeline_cell [list reeline::cascode]]
    set pair [build reeline_replica_pair [list reeline::replica $replica_fingers]]
    set width [dict get $cell width]
    set pair_width [dict get $pair width]
    set height [dict get $cell height]
    set step [expr {$width - 0.5}]

    # place the cells and the replica
    set lefts [list 0 $step [expr {2 * $step + $pair_width - 0.5}] \
                   [expr {3 * $step + $pair_width - 0.5}]]
    set middle [expr {2 * $step}]
    set k 0
    foreach left $lefts {
        incr k
        box values 0 0 0 0
        if {$k <= 2} {
            getcell reeline_cell child 0 0 parent [um $left] 0
        } else {
            getcell reeline_cell h child 0 0 parent [um [expr {$left + $width}]] 0
        }
        identify cell$k
    }
    box values 0 0 0 0
    getcell reeline_replica_pair child 0 0 parent [um $middle] 0
    identify replica
    set row_width [expr {[lindex $lefts end] + $width}]

    # label the cell ports
    set points [dict create]
    set k 0
    foreach left $lefts {
        incr k
        dict for {net span} [dict get $cell columns] {
            lassign $span x1 x2
            if {$k > 2} {
                lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
            }
            set x1 [expr {$left + $x1}]
            set x2 [expr {$left + $x2}]
            if {$net eq "g"} {
                dict set points g$k [pin g$k metal3 $x1 0 $x2 2.0]
            } else {
                dict set points $net$k [pin $net$k metal3 $x1 [expr {$height - 2.0}] $x2 $height]
            }
        }
    }

    # label the replica and the ground
    dict for {net span} [dict get $pair columns] {
        lassign $span x1 x2
        set layer [expr {$net eq "xr" ? "metal4" : "metal3"}]
        dict set points $net [pin $net $layer [expr {$middle + $x1}] [expr {$height - 2.0}] \
                                  [expr {$middle + $x2}] $height]
    }
    variable vss_top
    pin vss metal2 0 0 0.5 $vss_top
    dict set points vss [list metal2 0.000 0.000 [format %.3f $row_width] [format %.3f $vss_top]]

    puts [format "row %.2f um by %.2f um" $row_width $height]
    return $points
}

# Resistance of one device's gate network (ohm)
# A finger fed at both ends through end resistances near and far has the real input
# resistance  near a^2 + far (1-a)^2 + R (a^2 - a + 1/3),  a = (far + R/2) / (near + far + R),
# which gives R/12 with no end resistance and R/3 from one end.
proc reeline::finger_resistance {r near far} {
    set a [expr {($far + $r / 2.0) / ($near + $far + $r)}]
    return [expr {$near * $a * $a + $far * (1 - $a) * (1 - $a) + $r * ($a * $a - $a + 1.0 / 3)}]
}

proc reeline::gate_resistance {nf strapped_feed free_feed} {
    variable finger
    variable length
    variable poly_sheet
    variable licon_poly
    variable mcon

    # each finger end has two poly contacts under two stacked mcon, so no li is in the path
    set finger_r [expr {$poly_sheet * $finger / $length}]
    set contact [expr {($licon_poly + $mcon) / 2.0}]
    set near [expr {$contact + $nf * $strapped_feed}]
    set far [expr {$contact + $nf * $free_feed}]
    set both [finger_resistance $finger_r $contact $contact]
    set total [expr {[finger_resistance $finger_r $near $far] / $nf}]
    return [dict create finger [expr {$finger_r / 12.0 / $nf}] \
                contacts [expr {($both - $finger_r / 12.0) / $nf}] \
                total $total]
}

# Feeds of the gate bars, from the drawn widths (ohm)
# A bar that loads evenly and is fed at one end adds a third of its resistance, fed in the
# middle a twelfth. A bar that only passes current to its ends adds a quarter.
proc reeline::gate_feeds {nf} {
    variable pitch
    variable finger
    variable m1_sheet
    variable m2_sheet
    variable m3_sheet
    variable via1
    variable via2

    set length [expr {$nf * $pitch + 2 * 1.31}]
    set stacks [expr {($via1 + $via2) / ($nf / 2)}]
    set m1 [expr {$m1_sheet * $length}]
    set m2 [expr {$m2_sheet * $length}]
    set m3 [expr {$m3_sheet * $length}]
    set m13 [expr {1.0 / (1.0 / $m1 + 1.0 / $m3)}]
    set m12 [expr {1.0 / (1.0 / $m1 + 1.0 / $m2)}]
    set side [expr {$m1_sheet * (2 * 1.16 + $finger) / 2}]

    # M1: g column on the middle of the m3 strap, far bar through both side straps
    set lower_strapped [expr {$stacks + $m3 / 12}]
    set lower_free [expr {$m13 / 4 + $side + $m1 / 12}]

    # M2: cg column at the east end of the m3 strap and of the m1 and m2 bar
    set upper_strapped [expr {$stacks + $m3 / 3}]
    set upper_free [expr {$m12 / 3}]

    return [dict create lower [list $lower_strapped $lower_free] \
                upper [list $upper_strapped $upper_free]]
}

# Partial self-inductance of a straight bar (pH), lengths in um
proc reeline::inductance {length width thickness} {
    set l [expr {$length / 1000.0}]
    return [expr {200.0 * $l * (log(2 * $length / ($width + $thickness)) + 0.5)}]
}

# Print the gate resistance of each device and the length and inductance of each route
proc reeline::report {} {
    variable cell_fingers
    variable finger
    set feeds [gate_feeds $cell_fingers]
    foreach {device feed} [list M1 lower M2 upper] {
        lassign [dict get $feeds $feed] strapped free
        set r [gate_resistance $cell_fingers $strapped $free]
        puts [format "%s gate %.2f ohm (fingers %.2f, contacts %.2f, bars %.2f)" $device \
                  [dict get $r total] [dict get $r finger] [dict get $r contacts] \
                  [expr {[dict get $r total] - [dict get $r finger] - [dict get $r contacts]}]]
    }

    # routes as straight m3 segments, the plates measured from the device centre
    set rows [plan]
    set top [dict get $rows top]
    set cell [build reeline_cell [list reeline::cascode]]
    set device [dict get $cell device]
    foreach {route plate_width column_width start} [list \
            xa 9.0 9.0 [dict get $rows lower_plate] \
            xb 9.0 9.0 [dict get $rows upper_plate] \
            cg 0 2.0 [dict get $rows strap_top] \
            g 0 4.0 {}] {
        lassign [dict get $cell columns $route] left right
        set segments {}
        if {$plate_width > 0} {
            lappend segments plate [expr {($left + $right) / 2.0 - $device}] $plate_width
        }
        if {$route eq "g"} {
            lappend segments column [expr {[dict get $rows lower] - $finger / 2.0 - 0.16}] $column_width
        } else {
            lappend segments column [expr {$top - $start}] $column_width
        }
        set words {}
        set sum 0
        foreach {name length width} $segments {
            set l [inductance $length $width 0.845]
            set sum [expr {$sum + $l}]
            lappend words [format "%s %.1f um by %.1f um, %.1f pH" $name $length $width $l]
        }
        puts [format "%s route: %s; %.1f pH in all" $route [join $words "; "] $sum]
    }
}
