# Tone and compression helper tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata tone

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Uneven time grid, steps from 0.3 to 1.7 times the mean step
proc uneven_grid {stop step seed} {
    expr {srand($seed)}
    set times {0.0}
    set t 0.0
    while {$t < $stop} {
        set t [expr {min($stop, $t + $step * (0.3 + 1.4 * rand()))}]
        lappend times $t
    }
    return $times
}

# Tone with an offset and a third harmonic
proc tone_samples {times amplitude degrees} {
    set pi [expr {acos(-1)}]
    set phase [expr {$degrees * $pi / 180}]
    lmap t $times {
        expr {0.2 + $amplitude * cos(2 * $pi * 1e9 * $t + $phase) + 0.05 * cos(6 * $pi * 1e9 * $t + 0.3)}
    }
}

proc degrees {z} {
    expr {[cx::arg $z] * 180 / acos(-1)}
}

# Single-bin DFT

test tone-1.1 {amplitude and phase of a tone on an uneven grid} -body {
    set times [uneven_grid 12e-9 25e-12 1]
    set z [tone::phasor $times [tone_samples $times 0.37 40] 1e9 2.3e-9 9.9e-9 x]
    list [near [cx::abs $z] 0.37 2e-4] [near [degrees $z] 40 0.05]
} -result {ok ok}

test tone-1.2 {a negative phase keeps its sign} -body {
    set times [uneven_grid 12e-9 25e-12 2]
    set z [tone::phasor $times [tone_samples $times 1.5 -120] 1e9 1e-9 11e-9 x]
    list [near [cx::abs $z] 1.5 1e-3] [near [degrees $z] -120 0.05]
} -result {ok ok}

test tone-1.3 {a window shorter than one period fails} -body {
    set times [uneven_grid 12e-9 25e-12 3]
    catch {tone::phasor $times [tone_samples $times 1 0] 1e9 2e-9 2.9e-9 v(src)} message
    set message
} -result {v(src) window 2e-09 to 2.9e-09 s holds no whole period at 1e+09 Hz}

test tone-1.4 {a window past the end of the record fails} -body {
    set times [uneven_grid 12e-9 25e-12 4]
    catch {tone::phasor $times [tone_samples $times 1 0] 1e9 10e-9 14e-9 v(p2)} message
    set message
} -result {v(p2) window end 1.4e-08 is outside the data (0 to 1.2e-08)}

# Powers and gain

test tone-2.1 {2 V open-circuit source and 1 V output are both 10 dBm} -body {
    lassign [tone::powers 2.0 1.0 x] input output
    list [near $input 10 1e-9] [near $output 10 1e-9]
} -result {ok ok}

test tone-2.2 {gain is measured against half the open-circuit source} -body {
    near [tone::gain 0.2 0.3 x] [expr {20 * log10(3)}] 1e-12
} -result ok

# Mean over the tone's whole periods

test tone-4.1 {the mean drops the tone and its harmonic over whole periods only} -body {
    set times [uneven_grid 6e-9 20e-12 7]
    set xs [tone_samples $times 0.5 40]
    list [near [tone::mean $times $xs 1e9 1e-9 5.6e-9 x] 0.2 2e-4] \
        [expr {abs([numeric::trapezoid {*}[numeric::segment $times $xs 1e-9 5.6e-9 x]] / 4.6e-9 - 0.2) > 0.01}]
} -result {ok 1}

test tone-4.2 {a window shorter than a period fails} -body {
    set times [uneven_grid 6e-9 20e-12 7]
    catch {tone::mean $times [tone_samples $times 0.5 0] 1e9 1e-9 1.8e-9 "i(vdd)"} message
    set message
} -result {i(vdd) window 1e-09 to 1.8e-09 s holds no whole period at 1e+09 Hz}

# Compression from steps

test tone-3.1 {1 dB point interpolated between steps} -body {
    tone::compression {-20 -10 0 10} {-10 0.2 9.5 18.5}
} -result {14.0 5.0 10}

test tone-3.2 {input power that falls between steps fails} -body {
    catch {tone::compression {-20 -10 -15 0} {-10 0 -5 9}} message
    set message
} -result {input power does not rise from step to step (-10.000 then -15.000 dBm)}

test tone-3.3 {gain that never falls 1 dB fails} -body {
    catch {tone::compression {-20 -10 0} {-10 0 9.5}} message
    set message
} -result {gain never falls 1 dB below its small-signal 10.000 dB (last step 0.000 dBm in, 9.500 dB)}

test tone-3.4 {a single step fails} -body {
    catch {tone::compression {-20} {-10}} message
    set message
} -result {compression needs two or more steps, each with an input and an output power}

cleanupTests
