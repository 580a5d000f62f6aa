# Model parameter cases

# This script wrote every other file in this folder. The run folder onepole/ holds the outputs of the
# cell and passives benches for four cells of known one-pole Gm and known shunts, as the model's
# benches would write them. The loose files replace one of its files in a test.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root meas report.tcl]
report::use numeric wrdata

set pi [expr {acos(-1.0)}]

# Sweep 20 points a decade from 0.1 to 20 GHz, as ngspice's ac dec does
set frequencies {}
for {set i 0} {$i <= 46} {incr i} {
    lappend frequencies [expr {1e8 * 10 ** ($i / 20.0)}]
}

# Known cells
proc cell_values {k} {
    dict create gm [expr {0.060 + 0.001 * $k}] pole [expr {(18 + 2 * $k) * 1e9}] \
        gin [expr {1e-5 * $k}] cin [expr {(0.42 + 0.005 * $k) * 1e-12}] rin [expr {5.0 + 0.2 * $k}] \
        gout [expr {2.5e-4 + 1e-5 * $k}] cout [expr {(0.18 + 0.002 * $k) * 1e-12}] \
        cgd [expr {(4.0 + 0.1 * $k) * 1e-15}]
}

proc one_pole {values f} {
    set s [list 0.0 [expr {2.0 * $::pi * $f}]]
    cx::div [list [dict get $values gm] 0.0] [cx::add {1.0 0.0} [cx::scale $s [expr {1.0 / (2.0 * $::pi * [dict get $values pole])}]]]
}

# Resonant pair at 10 GHz with Q 0.9, which no single pole holds to 8 GHz
proc two_pole {values f} {
    set u [expr {$f / 10e9}]
    cx::div [list [dict get $values gm] 0.0] [list [expr {1.0 - $u * $u}] [expr {$u / 0.9}]]
}

# One pole with a 5% echo 1 ns late, a ripple that no third-order fit follows
proc rippled {values f} {
    set echo [cx::polar 0.05 [expr {-2.0 * $::pi * $f * 1e-9}]]
    cx::mul [one_pole $values $f] [cx::add {1.0 0.0} $echo]
}

# Write a cell's two sweeps, each probe current the negative of its Y-parameter
proc write_cell {folder k gm_shape {which {gate drain}}} {
    set values [cell_values $k]
    set currents [dict create]
    foreach f $::frequencies {
        set s [list 0.0 [expr {2.0 * $::pi * $f}]]
        set input [cx::add [list [dict get $values gin] 0.0] [cx::div [cx::scale $s [dict get $values cin]] \
            [cx::add {1.0 0.0} [cx::scale $s [expr {[dict get $values rin] * [dict get $values cin]}]]]]]
        set output [cx::add [list [dict get $values gout] 0.0] [cx::scale $s [dict get $values cout]]]
        set bridge [cx::scale $s [dict get $values cgd]]
        set gm [$gm_shape $values $f]
        set y12 [cx::scale $bridge -1.0]
        dict lappend currents gate_g [cx::scale [cx::sub $input $y12] -1.0]
        dict lappend currents gate_d [cx::scale [cx::add $gm $y12] -1.0]
        dict lappend currents drain_g [cx::scale $y12 -1.0]
        dict lappend currents drain_d [cx::scale [cx::sub $output $y12] -1.0]
    }
    set written {}
    foreach sweep $which {
        set path [file join $folder cell${k}_$sweep.dat]
        wrdata::write $path frequency $::frequencies \
            i(vg$k) [dict get $currents ${sweep}_g] i(vd$k) [dict get $currents ${sweep}_d]
        lappend written $path
    }
    return $written
}

set folder [file join $here onepole]
file mkdir $folder

# Corner
set channel [open [file join $folder corner.txt] w]
puts $channel "corner typical\ntemperature 27"
close $channel

