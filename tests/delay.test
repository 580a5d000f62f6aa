# Group delay floor tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric response

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Log-spaced frequencies from 10 MHz to 20 GHz, 100 a decade
set frequencies {}
for {set i 0} {$i <= 330} {incr i} {
    lappend frequencies [expr {1e7 * 10 ** ($i / 100.0)}]
}

# A flat 200 ps delay with a high-pass pole's excess below its corner
#
# A first-order high-pass at fc adds -fc / (2 pi (f^2 + fc^2)) seconds to the delay, so the floor
# lies near the frequency where that excess is 10 ps.
proc high_pass {f corner} {
    expr {200e-12 - $corner / (2 * acos(-1) * ($f ** 2 + $corner ** 2))}
}

test flat-delay "a flat delay holds from the first frequency" -body {
    lassign [response::delay_floor $frequencies [lmap f $frequencies {expr {200e-12}}] 10e-12 4e9] \
        floor mean worst
    list [near $floor 1e7 1] [near $mean 200e-12 1e-15] [near $worst 0 1e-18]
} -result {ok ok ok}

test high-pass-floor "a high-pass corner at 50 MHz holds from where its excess delay is 10 ps" -body {
    set delays [lmap f $frequencies {high_pass $f 50e6}]
    lassign [response::delay_floor $frequencies $delays 10e-12 4e9] floor mean worst
    # Allow 10% because the span's own mean sits a little below 200 ps
    set expected [expr {sqrt(50e6 / (2 * acos(-1) * 10e-12) - 50e6 ** 2)}]
    list [expr {$worst <= 10e-12}] [expr {$floor >= 0.9 * $expected && $floor <= 1.1 * $expected}]
} -result {1 1}

test no-floor "a delay that never settles fails" -body {
    set delays [lmap f $frequencies {expr {1e-9 * sin($f / 1e7)}}]
    response::delay_floor $frequencies $delays 10e-12 4e9
} -returnCodes error -match glob -result {*over no span below*}

test unequal-lists "unequal lists fail" -body {
    response::delay_floor $frequencies [lrange $frequencies 1 end] 10e-12 4e9
} -returnCodes error -match glob -result {*frequencies for*}

cleanupTests
