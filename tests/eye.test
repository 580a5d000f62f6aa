# Eye measurement tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata eye
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-eye-[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of prbs.tcl, or its message when it fails
proc prbs {args} {
    set run [report::invoke prbs {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Bits of the 2^7-1 sequence x^7 + x^6 + 1, repeated
proc sequence {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Write an NRZ record at 1 ps with linear edges of the given rise time
#
# Each edge is delayed by late seconds when the bit before it repeated the one before that, and
# each bit's level is lifted by lift times the previous bit's sign, so the jitter is exactly late
# and the eye closes by exactly twice lift.
proc write_nrz {name bits period rise late lift} {
    set levels {}
    set starts {}
    set previous 0
    set before 0
    set t 0.0
    foreach bit $bits {
        set sign [expr {$bit ? 1.0 : -1.0}]
        lappend levels [expr {0.1 * $sign + $lift * ($previous ? 1.0 : -1.0)}]
        lappend starts [expr {$t + ($previous == $before ? $late : 0.0)}]
        set before $previous
        set previous $bit
        set t [expr {$t + $period}]
    }
    set times {}
    set values {}
    set count [expr {int(round([llength $bits] * $period / 1e-12))}]
    set index 0
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$i * 1e-12}]
        while {$index + 1 < [llength $bits] && $time >= [lindex $starts $index+1]} {
            incr index
        }
        set level [lindex $levels $index]
        set from [expr {$index > 0 ? [lindex $levels $index-1] : $level}]
        set u [expr {min(1.0, ($time - [lindex $starts $index]) / $rise)}]
        lappend times $time
        lappend values [expr {$from + max(0.0, $u) * ($level - $from)}]
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path time $times out_v $values
    return $path
}

set bits [sequence 254]
set clean [write_nrz clean $bits 125e-12 20e-12 0 0]
set late [write_nrz late $bits 125e-12 20e-12 5e-12 0]
set closed [write_nrz closed $bits 125e-12 20e-12 0 0.02]

test clean-nrz "clean edges give a full eye and no jitter" -body {
    set figures [prbs $clean out_v 125e-12 1e-9]
    list [near [dict get $figures eye_height_mv] 200 0.5] [near [dict get $figures dj_pp_ps] 0 0.1]
} -result {ok ok}

test clean-phase "the widest opening lies half a bit after the crossings" -body {
    set figures [prbs $clean out_v 125e-12 1e-9]
    set phase [dict get $figures eye_phase_ps]
    near [expr {fmod($phase + 125.0 - 10.0, 125.0)}] 62.5 2.0
} -result ok

test late-edges "edges after a repeated bit are late by exactly the jitter" -body {
    near [dict get [prbs $late out_v 125e-12 1e-9] dj_pp_ps] 5 0.1
} -result ok

test closed-eye "a level lifted by the previous bit closes the eye by twice the lift" -body {
    near [dict get [prbs $closed out_v 125e-12 1e-9] eye_height_mv] 160 0.5
} -result ok

test short-record "a record of fewer than 16 bits after the start fails" -body {
    prbs $clean out_v 125e-12 30e-9
} -match glob -result {failed *16 or more are needed*}

test flat-record "a record that never crosses its mean fails" -body {
    set times {}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend times [expr {$i * 1e-12}]
        lappend values 0.1
    }
    wrdata::write [file join $scratch flat.dat] time $times out_v $values
    prbs [file join $scratch flat.dat] out_v 125e-12 0
} -match glob -result {failed *too few for an eye*}

test missing-vector "a record without the named vector fails" -body {
    prbs $clean in_v 125e-12 1e-9
} -match glob -result {failed *in_v*}

file delete -force $scratch
cleanupTests
