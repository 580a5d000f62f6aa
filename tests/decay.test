# Decay script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-decay-[pid]]
file mkdir $scratch

# Compare a number with a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of decay.tcl, or its message when it fails
proc decay {args} {
    set run [report::invoke decay {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Write nodes that ring after a kick at 10 ns, on a slow drift
#
# Each node is given as its DC level, its ring amplitude in volts, its frequency and its time
# constant. A negative time constant makes the ring grow, and a zero frequency leaves a bare
# exponential. Steps alternate between 1 and 2 ps, as a simulator's would vary.
proc write_decay {name nodes} {
    set pi [expr {acos(-1)}]
    set times {}
    set t 0.0
    set step 1e-12
    while {$t <= 14e-9} {
        lappend times $t
        set t [expr {$t + $step}]
        set step [expr {$step == 1e-12 ? 2e-12 : 1e-12}]
    }
    set columns {}
    foreach {node level amplitude frequency tau} $nodes {
        set values {}
        foreach t $times {
            set v [expr {$level + 2e-3 * $amplitude * $t / 1e-9}]
            set after [expr {$t - 10e-9}]
            if {$after >= 0} {
                set envelope [expr {$amplitude * exp(-$after / $tau)}]
                if {$frequency > 0} {
                    set v [expr {$v + $envelope * sin(2 * $pi * $frequency * $after)}]
                } else {
                    set v [expr {$v + $envelope}]
                }
            }
            lappend values $v
        }
        lappend columns $node $values
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path time $times {*}$columns
}

# Known decays

test decay-1.1 {a 12 GHz ring of 500 ps reads its time constant, frequency and Q} -body {
    set figures [decay [write_decay single {v(xb1) 0.45 2e-3 12e9 500e-12}] v(xb1) 10e-9]
    list [near [dict get $figures tau_xb1_ps] 500 0.02] [near [dict get $figures decay_ghz] 12 0.01] \
        [near [dict get $figures q_xb1] [expr {acos(-1) * 12 * 0.5}] 0.03]
} -result {ok ok ok}

test decay-1.2 {a ring of half the time constant reads half} -body {
    set figures [decay [write_decay short {v(xb1) 0.45 2e-3 12e9 250e-12}] v(xb1) 10e-9]
    near [dict get $figures decay_tau_ps] 250 0.02
} -result ok

test decay-1.3 {a node name inside the amplifier gives a short figure name} -body {
    set figures [decay [write_decay inner {v(xdut.cg3) 1.2 1e-3 6e9 400e-12}] v(xdut.cg3) 10e-9]
    list [dict exists $figures tau_cg3_ps] [near [dict get $figures q_cg3] [expr {acos(-1) * 6 * 0.4}] 0.03]
} -result {1 ok}

test decay-1.4 {a small wiggle ahead of the ring is skipped, and the ring reads its time constant} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {8e-9 + $i * 1e-12}]
        set after [expr {$t - 10e-9}]
        set v 1.2
        if {$after >= 0 && $after < 0.5e-9} {
            set v [expr {$v + 2e-5 * sin(2 * $pi * 30e9 * $after)}]
        } elseif {$after >= 0.5e-9} {
            set v [expr {$v + 1e-3 * exp(-($after - 0.5e-9) / 400e-12) * sin(2 * $pi * 6e9 * ($after - 0.5e-9))}]
        }
        lappend times $t
        lappend values $v
    }
    set path [file join $scratch wiggle.dat]
    wrdata::write $path time $times v(cg4) $values
    set figures [decay $path v(cg4) 10e-9]
    list [near [dict get $figures tau_cg4_ps] 400 0.03] [near [dict get $figures decay_ghz] 6 0.02]
} -result {ok ok}

# Slowest node in both orders

test decay-2.1 {the slower ring at the second node is picked} -body {
    set figures [decay [write_decay second {v(xb1) 0.45 2e-3 12e9 300e-12 v(cg1) 1.2 1e-3 8e9 800e-12}] \
        v(xb1) 10e-9 v(cg1) 10e-9]
    list [near [dict get $figures decay_tau_ps] 800 0.02] [near [dict get $figures decay_ghz] 8 0.01] \
        [dict get $figures decay_node]
} -result {ok ok 2}

test decay-2.2 {the slower ring at the first node is picked} -body {
    set figures [decay [write_decay first {v(cg1) 1.2 1e-3 8e9 800e-12 v(xb1) 0.45 2e-3 12e9 300e-12}] \
        v(cg1) 10e-9 v(xb1) 10e-9]
    list [near [dict get $figures decay_tau_ps] 800 0.02] [dict get $figures decay_node]
} -result {ok 1}

# Failures

test decay-3.1 {a growing ring fails} -body {
    decay [write_decay growing {v(xb1) 0.45 1e-4 12e9 -1e-9}] v(xb1) 10e-9
} -match glob -result {failed {decay: v(xb1) after the kick at 1e-08 s grows or holds between *}}

test decay-3.2 {a bare exponential has too few swings} -body {
    decay [write_decay bare {v(xb1) 0.45 2e-3 0 300e-12}] v(xb1) 10e-9
} -match glob -result {failed {decay: v(xb1) after the kick at 1e-08 s shows * swings above 2% of the largest*}}

test decay-3.3 {a node without its kick fails} -body {
    decay [write_decay odd {v(xb1) 0.45 2e-3 12e9 500e-12}] v(xb1) 10e-9 v(xb1)
} -result {failed {decay: each node needs its kick time}}

test decay-3.4 {a missing file fails} -body {
    decay [file join $scratch absent.dat] v(xb1) 10e-9
} -match glob -result {failed {decay: *absent.dat*}}

test decay-3.5 {a garbled row fails} -body {
    set path [write_decay garbled {v(xb1) 0.45 2e-3 12e9 500e-12}]
    set channel [open $path a]
    puts $channel " 1.5e-08  0.4x5"
    close $channel
    decay $path v(xb1) 10e-9
} -match glob -result {failed {decay: garbled.dat*}}

test decay-3.6 {a kick too late for the 2 ns window fails} -body {
    decay [write_decay late {v(xb1) 0.45 2e-3 12e9 500e-12}] v(xb1) 13e-9
} -match glob -result {failed {decay: v(xb1) after the kick at 1.3e-08 s window end * is outside the data*}}

file delete -force $scratch
cleanupTests
