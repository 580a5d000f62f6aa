# Transconductance script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata response
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-gm-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of gm.tcl, or its message when it fails
proc gm {args} {
    set run [report::invoke gm {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Two-pole response 1 / (1 + j f / (q f0) - (f / f0)^2) in GHz
proc second_order {f f0 q} {
    set u [expr {double($f) / $f0}]
    cx::div {1 0} [list [expr {1 - $u ** 2}] [expr {$u / $q}]]
}

# Write the bench's columns every 50 MHz from 0.1 to 20 GHz
#
# The peaked cell is a 28 mS two-pole response and the plain cell a 28 mS one-pole response. The
# input admittance is 1 mS with a 0.3 pF capacitance, less two conductance dips given as
# {GHz mS GHz mS}.
proc write_cells {name peaked_f0 peaked_q plain_pole dips {peaked_name gm_peaked}} {
    set frequencies {}
    set peaked {}
    set plain {}
    set admittance {}
    for {set i 2} {$i <= 400} {incr i} {
        set f [expr {$i * 0.05}]
        lappend frequencies [expr {$i * 5e7}]
        lappend peaked [cx::scale [second_order $f $peaked_f0 $peaked_q] 28e-3]
        lappend plain [cx::div {28e-3 0} [list 1 [expr {$f / $plain_pole}]]]
        set conductance 1e-3
        foreach {at depth} $dips {
            set conductance [expr {$conductance - ($depth + 1) * 1e-3 * exp(-((($f - $at) / 0.5) ** 2))}]
        }
        lappend admittance [list $conductance [expr {2 * acos(-1) * $f * 1e9 * 0.3e-12}]]
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path frequency $frequencies $peaked_name $peaked gm_plain $plain yin_peaked $admittance
}

# Edge where a two-pole response falls to 1/sqrt(2) of its 0.1 GHz value, from the quadratic in u^2
proc second_order_edge {f0 q} {
    set u0 [expr {0.1 / $f0}]
    set low [expr {(1 - $u0 ** 2) ** 2 + ($u0 / $q) ** 2}]
    set b [expr {1 / $q ** 2 - 2}]
    set c [expr {1 - 2 * $low}]
    expr {$f0 * sqrt((-$b + sqrt($b ** 2 - 4 * $c)) / 2)}
}

proc pole_edge {pole} {
    expr {$pole * sqrt(1 + 2 * (0.1 / $pole) ** 2)}
}

# Known responses

test gm-1.1 {peaked and plain edges, flatness and the deeper dip first} -body {
    set figures [gm [write_cells first 12 0.8 6 {6 0.5 12 0.3}]]
    set ratio [cx::abs [second_order 4 12 0.8]]
    set ratio [expr {$ratio / [cx::abs [second_order 0.1 12 0.8]]}]
    list [near [dict get $figures ratio_4g] $ratio 1e-5] \
        [near [dict get $figures f3db_peaked_ghz] [second_order_edge 12 0.8] 1e-3] \
        [near [dict get $figures f3db_plain_ghz] [pole_edge 6] 1e-3] \
        [near [dict get $figures bw_ratio] [expr {[second_order_edge 12 0.8] / [pole_edge 6]}] 1e-4] \
        [near [dict get $figures yin_re_min_ms] -0.5 1e-4] \
        [dict get $figures yin_re_min_ghz]
} -result {ok ok ok ok ok 6}

test gm-1.2 {the deeper dip second} -body {
    set figures [gm [write_cells second 12 0.8 6 {6 0.3 12 0.5}]]
    list [near [dict get $figures yin_re_min_ms] -0.5 1e-4] [dict get $figures yin_re_min_ghz]
} -result {ok 12}

test gm-1.3 {a plain cell wider than the peaked one gives a ratio below 1} -body {
    set figures [gm [write_cells swapped 6 0.5 9 {6 0.5}]]
    list [near [dict get $figures f3db_plain_ghz] [pole_edge 9] 1e-3] \
        [expr {[dict get $figures bw_ratio] < 1 ? "below" : "above"}]
} -result {ok below}

# Failures

test gm-2.1 {a plain cell that never falls 3 dB in the sweep leaves out its edge and the ratio} -body {
    set figures [gm [write_cells wide 12 0.8 40 {6 0.5}]]
    list [dict exists $figures f3db_plain_ghz] [dict exists $figures bw_ratio] \
        [near [dict get $figures f3db_peaked_ghz] [second_order_edge 12 0.8] 1e-3] \
        [near [dict get $figures yin_re_min_ms] -0.5 1e-4]
} -result {0 0 ok ok}

test gm-2.4 {a peaked cell that never falls 3 dB still gives its flatness} -body {
    set figures [gm [write_cells flat 60 0.6 6 {6 0.5}]]
    set ratio [expr {[cx::abs [second_order 4 60 0.6]] / [cx::abs [second_order 0.1 60 0.6]]}]
    list [dict exists $figures f3db_peaked_ghz] [dict exists $figures bw_ratio] \
        [near [dict get $figures ratio_4g] $ratio 1e-5] [near [dict get $figures f3db_plain_ghz] [pole_edge 6] 1e-3]
} -result {0 0 ok ok}

test gm-2.2 {a missing column fails} -body {
    gm [write_cells renamed 12 0.8 6 {6 0.5} gm_cell]
} -result {failed {gm: renamed.dat: no vector 'gm_peaked' (it holds gm_cell, gm_plain, yin_peaked)}}

test gm-2.3 {a sweep that stops short of 20 GHz fails} -body {
    set path [write_cells short 3 0.8 2 {1 0.5}]
    set table [wrdata::load $path]
    set keep [lsearch -all [lmap f [dict get $table x] {expr {$f <= 10e9}}] 1]
    set cut [file join $scratch cut.dat]
    wrdata::write $cut frequency [lmap i $keep {lindex [dict get $table x] $i}] \
        gm_peaked [lmap i $keep {lindex [wrdata::complex $table gm_peaked] $i}] \
        gm_plain [lmap i $keep {lindex [wrdata::complex $table gm_plain] $i}] \
        yin_peaked [lmap i $keep {lindex [wrdata::complex $table yin_peaked] $i}]
    gm $cut
} -result {failed {gm: yin_peaked window end 2e+10 is outside the data (1e+08 to 1e+10)}}

# Pole of a one-pole response

# Sample gm0 / (1 + j f / pole) with a delay, 100 points a decade from 0.1 to 100 GHz
proc delayed_pole {pole delay {gm0 28e-3}} {
    set frequencies {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {0.1e9 * 10 ** ($i / 100.0)}]
        set z [cx::div [list $gm0 0] [list 1 [expr {$f / $pole}]]]
        lappend frequencies $f
        lappend values [cx::mul $z [cx::polar 1 [expr {-2 * acos(-1) * $f * $delay}]]]
    }
    list $frequencies $values
}

proc pole_of {sweep {hi 20e9}} {
    if {[catch {response::pole {*}$sweep 0.1e9 $hi gm_plain} result]} {
        return [list failed $result]
    }
    lassign $result pole delay
    list [format %.4g [expr {$pole / 1e9}]] [format %.3f [expr {$delay * 1e12}]]
}

test gm-3.1 {a 16 GHz pole behind a 3 ps delay} -body {
    pole_of [delayed_pole 16e9 3e-12]
} -result {16 3.000}

test gm-3.2 {an 8 GHz pole with no delay} -body {
    pole_of [delayed_pole 8e9 0]
} -result {8 0.000}

test gm-3.3 {an inverted response fails} -body {
    pole_of [delayed_pole 16e9 3e-12 -28e-3]
} -result {failed {gm_plain starts at a phase of 179.5 degrees, where a one-pole response is positive real}}

test gm-3.4 {a two-pole response fails the fit} -body {
    lassign [delayed_pole 16e9 0] frequencies
    set values [lmap f $frequencies {cx::scale [second_order [expr {$f / 1e9}] 12 0.8] 28e-3}]
    lindex [pole_of [list $frequencies $values]] 0
} -result failed

test gm-3.5 {a pole far beyond the sweep fails} -body {
    pole_of [delayed_pole 400e9 0]
} -result {failed {the phase of gm_plain less its delay never reaches -45 degrees up to 100 GHz}}

test gm-3.6 {a fit band beyond the sweep fails} -body {
    pole_of [delayed_pole 16e9 3e-12] 200e9
} -result {failed {gm_plain pole fit window end 2e+11 is outside the data (1e+08 to 1e+11)}}

file delete -force $scratch
cleanupTests