# Line elements and their passives at 1 GHz, each probe current -1 / Z
# A centre-tapped coil reads through its two drives: i(v..._1a) = -Y11, i(v..._1b) = Y21,
# i(v..._2a) = Y12 and i(v..._2b) = -Y22, with Y the inverse of Z = [r1 + j w l1, j w m; j w m, r2 + j w l2].
set omega [expr {2.0 * $pi * 1e9}]
set names {}
set lines {}
proc resistor {r} {list [expr {-1.0 / $r}] 0.0}
proc capacitor {c} {list 0.0 [expr {-$::omega * $c}]}
proc coupled {l1 l2 k r1 r2} {
    set m [expr {$k * sqrt($l1 * $l2)}]
    set z11 [list $r1 [expr {$::omega * $l1}]]
    set z22 [list $r2 [expr {$::omega * $l2}]]
    set z12 [list 0.0 [expr {$::omega * $m}]]
    set determinant [cx::sub [cx::mul $z11 $z22] [cx::mul $z12 $z12]]
    set y11 [cx::div $z22 $determinant]
    set y22 [cx::div $z11 $determinant]
    set y12 [cx::div [cx::scale $z12 -1.0] $determinant]
    list [cx::scale $y11 -1.0] $y12 $y12 [cx::scale $y22 -1.0]
}
foreach {name kind nodes values} {
    Xgate1 coupled {in g1 gate_mid1} {1.21e-9 1.31e-9 0.2 3.1 3.3}
    Xgate2 coupled {gate_mid1 g2 gate_mid2} {1.22e-9 1.32e-9 -0.3 3.2 3.4}
    Xgate3 coupled {gate_mid2 g3 gate_mid3} {1.23e-9 1.33e-9 0.0 3.3 3.5}
    Xgate4 coupled {gate_mid3 g4 gate_end} {1.24e-9 1.34e-9 0.4 3.4 3.6}
    XCg1 capacitor {g1 vss} 0.561e-12 XCg2 capacitor {g2 vss} 0.562e-12
    XCg3 capacitor {g3 vss} 0.563e-12 XCg4 capacitor {g4 vss} 0.564e-12
    XRb resistor {gate_end vgb_bypass} 35.0 XCb capacitor {vgb_bypass vss} 100e-12
    XRvgb resistor {vgb vgb_bypass} 500.0
    Xdrain1 coupled {drain_end d1 drain_mid1} {1.25e-9 1.35e-9 0.1 3.5 3.7}
    Xdrain2 coupled {drain_mid1 d2 drain_mid2} {1.26e-9 1.36e-9 0.1 3.6 3.8}
    Xdrain3 coupled {drain_mid2 d3 drain_mid3} {1.27e-9 1.37e-9 0.1 3.7 3.9}
    Xdrain4 coupled {drain_mid3 d4 out} {1.28e-9 1.38e-9 -0.5 3.8 4.0}
    XCd1 capacitor {d1 vss} 0.821e-12 XCd2 capacitor {d2 vss} 0.822e-12
    XCd3 capacitor {d3 vss} 0.823e-12 XCd4 capacitor {d4 vss} 0.824e-12
    XRtd resistor {drain_end back_end} 36.0 XCtd capacitor {back_end vss} 101e-12
} {
    lappend lines [join [list $name $kind {*}$nodes]]
    set probe [string tolower $name]
    if {$kind eq "coupled"} {
        foreach suffix {_1a _1b _2a _2b} current [coupled {*}$values] {
            lappend names i(v$probe$suffix) [list $current]
        }
    } else {
        lappend names i(v$probe) [list [$kind $values]]
    }
}
wrdata::write [file join $folder passives.dat] frequency {1e9} {*}$names
set channel [open [file join $folder lines.txt] w]
puts $channel [join $lines \n]
close $channel

