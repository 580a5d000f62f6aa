# Noise figure script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-noise-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of noise.tcl, or its message when it fails
proc noise {args} {
    set run [report::invoke noise {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Noise figure of an input-referred density behind a 290 K source of the given resistance
proc expected_figure {density resistance} {
    expr {10 * log10(1 + $density ** 2 / (4 * 1.380649e-23 * 290 * $resistance))}
}

# ngspice cases at 290 K behind a noiseless source

test noise-1.1 {6 dB pad into a noiseless load reads its loss} -body {
    near [dict get [noise [file join $cases noise_pad.dat] 50] nf_1g_db] 6.02 0.02
} -result ok

test noise-1.3 {10 dB pad into a noiseless load reads its loss} -body {
    near [dict get [noise [file join $cases noise_pad10.dat] 50] nf_1g_db] 10.0 0.01
} -result ok

test noise-1.2 {a bare 50 ohm load reads 3.01 dB} -body {
    near [dict get [noise [file join $cases noise_load.dat] 50] nf_1g_db] [expr {10 * log10(2)}] 1e-4
} -result ok

# Known densities

test noise-2.1 {1.5 nV/rtHz against 50 ohm} -body {
    set path [file join $scratch flat.dat]
    wrdata::write $path frequency {0.9e9 1e9 1.1e9} inoise_spectrum {1.5e-9 1.5e-9 1.5e-9}
    near [dict get [noise $path 50] nf_1g_db] [expected_figure 1.5e-9 50] 1e-4
} -result ok

test noise-2.2 {the same density behind 75 ohm reads lower} -body {
    set path [file join $scratch flat.dat]
    near [dict get [noise $path 75] nf_1g_db] [expected_figure 1.5e-9 75] 1e-4
} -result ok

test noise-2.4 {a density equal to the source's own noise reads 3.01 dB} -body {
    set path [file join $scratch source.dat]
    set density [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    wrdata::write $path frequency {0.9e9 1e9 1.1e9} inoise_spectrum [list $density $density $density]
    near [dict get [noise $path 50] nf_1g_db] [expr {10 * log10(2)}] 1e-6
} -result ok

test noise-2.3 {the density is interpolated to 1 GHz} -body {
    set path [file join $scratch sloped.dat]
    wrdata::write $path frequency {0.5e9 1.5e9} inoise_spectrum {1.0e-9 2.0e-9}
    near [dict get [noise $path 50] nf_1g_db] [expected_figure 1.5e-9 50] 1e-4
} -result ok

# Failures

test noise-3.1 {a run that misses 1 GHz fails} -body {
    set path [file join $scratch low.dat]
    wrdata::write $path frequency {0.5e9 0.9e9} inoise_spectrum {1.5e-9 1.5e-9}
    noise $path 50
} -result {failed {noise: noise frequency 1e+09 is outside the data (5e+08 to 9e+08)}}

test noise-3.2 {a resistance of zero fails} -body {
    noise [file join $cases noise_load.dat] 0
} -result {failed {noise: RS must be positive, got '0'}}

test noise-3.3 {an output noise file in place of the input noise fails} -body {
    set path [file join $scratch output.dat]
    wrdata::write $path frequency {1e9} onoise_spectrum {3e-9}
    noise $path 50
} -result {failed {noise: output.dat: no vector 'inoise_spectrum' (it holds onoise_spectrum)}}

test noise-3.4 {an empty file fails} -body {
    close [open [file join $scratch empty.dat] w]
    noise [file join $scratch empty.dat] 50
} -result {failed {noise: empty.dat: the file is empty}}

test noise-3.5 {a file with only its header fails} -body {
    set channel [open [file join $scratch header.dat] w]
    puts $channel " frequency       inoise_spectrum"
    close $channel
    noise [file join $scratch header.dat] 50
} -result {failed {noise: header.dat: no data rows below the header}}

file delete -force $scratch
cleanupTests
