# Ring script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-ring-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of ring.tcl, or its message when it fails
proc ring {args} {
    set run [report::invoke ring {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Write nodes that ring after kicks at 10 and 40 ns
#
# Each node is given as its DC level and, for each kick, a ring amplitude in volts that lasts from
# 4 to 11 ns after the kick, so it fills the measured window. A spike of 50 mV lands 2 ns and 12 ns
# after every kick, outside the window, and must not count.
proc write_ring {name nodes} {
    set pi [expr {acos(-1)}]
    set times {}
    for {set i 0} {$i <= 12000} {incr i} {
        lappend times [expr {$i * 5e-12}]
    }
    set columns {}
    foreach {node level amplitudes} $nodes {
        set values {}
        foreach t $times {
            set v $level
            foreach kick {10e-9 40e-9} amplitude $amplitudes {
                set after [expr {$t - $kick}]
                if {$after >= 4e-9 && $after <= 11e-9} {
                    set v [expr {$v + $amplitude * sin(2 * $pi * 2e9 * $after)}]
                }
                if {abs($after - 2e-9) < 1e-13 || abs($after - 12e-9) < 1e-13} {
                    set v [expr {$v + 0.05}]
                }
            }
            lappend values $v
        }
        lappend columns $node $values
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path time $times {*}$columns
}

# Largest ring in both orders of node and kick

test ring-1.1 {largest at the second node after the first kick} -body {
    set figures [ring [write_ring first {v(d_1) 1.2 {0.3e-3 0.5e-3} v(xb_1) 0.4 {0.8e-3 0.2e-3}}] 10e-9 40e-9]
    list [near [dict get $figures ring_mvpp] 1.6 1e-6] [dict get $figures ring_node] [dict get $figures ring_kick_ns]
} -result {ok 2 10}

test ring-1.2 {largest at the first node after the second kick} -body {
    set figures [ring [write_ring second {v(d_1) 1.2 {0.2e-3 0.8e-3} v(xb_1) 0.4 {0.5e-3 0.3e-3}}] 10n 40n]
    list [near [dict get $figures ring_mvpp] 1.6 1e-6] [dict get $figures ring_node] [dict get $figures ring_kick_ns]
} -result {ok 1 40}

test ring-1.3 {kicks given in the other order name the same kick} -body {
    set figures [ring [write_ring reversed {v(d_1) 1.2 {0.2e-3 0.8e-3} v(xb_1) 0.4 {0.5e-3 0.3e-3}}] 40e-9 10e-9]
    list [dict get $figures ring_node] [dict get $figures ring_kick_ns]
} -result {1 40}

test ring-1.4 {spikes outside 5 to 10 ns and the DC level do not count} -body {
    set figures [ring [write_ring quiet {v(out) 0.9 {0.1e-3 0.05e-3}}] 10e-9 40e-9]
    near [dict get $figures ring_mvpp] 0.2 1e-6
} -result ok

test ring-1.5 {a still node reads zero} -body {
    set figures [ring [write_ring still {v(out) 0.9 {0 0}}] 10e-9]
    list [dict get $figures ring_mvpp] [dict get $figures ring_node]
} -result {0 1}

# Failures

test ring-2.1 {a window past the end of the record fails} -body {
    ring [write_ring late {v(out) 0.9 {0.1e-3 0.05e-3}}] 10e-9 55e-9
} -result {failed {ring: v(out) after the kick at 5.5e-08 s window end 6.5e-08 is outside the data (0 to 6e-08)}}

test ring-2.2 {a kick that is not a number fails} -body {
    ring [write_ring word {v(out) 0.9 {0.1e-3 0.05e-3}}] 10e-9 soon
} -result {failed {ring: KICK 'soon' is not a number}}

test ring-2.3 {no kick fails with the usage} -body {
    ring [write_ring none {v(out) 0.9 {0.1e-3 0.05e-3}}]
} -result {failed {ring: usage: tclsh meas/ring.tcl FILE KICK ?KICK ...?}}

test ring-2.4 {a file with the time alone fails} -body {
    set path [file join $scratch bare.dat]
    wrdata::write $path time {0 1e-9 2e-9}
    ring $path 0
} -result {failed {ring: bare.dat: the header names no vector beside its scale 'time'}}

test ring-2.5 {an AC sweep in place of a transient fails} -body {
    set path [file join $scratch sweep.dat]
    wrdata::write $path frequency {1e9 2e9} v(out) {{1 0} {1 0}}
    ring $path 0
} -result {failed {ring: sweep.dat: the scale is 'frequency' where 'time' is needed}}

file delete -force $scratch
cleanupTests
