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
# and the eye closes by exactly twice lift. The record is delayed by shift seconds and multiplied
# by gain, and levels replaces the level of chosen bits by index.
proc write_nrz {name bits period rise late lift {shift 0.0} {gain 1.0} {levels {}}} {
    set values_of {}
    set starts {}
    set previous 0
    set before 0
    set t $shift
    set index 0
    foreach bit $bits {
        set sign [expr {$bit ? 1.0 : -1.0}]
        set level [expr {0.1 * $sign + $lift * ($previous ? 1.0 : -1.0)}]
        if {[dict exists $levels $index]} {
            set level [dict get $levels $index]
        }
        lappend values_of [expr {$gain * $level}]
        lappend starts [expr {$t + ($previous == $before ? $late : 0.0)}]
        set before $previous
        set previous $bit
        set t [expr {$t + $period}]
        incr index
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
        set level [lindex $values_of $index]
        set from [expr {$index > 0 ? [lindex $values_of $index-1] : $level}]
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
set delayed [write_nrz delayed $bits 125e-12 20e-12 0 0 287.5e-12]
set inverted [write_nrz inverted $bits 125e-12 20e-12 0 0 0 -1.0]

# Received levels that swap a sent one and zero next to each other, at bit 200 and 201
set pair [lsearch -exact -start 150 [join [lmap a [lrange $bits 0 end-1] b [lrange $bits 1 end] {expr {"$a$b"}}]] 10]
set swapped [write_nrz swapped $bits 125e-12 20e-12 0 0 0 1.0 [list $pair -0.1 [expr {$pair + 1}] 0.1]]

# One sent one between two zeros, received at -150 mV, below every zero
set sunk_one [expr {[string first 010 [join [lrange $bits 150 end] ""]] + 151}]
set sunk [write_nrz sunk $bits 125e-12 20e-12 0 0 0 1.0 [list $sunk_one -0.15]]

# One sent one received at half its level, early in the window and late in it
set ones [lsearch -all -exact $bits 1]
set early_one [lindex [lsearch -all -inline -integer -increasing -start 0 $ones 140] 0]
foreach index $ones {
    if {$index >= 140} {
        set early_one $index
        break
    }
}
set late_one [lindex $ones end-3]
set weak_early [write_nrz weak_early $bits 125e-12 20e-12 0 0 0 1.0 [list $early_one 0.05]]
set weak_late [write_nrz weak_late $bits 125e-12 20e-12 0 0 0 1.0 [list $late_one 0.05]]

test sequence-7 "the 2^7-1 pattern of the measure is the sources' x^7 + x^6 + 1 from all ones" -body {
    expr {[eye::prbs 7] eq [sequence 127]}
} -result 1

test sequence-15 "the 2^15-1 pattern holds 16384 ones in 32767 bits and repeats no state" -body {
    set pattern [eye::prbs 15]
    list [llength $pattern] [tcl::mathop::+ {*}$pattern] [expr {[lrange $pattern 0 14] eq [lrepeat 15 0]}]
} -result {32767 16384 0}

test clean-nrz "clean edges give a full eye and no jitter" -body {
    set figures [prbs $clean out_v 125e-12 1e-9 7 0 non-inverting]
    list [near [dict get $figures eye_height_mv] 200 0.5] [near [dict get $figures dj_pp_ps] 0 0.1]
} -result {ok ok}

test clean-phase "the widest opening lies half a bit after the crossings" -body {
    set figures [prbs $clean out_v 125e-12 1e-9 7 0 non-inverting]
    set phase [dict get $figures eye_phase_ps]
    near [expr {fmod($phase + 125.0 - 10.0, 125.0)}] 62.5 2.0
} -result ok

test delayed-record "a record 2.3 bits late is aligned by correlation and keeps its eye" -body {
    set figures [prbs $delayed out_v 125e-12 1e-9 7 0 non-inverting]
    list [near [dict get $figures eye_height_mv] 200 0.5] \
        [near [expr {fmod([dict get $figures eye_phase_ps] + 125.0 - 10.0 - 37.5, 125.0)}] 62.5 2.0]
} -result {ok ok}

test late-edges "edges after a repeated bit are late by exactly the jitter" -body {
    near [dict get [prbs $late out_v 125e-12 1e-9 7 0 non-inverting] dj_pp_ps] 5 0.1
} -result ok

test closed-eye "a level lifted by the previous bit closes the eye by twice the lift" -body {
    near [dict get [prbs $closed out_v 125e-12 1e-9 7 0 non-inverting] eye_height_mv] 160 0.5
} -result ok

test swapped-bits "a sent one and zero received swapped read as a closed eye" -body {
    set height [dict get [prbs $swapped out_v 125e-12 1e-9 7 0 non-inverting] eye_height_mv]
    expr {$height < -100 ? "ok" : "$height mV is not closed by 100 mV or more"}
} -result ok

test sunk-one "a one received 50 mV below every zero closes the eye to -50 mV" -body {
    near [dict get [prbs $sunk out_v 125e-12 1e-9 7 0 non-inverting] eye_height_mv] -50 0.5
} -result ok

test weak-early "a one at half its level early in the window sets the height" -body {
    near [dict get [prbs $weak_early out_v 125e-12 1e-9 7 0 non-inverting] eye_height_mv] 150 0.5
} -result ok

test weak-late "a one at half its level late in the window sets the height" -body {
    near [dict get [prbs $weak_late out_v 125e-12 1e-9 7 0 non-inverting] eye_height_mv] 150 0.5
} -result ok

test inverted-as-inverting "an inverted record read as inverting gives the full eye" -body {
    near [dict get [prbs $inverted out_v 125e-12 1e-9 7 0 inverting] eye_height_mv] 200 0.5
} -result ok

test inverted-as-non-inverting "an inverted record read as non-inverting reads closed" -body {
    near [dict get [prbs $inverted out_v 125e-12 1e-9 7 0 non-inverting] eye_height_mv] -200 0.5
} -result ok

test clean-as-inverting "a plain record read as inverting reads closed" -body {
    near [dict get [prbs $clean out_v 125e-12 1e-9 7 0 inverting] eye_height_mv] -200 0.5
} -result ok

test short-record "a record of fewer than 16 bits after the start fails" -body {
    prbs $clean out_v 125e-12 30e-9 7 0 non-inverting
} -match glob -result {failed *16 or more are needed*}

test flat-record "a record that never crosses its mean fails" -body {
    set times {}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend times [expr {$i * 1e-12}]
        lappend values 0.1
    }
    wrdata::write [file join $scratch flat.dat] time $times out_v $values
    prbs [file join $scratch flat.dat] out_v 125e-12 0 7 0 non-inverting
} -match glob -result {failed *too few for an eye*}

test other-pattern "a record of another pattern fails" -body {
    expr {srand(11)}
    set random [lmap bit $bits {expr {rand() < 0.5 ? 1 : 0}}]
    prbs [write_nrz random $random 125e-12 20e-12 0 0] out_v 125e-12 1e-9 7 0 non-inverting
} -match glob -result {failed *does not follow the sent bits*}

test missing-vector "a record without the named vector fails" -body {
    prbs $clean in_v 125e-12 1e-9 7 0 non-inverting
} -match glob -result {failed *in_v*}

test garbled-record "a record with a field that is not a number fails" -body {
    set channel [open $clean r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $scratch garbled.dat] w]
    puts -nonewline $channel [join [lreplace $lines 500 500 "[lindex $lines 500 0] 0.1x"] \n]
    close $channel
    prbs [file join $scratch garbled.dat] out_v 125e-12 1e-9 7 0 non-inverting
} -match glob -result {failed *garbled.dat*}

test unknown-order "a pattern order that the measure does not know fails" -body {
    prbs $clean out_v 125e-12 1e-9 8 0 non-inverting
} -match glob -result {failed *no PRBS of order '8'*}

test unknown-polarity "a polarity other than inverting or non-inverting fails" -body {
    prbs $clean out_v 125e-12 1e-9 7 0 upright
} -match glob -result {failed *polarity 'upright'*}

file delete -force $scratch
cleanupTests