# Settled bias, one row
wrdata::write [file join $folder cells_bias.dat] vdd {1.8} \
    drain1_v {1.437} drain2_v {1.482} drain3_v {1.573} drain4_v {1.709} \
    cell1_ma {7.21} cell2_ma {7.22} cell3_ma {7.23} cell4_ma {7.24} \
    vgb_v {0.876} vcas_v {1.275} passes {3} moved_mv {0.76}

# Bias at VGB of 200 ohm beside XRvgb and XCb
set voltages {}
set loads {}
foreach f $frequencies {
    set s [list 0.0 [expr {2.0 * $pi * $f}]]
    set load [cx::add {500.0 0.0} [cx::div {1.0 0.0} [cx::scale $s 100e-12]]]
    set voltage [cx::div {1.0 0.0} [cx::add {0.005 0.0} [cx::div {1.0 0.0} $load]]]
    lappend voltages $voltage
    lappend loads [cx::div $voltage $load]
}
wrdata::write [file join $folder vgb_feed.dat] frequency $frequencies v(vgb) $voltages i(vvgb_load) $loads

# Cells
for {set k 1} {$k <= 4} {incr k} {
    write_cell $folder $k one_pole
}

# Replacement files
file copy -force {*}[write_cell $here 1 two_pole gate] [file join $here two_pole_cell1_gate.dat]
file copy -force {*}[write_cell $here 4 two_pole gate] [file join $here two_pole_cell4_gate.dat]
file copy -force {*}[write_cell $here 2 rippled gate] [file join $here rippled_cell2_gate.dat]
file delete [file join $here cell1_gate.dat] [file join $here cell4_gate.dat] [file join $here cell2_gate.dat]
wrdata::write [file join $here unsettled_bias.dat] vdd {1.8} \
    drain1_v {1.437} drain2_v {1.482} drain3_v {1.573} drain4_v {1.709} \
    cell1_ma {7.21} cell2_ma {7.22} cell3_ma {7.23} cell4_ma {7.24} \
    vgb_v {0.876} vcas_v {1.275} passes {21} moved_mv {1.4}

# Garble one field of cell 2's drain sweep
set channel [open [file join $folder cell2_drain.dat] r]
set lines [split [read $channel] \n]
close $channel
set fields [regexp -all -inline {\S+} [lindex $lines 10]]
lset fields 3 "[string range [lindex $fields 3] 0 5]x[string range [lindex $fields 3] 7 end]"
lset lines 10 " [join $fields {  }]"
set channel [open [file join $here garbled_cell2_drain.dat] w]
puts -nonewline $channel [join $lines \n]
close $channel

# Compression of a soft limit I tanh(g v / I), in dBm of available input and delivered output
#
# The output amplitude is I times the fundamental of tanh(u sin t), u = g A / I, integrated over a
# half period by Simpson's rule.
proc fundamental {u} {
    set n 400
    set sum 0.0
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$::pi * $i / $n}]
        set weight [expr {$i == 0 || $i == $n ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * tanh($u * sin($t)) * sin($t)}]
    }
    expr {2.0 / $::pi * $sum * $::pi / $n / 3.0}
}

proc compression_curve {path gain limit from to step} {
    set channel [open $path w]
    for {set input $from} {$input <= $to + 1e-9} {set input [expr {$input + $step}]} {
        set amplitude [expr {sqrt(100.0 * 1e-3 * 10 ** ($input / 10.0))}]
        set output [expr {$limit * [fundamental [expr {$gain * $amplitude / $limit}]]}]
        puts $channel [format "%.6f %.6f" $input [expr {10.0 * log10($output ** 2 / 100.0 / 1e-3)}]]
    }
    close $channel
}

# The transistors' curve is the model's with ISAT 1.37 times larger and 0.3 dB more gain
compression_curve [file join $here compression_model.txt] 2.5 0.25 -30 12 1
compression_curve [file join $here compression_transistor.txt] [expr {2.5 * 10 ** (0.3 / 20)}] \
    [expr {1.37 * 0.25 * 10 ** (0.3 / 20)}] -24 6 2

puts "wrote the cases in $here"
