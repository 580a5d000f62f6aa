# Numeric helper tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Parsing

test numeric-1.1 {numbers take SPICE scale suffixes} -body {
    lmap text {1g 25n 2meg 2M 3.3k 1e9 -4.7u 15p .5f 1T} {format %.6g [numeric::number $text value]}
} -result {1e+09 2.5e-08 2e+06 0.002 3300 1e+09 -4.7e-06 1.5e-11 5e-16 1e+12}

test numeric-1.2 {a word is not a number} -body {
    catch {numeric::number 1ghz FREQ} message
    set message
} -result {FREQ '1ghz' is not a number}

test numeric-1.3 {an empty argument is not a number} -body {
    catch {numeric::number "" T0} message
    set message
} -result {T0 '' is not a number}

test numeric-1.4 {positive refuses zero} -body {
    catch {numeric::positive 0 RS} message
    set message
} -result {RS must be positive, got '0'}

test numeric-1.5 {hexadecimal and nan are refused} -body {
    lmap text {0x10 nan inf} {catch {numeric::number $text value}}
} -result {1 1 1}

# Complex arithmetic

test numeric-2.1 {complex product and quotient} -body {
    list [cx::mul {1 2} {3 -4}] [cx::div {11 2} {3 -4}]
} -result {{11 2} {1.0 2.0}}

test numeric-2.2 {complex division by zero fails} -body {
    catch {cx::div {1 0} {0.0 0.0}} message
    set message
} -result {complex division by zero}

test numeric-2.3 {magnitude and angle} -body {
    list [cx::abs {3 -4}] [near [cx::arg {0 -1}] [expr {-acos(-1) / 2}] 1e-15]
} -result {5.0 ok}

# Levels

test numeric-3.1 {half amplitude is -6.02 dB} -body {
    near [numeric::db20 0.5 x] -6.0206 1e-4
} -result ok

test numeric-3.2 {an exact zero has no level} -body {
    catch {numeric::db20 0.0 S11} message
    set message
} -result {S11 is exactly zero, so its level in dB is unbounded}

# Interpolation and windows

test numeric-4.1 {interpolation between samples} -body {
    numeric::interpolate {1 2 4} {10 20 0} 3 x
} -result 10.0

test numeric-4.2 {interpolation outside the data fails} -body {
    catch {numeric::interpolate {1 2 4} {10 20 0} 4.5 "window end"} message
    set message
} -result {window end 4.5 is outside the data (1 to 4)}

test numeric-4.3 {a segment gains interpolated edges} -body {
    numeric::segment {0 1 2 3} {0 10 20 30} 0.5 2.25 x
} -result {{0.5 1 2 2.25} {5.0 10 20 22.5}}

test numeric-4.4 {a segment on sample edges keeps each sample once} -body {
    numeric::segment {0 1 2 3} {0 10 20 30} 1 2 x
} -result {{1 2} {10.0 20.0}}

test numeric-4.5 {a span lists the samples inside the window} -body {
    numeric::span {0 1 2 3 4} 0.5 3 x
} -result {1 3}

test numeric-4.6 {an empty window fails} -body {
    catch {numeric::segment {0 1 2 3} {0 1 2 3} 2 2 ring} message
    set message
} -result {ring window 2 to 2 is empty}

# Extremes in both orders

test numeric-5.1 {least finds the lower value in either order} -body {
    list [numeric::least {3 1 2 5}] [numeric::least {3 5 2 1}]
} -result {1 3}

test numeric-5.2 {greatest finds the higher value in either order} -body {
    list [numeric::greatest {3 9 2 5}] [numeric::greatest {3 5 2 9}]
} -result {1 3}

test numeric-5.3 {a tie goes to the first} -body {
    list [numeric::least {2 1 1}] [numeric::greatest {2 7 7}]
} -result {1 1}

# Crossings

test numeric-6.1 {a falling edge is interpolated} -body {
    numeric::falls {0 1 2 3 4} {10 10 8 4 0} 0.5 6 x
} -result 2.5

test numeric-6.2 {a rise above the level is not an edge} -body {
    numeric::falls {0 1 2 3 4} {10 12 14 16 18} 0.5 6 x
} -result {}

test numeric-6.3 {only the first fall after the start counts} -body {
    numeric::falls {0 1 2 3 4 5} {0 10 10 4 10 4} 1 6 x
} -result 2.6666666666666665

# Phase

test numeric-7.1 {unwrapping carries the phase past -180 degrees} -body {
    set pi [expr {acos(-1)}]
    set degrees {0 -90 -170 170 90 10 -80 -170}
    set unwrapped [numeric::unwrap [lmap d $degrees {expr {$d * $pi / 180}}]]
    lmap phase $unwrapped {expr {round($phase * 180 / $pi)}}
} -result {0 -90 -170 -190 -270 -350 -440 -530}

# Integrals

test numeric-8.1 {trapezoid rule is exact on a line over an uneven grid} -body {
    near [numeric::trapezoid {0 0.1 0.7 1.0 2.5} {1 1.2 2.4 3.0 6.0}] 8.75 1e-12
} -result ok

test numeric-8.2 {tail mean of a ramp is its value at the middle of the tail} -body {
    set ts {0 1 3 7 9.5 9.9 10}
    near [numeric::tail_mean $ts [lmap t $ts {expr {2.0 * $t}}] 0.02 x] 19.8 1e-12
} -result ok

cleanupTests
