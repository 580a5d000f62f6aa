# Headroom script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-headroom-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures and progress of headroom.tcl, or its message when it fails
proc headroom {args} {
    set run [report::invoke headroom {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    set notes [lsearch -all -inline [split [dict get $run output] \n] {headroom: least*}]
    list {*}[dict get $run figures] notes $notes
}

# Write a netlist with three transistors, a start-up switch and a resistor
proc write_netlist {} {
    set path [file join $::scratch bias.spice]
    set channel [open $path w]
    puts $channel "* Test bias"
    puts $channel ".subckt test_bias a b vdd vss"
    puts $channel "XMa a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1"
    puts $channel "+ ad=1.16 as=1.16 pd=8.58 ps=8.58"
    puts $channel "XMb b a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15"
    puts $channel "XMc vss b a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5"
    puts $channel "XMs1 b vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20"
    puts $channel "XRb b vss sky130_fd_pr__res_generic_po w=1 l=10"
    puts $channel ".ends test_bias"
    close $channel
    return $path
}

# Write one operating point from a list of device, Vds and Vdsat
proc write_point {name devices} {
    set columns {}
    foreach {device vds vdsat} $devices {
        lappend columns vds_$device [list $vds] vdsat_$device [list $vdsat]
    }
    wrdata::write [file join $::scratch $name.dat] vdd {1.8} {*}$columns
}

set netlist [write_netlist]

# Known least margin

test headroom-1.1 {the least of 250, 40 and 120 mV is 40 mV at XMb} -body {
    set path [write_point middle {xma 0.45 0.2 xmb 0.14 0.1 xmc 0.2 0.08}]
    set figures [headroom $path $netlist XMs1]
    list [near [dict get $figures headroom_mv] 40.0 1e-6] [dict get $figures notes]
} -result {ok {{headroom: least Vds - Vdsat is at XMb}}}

test headroom-1.2 {a device out of saturation reads negative} -body {
    set path [write_point triode {xma 0.45 0.2 xmb 0.05 0.08 xmc 0.2 0.08}]
    near [dict get [headroom $path $netlist XMs1] headroom_mv] -30.0 1e-6
} -result ok

test headroom-1.3 {the least comes first} -body {
    set path [write_point first {xma 0.21 0.2 xmb 0.14 0.1 xmc 0.2 0.08}]
    set figures [headroom $path $netlist XMs1]
    list [near [dict get $figures headroom_mv] 10.0 1e-6] [dict get $figures notes]
} -result {ok {{headroom: least Vds - Vdsat is at XMa}}}

test headroom-1.4 {the least comes last} -body {
    set path [write_point last {xma 0.45 0.2 xmb 0.14 0.1 xmc 0.1 0.08}]
    set figures [headroom $path $netlist XMs1]
    list [near [dict get $figures headroom_mv] 20.0 1e-6] [dict get $figures notes]
} -result {ok {{headroom: least Vds - Vdsat is at XMc}}}

test headroom-1.5 {a skipped device may also be recorded} -body {
    set path [write_point extra {xma 0.45 0.2 xmb 0.14 0.1 xmc 0.2 0.08 xms1 0.01 0.5}]
    near [dict get [headroom $path $netlist XMs1] headroom_mv] -490.0 1e-6
} -result ok

# Failures

test headroom-2.1 {a transistor left out of the record fails} -body {
    headroom [write_point short {xma 0.45 0.2 xmb 0.14 0.1}] $netlist XMs1
} -result {failed {headroom: short.dat: no vds_XMc, though XMc is a transistor of bias.spice}}

test headroom-2.2 {a Vds without its Vdsat fails} -body {
    set path [file join $scratch unpaired.dat]
    wrdata::write $path vdd {1.8} vds_xma {0.45} vdsat_xma {0.2} vds_xmb {0.14} vds_xmc {0.2} vdsat_xmc {0.08}
    headroom $path $netlist XMs1
} -result {failed {headroom: unpaired.dat: no vector 'vdsat_xmb' (it holds vds_xma, vdsat_xma, vds_xmb, vds_xmc, vdsat_xmc)}}

test headroom-2.3 {a skipped name that is no transistor fails} -body {
    headroom [write_point middle {xma 0.45 0.2 xmb 0.14 0.1 xmc 0.2 0.08}] $netlist XMs9
} -result {failed {headroom: skipped device XMs9 is not a transistor of bias.spice}}

test headroom-2.4 {a garbled value fails} -body {
    set path [file join $scratch garbled.dat]
    set channel [open $path w]
    puts $channel " vdd vds_xma vdsat_xma vds_xmb vdsat_xmb vds_xmc vdsat_xmc"
    puts $channel " 1.8 0.45 0.2 0.14 nan 0.2 0.08"
    close $channel
    headroom $path $netlist XMs1
} -result {failed {headroom: garbled.dat: line 2 holds 'nan', which is not a number}}

test headroom-2.5 {a missing record fails} -body {
    headroom [file join $scratch absent.dat] $netlist XMs1
} -result {failed {headroom: absent.dat: no such file}}

test headroom-2.6 {a missing netlist fails} -body {
    headroom [write_point middle {xma 0.45 0.2 xmb 0.14 0.1 xmc 0.2 0.08}] [file join $scratch absent.spice] XMs1
} -result {failed {headroom: absent.spice: no such file}}

file delete -force $scratch
cleanupTests
