# Phase margin script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-margin-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of margin.tcl, or its message when it fails
proc margin {args} {
    set run [report::invoke margin {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Write a return ratio gain / product of (1 + j f / pole), 50 points a decade from 10 Hz to 10 GHz
proc write_loop {name gain poles} {
    set frequencies {}
    set loop {}
    for {set i 0} {$i <= 450} {incr i} {
        set f [expr {10 * 10 ** ($i / 50.0)}]
        set value [list $gain 0]
        foreach pole $poles {
            set value [cx::div $value [list 1 [expr {$f / $pole}]]]
        }
        lappend frequencies $f
        lappend loop $value
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path frequency $frequencies loop $loop
}

# Unity-gain frequency of a two-pole loop, from the quadratic in f squared
proc two_pole_crossing {gain first second} {
    set a [expr {1.0 / ($first * $second) ** 2}]
    set b [expr {1.0 / $first ** 2 + 1.0 / $second ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a))}
}

# Known loops

test margin-1.1 {two-pole loop} -body {
    set figures [margin [write_loop two 1000 {1e3 1.5e6}]]
    set crossing [two_pole_crossing 1000 1e3 1.5e6]
    set expected [expr {180 - (atan($crossing / 1e3) + atan($crossing / 1.5e6)) * 180 / acos(-1)}]
    list [near [dict get $figures pm_deg] $expected 0.1] \
        [near [dict get $figures ugf_mhz] [expr {$crossing / 1e6}] [expr {0.002 * $crossing / 1e6}]] \
        [near [dict get $figures dc_gain_db] 60 1e-3]
} -result {ok ok ok}

test margin-1.2 {three-pole loop past -180 degrees gives a negative margin} -body {
    set figures [margin [write_loop three 100 {1e6 1e6 1e6}]]
    set crossing [expr {1e6 * sqrt(100 ** (2 / 3.0) - 1)}]
    set expected [expr {180 - 3 * atan($crossing / 1e6) * 180 / acos(-1)}]
    list [near [dict get $figures pm_deg] $expected 0.1] \
        [near [dict get $figures ugf_mhz] [expr {$crossing / 1e6}] [expr {0.002 * $crossing / 1e6}]]
} -result {ok ok}

# Failures

test margin-2.1 {a loop that starts below 1 fails} -body {
    margin [write_loop low 0.5 {1e3}]
} -result {failed {margin: |loop| starts below 1 (-6.02 dB at 10 Hz)}}

test margin-2.2 {a loop that never falls to 1 fails} -body {
    margin [write_loop high 1e6 {1e9 2e9}]
} -result {failed {margin: |loop| never falls to 1 up to 1e+10 Hz}}

test margin-2.3 {an inverted return ratio fails} -body {
    margin [write_loop inverted -1000 {1e3 1.5e6}]
} -result {failed {margin: loop starts at a phase of 179.4 degrees, where a negative-feedback return ratio is positive real}}

test margin-2.4 {a real loop column fails} -body {
    set path [file join $scratch real.dat]
    wrdata::write $path frequency {1e3 1e4 1e5} loop {100 10 0.1}
    margin $path
} -result {failed {margin: real.dat: 'loop' is real where a complex vector is needed}}

file delete -force $scratch
cleanupTests
