# Settling script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-settle-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of settle.tcl, or its message when it fails
proc settle {args} {
    set run [report::invoke settle {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Write i_cell as a function of time in microseconds on an uneven grid up to a stop time
proc write_current {name stop shape} {
    expr {srand(5)}
    set times {0.0}
    set t 0.0
    while {$t < $stop} {
        set t [expr {min($stop, $t + 5e-9 * (0.3 + 1.4 * rand()))}]
        lappend times $t
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path time $times v(vdd) [lmap t $times {expr {1.8}}] \
        i_cell [lmap t $times {apply [list {t} $shape] [expr {$t * 1e6}]}]
}

# Known settling

test settle-1.1 {rising exponential settles in ln(20) time constants} -body {
    set path [write_current rising 60e-6 {expr {$t < 10 ? 0.0 : 7e-3 * (1 - exp(-($t - 10) / 1.5))}}]
    near [dict get [settle $path i_cell 10e-6] settle_us] [expr {1.5 * log(20)}] 0.01
} -result ok

test settle-1.2 {falling to a negative value settles in ln(50) time constants} -body {
    set path [write_current falling 60e-6 {expr {$t < 2 ? 1.8 : -1.2 + 3.0 * exp(-($t - 2) / 0.8)}}]
    near [dict get [settle $path i_cell 2u] settle_us] [expr {0.8 * log(50)}] 0.01
} -result ok

test settle-1.3 {a late excursion counts, not the first entry into the band} -body {
    # Ramp to 1 by 1 us, jump to 1.2 at 2 us, and ramp back to 1 by 3 us: the band is entered for good at 2.75 us
    set path [write_current excursion 30e-6 {
        expr {$t < 1 ? $t : ($t < 2 ? 1.0 : ($t < 3 ? 1.2 - 0.2 * ($t - 2) : 1.0))}
    }]
    near [dict get [settle $path i_cell 0] settle_us] 2.75 0.005
} -result ok

test settle-1.4 {the start time is subtracted} -body {
    set path [write_current rising 60e-6 {expr {$t < 10 ? 0.0 : 7e-3 * (1 - exp(-($t - 10) / 1.5))}}]
    near [dict get [settle $path i_cell 4e-6] settle_us] [expr {6 + 1.5 * log(20)}] 0.01
} -result ok

# Peak over final value

test settle-3.1 {an overshoot to 1.8 times the final value reads 1.8} -body {
    set path [write_current peak 60e-6 {
        expr {$t < 10 ? 0.0 : ($t < 12 ? 0.9 * ($t - 10) : 1.0 + 0.8 * exp(-($t - 12) / 1.5))}
    }]
    near [dict get [settle $path i_cell 0] peak_ratio] 1.8 0.01
} -result ok

test settle-3.2 {a current that never passes its final value reads 1} -body {
    set path [write_current rising 60e-6 {expr {$t < 10 ? 0.0 : 7e-3 * (1 - exp(-($t - 10) / 1.5))}}]
    near [dict get [settle $path i_cell 0] peak_ratio] 1.0 0.001
} -result ok

test settle-3.3 {an undershoot to -1.5 of a final -1.2 reads 1.25} -body {
    set path [write_current undershoot 60e-6 {
        expr {$t < 2 ? 1.8 : ($t < 5 ? 1.8 - 1.1 * ($t - 2) : -1.2 - 0.3 * exp(-($t - 5) / 0.8))}
    }]
    near [dict get [settle $path i_cell 0] peak_ratio] 1.25 0.01
} -result ok

test settle-3.4 {the larger of two peaks counts when it comes first} -body {
    set path [write_current first 60e-6 {
        expr {$t < 10 ? 1.0 : ($t < 11 ? 1.5 : ($t < 20 ? 1.0 : ($t < 21 ? 1.3 : 1.0)))}
    }]
    near [dict get [settle $path i_cell 0] peak_ratio] 1.5 0.001
} -result ok

test settle-3.5 {the larger of two peaks counts when it comes second} -body {
    set path [write_current second 60e-6 {
        expr {$t < 10 ? 1.0 : ($t < 11 ? 1.3 : ($t < 20 ? 1.0 : ($t < 21 ? 1.5 : 1.0)))}
    }]
    near [dict get [settle $path i_cell 0] peak_ratio] 1.5 0.001
} -result ok

test settle-3.6 {a peak before the start time is left out} -body {
    set path [write_current early 60e-6 {expr {$t < 3 ? 2.0 : 1.0}}]
    near [dict get [settle $path i_cell 5e-6] peak_ratio] 1.0 0.001
} -result ok

# Failures

test settle-2.1 {a current that never starts fails} -body {
    settle [write_current dead 30e-6 {expr {1e-15 * sin($t)}}] i_cell 0
} -match glob -result {failed {settle: i_cell did not start (final value *)}}

test settle-2.2 {a current still outside the band at the end fails} -body {
    settle [write_current hunting 30e-6 {expr {$t < 29.7 ? 1.0 : 1.5}}] i_cell 0
} -match glob -result {failed {settle: i_cell is still outside 5% of its final value 1.2* at the end of the record}}

test settle-2.3 {a start time outside the record fails} -body {
    settle [write_current early 30e-6 {expr {1.0}}] i_cell -1e-6
} -result {failed {settle: i_cell start time -1e-06 is outside the data (0 to 3e-05)}}

test settle-2.4 {a start time inside the final 2% fails} -body {
    settle [write_current tail 30e-6 {expr {1.0}}] i_cell 29.8e-6
} -result {failed {settle: i_cell start time 2.98e-05 s falls in the last 2% of the record, which sets the final value}}

test settle-2.5 {a missing column fails} -body {
    settle [write_current named 30e-6 {expr {1.0}}] i_bias 0
} -result {failed {settle: named.dat: no vector 'i_bias' (it holds v(vdd), i_cell)}}

file delete -force $scratch
cleanupTests
