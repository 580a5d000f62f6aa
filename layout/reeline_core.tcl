# Reeline core layout

set here [file dirname [file normalize [info script]]]

proc core_build {here} {
    source [file join $here reeline_cell.tcl]
    source [file join $here reeline_bias.tcl]

    drc off
    cellname create reeline_core
    load reeline_core

    # draw the cells and the replica pair
    puts "core: drawing the cell row"
    set row [reeline::row $reeline::bias::replica_fingers]
    set row_width [lindex [dict get $row vss] 3]

    # place the bias east of the row
    puts "core: drawing the bias"
    set bias [reeline::build reeline_bias [list reeline::bias::draw]]
    set origin [expr {$row_width + 3.0}]
    box values 0 0 0 0
    getcell reeline_bias child 0 0 parent [reeline::um $origin] 0
    identify bias
    set width [expr {$origin + [dict get $bias width]}]

    # remove the row's own bias and ground labels
    foreach net {vgb xr vcas vss} {
        lassign [dict get $row $net] layer x1 y1 x2 y2
        if {$net eq "vss"} {
            set x2 0.5
        }
        box values [reeline::um $x1] [reeline::um $y1] [reeline::um $x2] [reeline::um $y2]
        erase labels
    }

    # Tap the row's ground bus at both ends on m3, between the core's edges and the g1 and g4
    # columns. The bus is 1.4 ohm end to end, and one tap left the far cells' sources up to
    # 28 mV above the near ones at the highest current, against 3.8 mV with two.
    set tap [expr {[lindex [dict get $row g1] 1] - 0.4}]
    foreach {x1 x2} [list 0 $tap [expr {$row_width - $tap}] $row_width] {
        reeline::rect via2 [expr {$x1 + 0.2}] 0.2 [expr {$x2 - 0.2}] 8.54
        reeline::pin vss metal3 $x1 0 $x2 8.74
        puts [format "core: pin vss   m3 bus tap, x %.2f to %.2f um" $x1 $x2]
    }

    # run the ground bus on into the bottom plate
    lassign [dict get $bias vss] x1 y1 x2 y2
    reeline::rect metal2 $row_width $y1 [expr {$origin + $x2}] $y2

    # VGB, XR and VCAS leave the replica downward and run east over the ground bus
    # The wires are narrow and well apart, because each one crosses the g3 and g4 columns
    # and they run side by side for 100 um. VGB and XR drop under the bypass bank.
    lassign [dict get $row vgb] layer vgb_x1 - vgb_x2 -
    lassign [dict get $row xr] layer xr_x1 - xr_x2 -
    lassign [dict get $row vcas] layer vcas_x1 - - vcas_top
    lassign {2.4 2.9} vgb_low vgb_high
    lassign {4.1 4.6} xr_low xr_high
    lassign {5.8 6.3} vcas_low vcas_high
    set vcas_x2 [expr {$vcas_x1 + 0.6}]
    set gap_west [expr {$row_width + 0.4}]

    # Bring VGB down on m3 and over on m4. The via3 is four cuts, because the replica's
    # 0.82 mA at the highest current would pass 0.4 mA a cut in two.
    reeline::rect metal3 $vgb_x1 $vgb_low $vgb_x2 10.0
    reeline::rect via3 [expr {$vgb_x1 + 0.1}] [expr {$vgb_low + 0.05}] [expr {$vgb_x2 - 0.1}] [expr {$vgb_high + 0.35}]
    reeline::rect metal4 $vgb_x1 $vgb_low $vgb_x2 [expr {$vgb_high + 0.4}]
    reeline::rect metal4 $vgb_x1 $vgb_low [expr {$gap_west + 0.5}] $vgb_high
    lassign [dict get $bias vgb] low high
    reeline::rect metal4 $gap_west $low [expr {$gap_west + 0.5}] $vgb_high
    reeline::rect metal4 $gap_west $low [expr {$origin + 1.0}] $high

    # extend XR's m4 column down and over
    reeline::rect metal4 $xr_x1 $xr_low $xr_x2 18.0
    set xr_drop [expr {$gap_west + 1.3}]
    reeline::rect metal4 $xr_x1 $xr_low [expr {$xr_drop + 0.5}] $xr_high
    lassign [dict get $bias xr] low high
    reeline::rect metal4 $xr_drop $low [expr {$xr_drop + 0.5}] $xr_high
    reeline::rect metal4 $xr_drop $low [expr {$origin + 1.0}] $high

    # take VCAS up to m4 at the top and over to the first top plate
    reeline::rect via3 [expr {$vcas_x1 + 0.14}] [expr {$vcas_top - 2.6}] [expr {$vcas_x2 - 0.14}] [expr {$vcas_top - 0.4}]
    reeline::rect metal4 $vcas_x1 $vcas_low $vcas_x2 [expr {$vcas_top - 0.3}]
    lassign [dict get $bias vcas] entry
    reeline::rect metal4 $vcas_x1 $vcas_low [expr {$origin + $entry}] $vcas_high

    # label the bias pins on the east edge
    dict for {net place} [dict get $bias pins] {
        if {$net eq "vss"} {
            continue
        }
        lassign $place x1 y1 x2 y2
        reeline::pin $net metal4 [expr {$origin + $x1}] $y1 [expr {$origin + $x2}] $y2
        puts [format "core: pin %-5s m4 east edge, y %.2f to %.2f um" $net $y1 $y2]
    }
    puts [format "core: %.2f um by %.2f um" $width [dict get $bias height]]

    # Write the GDS under a scratch name before the DRC run, because once Magic's full DRC
    # has run its GDS writer drops derived layers such as RPM. The file is renamed if clean.
    gds write reeline_core_unchecked.gds

    # run Magic's full DRC
    puts "core: running DRC"
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "core: DRC [llength $boxes] x $why"
        }
        error "DRC found $count errors"
    }
    puts "core: DRC clean"

    file rename -force reeline_core_unchecked.gds reeline_core.gds
    puts "core: wrote reeline_core.gds"
}

if {[catch {core_build $here} message]} {
    puts "core: $message"
    puts $::errorInfo
    file delete -force reeline_core.gds reeline_core_unchecked.gds
    exit 1
}
quit -noprompt
