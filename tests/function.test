# Tone gain script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-function-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of function.tcl, or its message when it fails
proc function {args} {
    set run [report::invoke function {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Write a transient with the source and output tones on an uneven grid
proc write_tones {name source output degrees {output_name v(p2)}} {
    set pi [expr {acos(-1)}]
    expr {srand(11)}
    set times {0.0}
    set t 0.0
    while {$t < 10e-9} {
        set t [expr {min(10e-9, $t + 20e-12 * (0.3 + 1.4 * rand()))}]
        lappend times $t
    }
    set phase [expr {$degrees * $pi / 180}]
    set path [file join $::scratch $name.dat]
    wrdata::write $path time $times \
        v(src) [lmap t $times {expr {$source * cos(2 * $pi * 1e9 * $t)}}] \
        $output_name [lmap t $times {expr {0.01 + $output * cos(2 * $pi * 1e9 * $t + $phase)}}]
}

# Known gains

test function-1.1 {6 dB pad from ngspice} -body {
    set figures [function [file join $cases pad_tone.dat] 1e9 1e-9 5e-9]
    list [near [dict get $figures gain_db] -6.02 0.02] \
        [near [dict get $figures src_amplitude_mv] 1000 0.5] \
        [near [dict get $figures p2_amplitude_mv] 250.2 0.5]
} -result {ok ok ok}

test function-1.2 {9.54 dB from a 0.2 V source to 0.3 V across the load, shifted in phase} -body {
    set figures [function [write_tones gain 0.2 0.3 -75] 1g 2n 9.5n]
    list [near [dict get $figures gain_db] [expr {20 * log10(3)}] 0.005] \
        [near [dict get $figures src_amplitude_mv] 200 0.1] \
        [near [dict get $figures p2_amplitude_mv] 300 0.1]
} -result {ok ok ok}

test function-1.3 {loss from a 0.2 V source to 0.05 V} -body {
    set figures [function [write_tones loss 0.2 0.05 30] 1e9 1e-9 9e-9]
    near [dict get $figures gain_db] [expr {20 * log10(0.5)}] 0.005
} -result ok

# Failures

test function-2.1 {a window past the end of the record fails} -body {
    function [write_tones late 0.2 0.3 0] 1e9 8e-9 12e-9
} -result {failed {function: late.dat v(src) window end 1.2e-08 is outside the data (0 to 1e-08)}}

test function-2.2 {less than one period fails} -body {
    function [write_tones short 0.2 0.3 0] 1e9 2e-9 2.5e-9
} -result {failed {function: short.dat v(src) window 2e-09 to 2.5e-09 s holds no whole period at 1e+09 Hz}}

test function-2.3 {a missing output column fails} -body {
    function [write_tones renamed 0.2 0.3 0 v(out)] 1e9 2e-9 8e-9
} -result {failed {function: renamed.dat: no vector 'v(p2)' (it holds v(src), v(out))}}

test function-2.4 {a silent source fails} -body {
    function [write_tones silent 0.0 0.3 0] 1e9 2e-9 8e-9
} -result {failed {function: silent.dat: v(src) carries no tone at 1e+09 Hz}}

test function-2.5 {a missing file fails} -body {
    function [file join $scratch absent.dat] 1e9 2e-9 8e-9
} -result {failed {function: absent.dat: no such file}}

test function-2.6 {a frequency that is not a number fails} -body {
    function [file join $cases pad_tone.dat] 1GHz 1e-9 5e-9
} -result {failed {function: FREQ '1GHz' is not a number}}

test function-2.7 {a missing argument fails with the usage} -body {
    function [file join $cases pad_tone.dat] 1e9 1e-9
} -result {failed {function: usage: tclsh meas/function.tcl FILE FREQ T0 T1}}

file delete -force $scratch
cleanupTests
