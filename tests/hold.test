# Held step tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-hold-[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of hold.tcl, or its message when it fails
proc hold {args} {
    set run [report::invoke hold {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Write a step from 0.4 V at 1 ns: early by 10 ps, then flat to 500 ns, then to late by 1 us,
# held to the end
proc write_step {name early late end} {
    set times {0.0 1e-9 1.01e-9 500e-9 1e-6}
    set values [list 0.4 0.4 [expr {0.4 + $early}] [expr {0.4 + $early}] [expr {0.4 + $late}]]
    for {set t 1.1e-6} {$t < $end} {set t [expr {$t + 0.1e-6}]} {
        lappend times $t
        lappend values [expr {0.4 + $late}]
    }
    lappend times $end
    lappend values [expr {0.4 + $late}]
    set path [file join $::scratch $name.dat]
    wrdata::write $path time $times v(p2) $values
    return $path
}

test falling "a falling step of 100 mV that grows to 300 mV reads its changes and a lift of 9.54 dB" -body {
    set figures [hold [write_step falling -0.1 -0.3 2.001e-6] v(p2) 1e-9]
    list [near [dict get $figures hold_early_mv] -100 0.01] [near [dict get $figures hold_late_mv] -300 0.01] \
        [near [dict get $figures hold_lift_db] 9.5424 0.001]
} -result {ok ok ok}

test rising "a rising step that settles lower reads a negative lift" -body {
    set figures [hold [write_step rising 0.2 0.1 2.001e-6] v(p2) 1e-9]
    list [near [dict get $figures hold_early_mv] 200 0.01] [near [dict get $figures hold_late_mv] 100 0.01] \
        [near [dict get $figures hold_lift_db] -6.0206 0.001]
} -result {ok ok ok}

test turned "a step that ends on the other side of its start fails" -body {
    hold [write_step turned -0.1 0.05 2.001e-6] v(p2) 1e-9
} -match glob -result {failed *not in one direction*}

test short-hold "a record that ends 0.5 us after the step fails" -body {
    set times {0.0 1e-9 1.01e-9 0.5e-6}
    wrdata::write [file join $scratch short.dat] time $times v(p2) {0.4 0.4 0.3 0.3}
    hold [file join $scratch short.dat] v(p2) 1e-9
} -match glob -result {failed *1 us or more is needed*}

test missing-vector "a record without the named vector fails" -body {
    hold [write_step missing -0.1 -0.3 2.001e-6] v(out) 1e-9
} -match glob -result {failed *v(out)*}

test garbled-record "a record with a field that is not a number fails" -body {
    set channel [open [write_step garbled -0.1 -0.3 2.001e-6] r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $scratch garbled.dat] w]
    puts -nonewline $channel [join [lreplace $lines 3 3 "[lindex $lines 3 0] 0.3q"] \n]
    close $channel
    hold [file join $scratch garbled.dat] v(p2) 1e-9
} -match glob -result {failed *garbled.dat*}

file delete -force $scratch
cleanupTests
