# Step overshoot script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-step-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of step.tcl, or its message when it fails
proc step {args} {
    set run [report::invoke step {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Write v(vcas) for a step from one level to another at 2 us through a second-order response
proc write_step {name from to damping} {
    set omega [expr {2 * acos(-1) * 1e6}]
    expr {srand(3)}
    set times {0.0}
    set t 0.0
    while {$t < 25e-6} {
        set t [expr {min(25e-6, $t + 4e-9 * (0.3 + 1.4 * rand()))}]
        lappend times $t
    }
    set values {}
    foreach t $times {
        set x [expr {($t - 2e-6) * $omega}]
        if {$x <= 0} {
            lappend values $from
        } elseif {$damping < 1} {
            set root [expr {sqrt(1 - $damping ** 2)}]
            lappend values [expr {$from + ($to - $from) * \
                (1 - exp(-$damping * $x) * (cos($root * $x) + $damping / $root * sin($root * $x)))}]
        } else {
            set fast [expr {$damping + sqrt($damping ** 2 - 1)}]
            set slow [expr {$damping - sqrt($damping ** 2 - 1)}]
            lappend values [expr {$from + ($to - $from) * \
                (1 - ($fast * exp(-$slow * $x) - $slow * exp(-$fast * $x)) / ($fast - $slow))}]
        }
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path time $times v(vcas) $values
}

proc overshoot {damping} {
    expr {100 * exp(-acos(-1) * $damping / sqrt(1 - $damping ** 2))}
}

# Known overshoot

test step-1.1 {rising step with damping 0.5 overshoots 16.3%} -body {
    set figures [step [write_step half 1.02 1.03 0.5] v(vcas) 2e-6]
    near [dict get $figures overshoot_pct] [overshoot 0.5] 0.02
} -result ok

test step-1.2 {falling step with damping 0.3 overshoots 37.2%} -body {
    set figures [step [write_step fall 1.03 1.02 0.3] v(vcas) 2u]
    near [dict get $figures overshoot_pct] [overshoot 0.3] 0.02
} -result ok

test step-1.3 {overdamped step reads zero} -body {
    dict get [step [write_step slow 1.02 1.03 1.5] v(vcas) 2e-6] overshoot_pct
} -result 0

# Failures

test step-2.1 {a step of zero fails} -body {
    step [write_step flat 1.02 1.02 0.5] v(vcas) 2e-6
} -result {failed {step: v(vcas) step is zero (1.02 before, 1.02 after)}}

test step-2.2 {a step time before the record fails} -body {
    step [write_step early 1.02 1.03 0.5] v(vcas) 0
} -result {failed {step: v(vcas) has no sample before the step at 0 s}}

test step-2.3 {a step time inside the final 2% fails} -body {
    step [write_step tail 1.02 1.03 0.5] v(vcas) 24.8e-6
} -result {failed {step: v(vcas) step time 2.48e-05 s falls in the last 2% of the record, which sets the final value}}

test step-2.4 {a missing column fails} -body {
    step [write_step named 1.02 1.03 0.5] v(vref) 2e-6
} -result {failed {step: named.dat: no vector 'v(vref)' (it holds v(vcas))}}

file delete -force $scratch
cleanupTests
