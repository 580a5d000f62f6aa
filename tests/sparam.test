# S-parameter tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata twoport
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-sparam-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Write both sweeps of a two-port whose command gives {S11 S21 S12 S22} at a frequency in GHz
#
# The driven port sees (1 + Sii) / 2 and the loaded port Sji / 2. Swapping the names of the two
# probes in a file imitates a bench that saved the wrong nodes.
proc write_twoport {name network {frequencies ""} {probes {v(p1) v(p2)}}} {
    if {$frequencies eq ""} {
        for {set i 1} {$i <= 200} {incr i} {
            lappend frequencies [expr {$i * 1e8}]
        }
    }
    set forward_1 {}
    set forward_2 {}
    set reverse_1 {}
    set reverse_2 {}
    foreach f $frequencies {
        lassign [{*}$network [expr {$f / 1e9}]] s11 s21 s12 s22
        lappend forward_1 [cx::scale [cx::add {1 0} $s11] 0.5]
        lappend forward_2 [cx::scale $s21 0.5]
        lappend reverse_1 [cx::scale $s12 0.5]
        lappend reverse_2 [cx::scale [cx::add {1 0} $s22] 0.5]
    }
    lassign $probes first second
    set forward [file join $::scratch ${name}_fwd.dat]
    set reverse [file join $::scratch ${name}_rev.dat]
    wrdata::write $forward frequency $frequencies $first $forward_1 $second $forward_2
    wrdata::write $reverse frequency $frequencies v(p1) $reverse_1 v(p2) $reverse_2
    list $forward $reverse
}

# Amplifier with unequal ports, a pole at 6 GHz forward and one at 3 GHz backward
proc amplifier {f} {
    list {0.3 0} [cx::div {4 0} [list 1 [expr {$f / 6.0}]]] [cx::div {0.1 0} [list 1 [expr {$f / 3.0}]]] {0.2 0}
}

# The same amplifier turned round
proc mirror {f} {
    lassign [amplifier $f] s11 s21 s12 s22
    list $s22 $s12 $s21 $s11
}

# Figures of sparam.tcl, or its message when it fails
proc sparam {forward reverse} {
    set run [report::invoke sparam $forward $reverse]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Level in dB and edge of a one-pole response, 3 dB below its 1 GHz value
proc pole_gain {gain pole} {
    expr {20 * log10($gain) - 10 * log10(1 + (1.0 / $pole) ** 2)}
}
proc pole_edge {pole} {
    expr {$pole * sqrt((1 + (1.0 / $pole) ** 2) * 10 ** 0.3 - 1)}
}

# Rollett k of the amplifier at one frequency, written out apart from twoport::rollett
proc amplifier_k {f} {
    lassign [amplifier $f] s11 s21 s12 s22
    set loop [cx::mul $s12 $s21]
    set delta [cx::abs [cx::sub [cx::mul $s11 $s22] $loop]]
    expr {(1 - 0.09 - 0.04 + $delta ** 2) / (2 * [cx::abs $loop])}
}

# Resistive pad from ngspice

test sparam-1.1 {6 dB pad gives -6.02 dB with both ports below -40 dB} -body {
    set matrix [twoport::matrix [wrdata::load [file join $cases pad_fwd.dat]] \
        [wrdata::load [file join $cases pad_rev.dat]]]
    lassign [twoport::match $matrix 0.1e9 4e9] match
    list [near [twoport::gain_at $matrix 1e9] -6.02 0.02] [expr {$match < -40 ? "ok" : $match}]
} -result {ok ok}

test sparam-1.2 {pad is stable with k and mu above 1} -body {
    set matrix [twoport::matrix [wrdata::load [file join $cases pad_fwd.dat]] \
        [wrdata::load [file join $cases pad_rev.dat]]]
    lassign [twoport::least $matrix rollett 0.1e9 20e9] k
    lassign [twoport::least $matrix mu 0.1e9 20e9] mu
    list [expr {$k > 1.5 ? "ok" : $k}] [expr {$mu > 1.5 ? "ok" : $mu}]
} -result {ok ok}

test sparam-1.3 {pad has no -3 dB edge, so the script fails} -body {
    sparam [file join $cases pad_fwd.dat] [file join $cases pad_rev.dat]
} -result {failed {sparam: S21 never falls 3 dB below its 1 GHz value (-6.013 dB) up to 20 GHz}}

# Asymmetric resistive L section from ngspice, in both orientations

proc lpad_figures {forward reverse} {
    set matrix [twoport::matrix [wrdata::load $forward] [wrdata::load $reverse]]
    lassign [twoport::match $matrix 0.1e9 4e9] match frequency port
    lassign [twoport::impedances $matrix 0.1e9] zin zout
    list [format %.3f [twoport::gain_at $matrix 1e9]] [format %.3f $match] $port \
        [format %.3f [lindex $zin 0]] [format %.3f [lindex $zout 0]]
}

test sparam-2.1 {L section: port 1 is the worse match} -body {
    lpad_figures [file join $cases lpad_fwd.dat] [file join $cases lpad_rev.dat]
} -result {-4.609 -18.588 11 63.333 44.444}

test sparam-2.2 {L section turned round: port 2 is the worse match} -body {
    # Turn the network round by swapping the sweeps and the probe names
    foreach {from to} {lpad_rev.dat turned_fwd.dat lpad_fwd.dat turned_rev.dat} {
        set table [wrdata::load [file join $cases $from]]
        wrdata::write [file join $scratch $to] frequency [dict get $table x] \
            v(p1) [wrdata::complex $table v(p2)] v(p2) [wrdata::complex $table v(p1)]
    }
    lpad_figures [file join $scratch turned_fwd.dat] [file join $scratch turned_rev.dat]
} -result {-4.609 -18.588 22 44.444 63.333}

# Shunt capacitor from ngspice, a one-pole response at 6.37 GHz

test sparam-3.1 {shunt capacitor gives its edge, impedance and delay} -body {
    set figures [sparam [file join $cases shunt_fwd.dat] [file join $cases shunt_rev.dat]]
    set pole [expr {1e-9 / (2 * acos(-1) * 25 * 1e-12)}]
    set omega [expr {2 * acos(-1) * 0.1e9 * 1e-12}]
    set zin [cx::div {1 0} [list 0.02 $omega]]
    set delay [expr {1e12 * (atan(4 / $pole) - atan(0.1 / $pole)) / (2 * acos(-1) * 3.9e9)}]
    list \
        [near [dict get $figures s21_1g_db] [pole_gain 1 $pole] 1e-4] \
        [near [dict get $figures f3db_ghz] [pole_edge $pole] 1e-3] \
        [near [dict get $figures zin_re_ohm] [lindex $zin 0] 1e-3] \
        [near [dict get $figures zin_im_ohm] [lindex $zin 1] 1e-3] \
        [near [dict get $figures k_min] 1 1e-5] \
        [near [dict get $figures gd_mean_ps] $delay 0.05]
} -result {ok ok ok ok ok ok}

# Amplifier with unequal ports and unequal paths, given both ways round

test sparam-4.1 {amplifier as built} -body {
    set figures [sparam {*}[write_twoport amplifier amplifier]]
    list \
        [near [dict get $figures s21_1g_db] [pole_gain 4 6] 1e-4] \
        [near [dict get $figures f3db_ghz] [pole_edge 6] 1e-3] \
        [near [dict get $figures match_db] [expr {20 * log10(0.3)}] 1e-4] \
        [dict get $figures match_port] \
        [near [dict get $figures zin_re_ohm] [expr {50 * 1.3 / 0.7}] 1e-4] \
        [near [dict get $figures zout_re_ohm] 75 1e-4] \
        [near [dict get $figures k_min] [amplifier_k 0.1] 1e-5] \
        [dict get $figures k_min_ghz]
} -result {ok ok ok 11 ok ok ok 0.1}

test sparam-4.2 {amplifier turned round} -body {
    set figures [sparam {*}[write_twoport mirror mirror]]
    list \
        [near [dict get $figures s21_1g_db] [pole_gain 0.1 3] 1e-4] \
        [near [dict get $figures f3db_ghz] [pole_edge 3] 1e-3] \
        [near [dict get $figures match_db] [expr {20 * log10(0.3)}] 1e-4] \
        [dict get $figures match_port] \
        [near [dict get $figures zin_re_ohm] 75 1e-4] \
        [near [dict get $figures zout_re_ohm] [expr {50 * 1.3 / 0.7}] 1e-4] \
        [near [dict get $figures k_min] [amplifier_k 0.1] 1e-5]
} -result {ok ok ok 22 ok ok ok}

test sparam-4.3 {group delay of the amplifier's pole} -body {
    set figures [sparam {*}[write_twoport amplifier amplifier]]
    set tau [expr {1e12 / (2 * acos(-1) * 6e9)}]
    set mean [expr {$tau * 6 * (atan(4 / 6.0) - atan(0.1 / 6)) / 3.9}]
    set ripple [expr {max($tau / (1 + (0.15 / 6) ** 2) - $mean, $mean - $tau / (1 + (3.95 / 6) ** 2))}]
    list [near [dict get $figures gd_mean_ps] $mean 0.01] [near [dict get $figures gd_ripple_ps] $ripple 0.01]
} -result {ok ok}

test sparam-4.4 {sweeps given the wrong way round are caught} -body {
    lassign [write_twoport amplifier amplifier] forward reverse
    sparam $reverse $forward
} -result {failed {sparam: S21 never falls 3 dB below its 1 GHz value (1.584 dB) up to 20 GHz}}

test sparam-4.5 {probes swapped in the forward sweep are caught} -body {
    lassign [write_twoport swapped amplifier "" {v(p2) v(p1)}] forward reverse
    sparam $forward $reverse
} -result {failed {sparam: S21 never falls 3 dB below its 1 GHz value (2.279 dB) up to 20 GHz}}

test sparam-4.6 {columns are found by name, not by place} -body {
    lassign [write_twoport amplifier amplifier] forward reverse
    set table [wrdata::load $forward]
    set reordered [file join $scratch reordered_fwd.dat]
    wrdata::write $reordered frequency [dict get $table x] \
        v(p2) [wrdata::complex $table v(p2)] v(p1) [wrdata::complex $table v(p1)]
    expr {[sparam $reordered $reverse] eq [sparam $forward $reverse] ? "same" : "different"}
} -result same

# Worst and least values, each in both orders

# Ports of 0.5 and a gain of 2 with S12 of 0.05, raised at 2 and 8 GHz
proc bumped {first second} {
    set frequencies {}
    for {set i 1} {$i <= 200} {incr i} {
        lappend frequencies [expr {$i * 1e8}]
    }
    set name bumps_[string map {. _} $first]_[string map {. _} $second]
    lassign [write_twoport $name [list bumped_network $first $second] $frequencies] forward reverse
    twoport::matrix [wrdata::load $forward] [wrdata::load $reverse]
}
proc bumped_network {first second f} {
    set s12 0.05
    if {abs($f - 2.0) < 1e-9} {
        set s12 $first
    } elseif {abs($f - 8.0) < 1e-9} {
        set s12 $second
    }
    list {0.5 0} {2 0} [list $s12 0] {0.5 0}
}

test sparam-5.1 {k by hand: ports of 0.5, S21 of 2, S12 of 0.1} -body {
    near [twoport::rollett {0.5 0} {0.1 0} {2 0} {0.5 0}] 1.25625 1e-12
} -result ok

test sparam-5.2 {mu by hand: ports of 0.5, S21 of 2, S12 of 0.1} -body {
    near [twoport::mu {0.5 0} {0.1 0} {2 0} {0.5 0}] [expr {0.75 / 0.675}] 1e-12
} -result ok

test sparam-5.3 {least k with the deeper dip first} -body {
    lassign [twoport::least [bumped 0.1 0.08] rollett 0.1e9 20e9] k frequency
    list [near $k 1.25625 1e-9] $frequency
} -result {ok 2000000000.0}

test sparam-5.4 {least k with the deeper dip second} -body {
    lassign [twoport::least [bumped 0.08 0.1] rollett 0.1e9 20e9] k frequency
    list [near $k 1.25625 1e-9] $frequency
} -result {ok 8000000000.0}

test sparam-5.5 {least mu in both orders} -body {
    lassign [twoport::least [bumped 0.1 0.08] mu 0.1e9 20e9] first at_first
    lassign [twoport::least [bumped 0.08 0.1] mu 0.1e9 20e9] second at_second
    list [near $first [expr {0.75 / 0.675}] 1e-9] $at_first [near $second [expr {0.75 / 0.675}] 1e-9] $at_second
} -result {ok 2000000000.0 ok 8000000000.0}

# Port reflections with bumps at 1 and 3 GHz, and a larger one at 10 GHz outside the band
proc reflections {port_1 port_2 f} {
    set bumps [list $port_1 $port_2]
    set result {}
    foreach bump $bumps {
        set size 0.1
        foreach {at height} $bump {
            set size [expr {max($size, $height * exp(-((($f - $at) / 0.3) ** 2)))}]
        }
        lappend result [list $size 0]
    }
    lassign $result s11 s22
    list $s11 {2 0} {0.05 0} $s22
}

test sparam-5.6 {worse match at port 1} -body {
    lassign [write_twoport worse_1 [list reflections {1.0 0.4} {3.0 0.35 10.0 0.9}]] forward reverse
    lassign [twoport::match [twoport::matrix [wrdata::load $forward] [wrdata::load $reverse]] 0.1e9 4e9] \
        match frequency port
    list [near $match [expr {20 * log10(0.4)}] 1e-9] $frequency $port
} -result {ok 1000000000.0 11}

test sparam-5.7 {worse match at port 2} -body {
    lassign [write_twoport worse_2 [list reflections {3.0 0.35 10.0 0.9} {1.0 0.4}]] forward reverse
    lassign [twoport::match [twoport::matrix [wrdata::load $forward] [wrdata::load $reverse]] 0.1e9 4e9] \
        match frequency port
    list [near $match [expr {20 * log10(0.4)}] 1e-9] $frequency $port
} -result {ok 1000000000.0 22}

test sparam-5.8 {equal ports name port 1} -body {
    lassign [write_twoport tie [list reflections {1.0 0.4} {1.0 0.4}]] forward reverse
    lassign [twoport::match [twoport::matrix [wrdata::load $forward] [wrdata::load $reverse]] 0.1e9 4e9] \
        match frequency port
    set port
} -result 11

test sparam-5.9 {pure delay of 150 ps} -body {
    proc delayed {f} {
        set phase [expr {-2 * acos(-1) * $f * 0.150}]
        list {0.1 0} [cx::polar 0.5 $phase] {0.01 0} {0.1 0}
    }
    lassign [write_twoport delayed delayed] forward reverse
    lassign [twoport::delay [twoport::matrix [wrdata::load $forward] [wrdata::load $reverse]] 0.1e9 4e9] \
        mean ripple
    list [near [expr {$mean * 1e12}] 150 1e-6] [near [expr {$ripple * 1e12}] 0 1e-6]
} -result {ok ok}

# Flatness, peaking and delay over the band

test sparam-7.1 {flatness, peaking and delay deviation of the amplifier's pole} -body {
    set figures [sparam {*}[write_twoport amplifier amplifier]]
    set tau [expr {1e12 / (2 * acos(-1) * 6e9)}]
    set mean [expr {$tau * 6 * (atan(4 / 6.0) - atan(0.5 / 6)) / 3.5}]
    set deviation [expr {max($tau / (1 + (0.55 / 6) ** 2) - $mean, $mean - $tau / (1 + (3.95 / 6) ** 2))}]
    list \
        [near [dict get $figures flat_db] [expr {10 * log10(1 + (4 / 6.0) ** 2) - 10 * log10(1 + (0.1 / 6) ** 2)}] 1e-3] \
        [near [dict get $figures flat_high_ghz] 0.1 1e-9] \
        [near [dict get $figures flat_low_ghz] 4 1e-9] \
        [near [dict get $figures peak_db] [expr {10 * log10(1 + (1 / 6.0) ** 2) - 10 * log10(1 + (0.1 / 6) ** 2)}] 1e-4] \
        [near [dict get $figures peak_ghz] 0.1 1e-9] \
        [near [dict get $figures gd_dev_ps] $deviation 0.01]
} -result {ok ok ok ok ok ok}

# Flat gain of 2 with bumps at 2 GHz (in the band) and 8 GHz (above it)
proc humped {first second f} {
    set s21 [expr {2 * (1 + $first * exp(-((($f - 2.0) / 0.3) ** 2)) + $second * exp(-((($f - 8.0) / 0.3) ** 2)))}]
    list {0.1 0} [list $s21 0] {0.01 0} {0.1 0}
}
proc hump_figures {first second} {
    set name humps_[string map {. _ - m} $first]_[string map {. _ - m} $second]
    lassign [write_twoport $name [list humped $first $second]] forward reverse
    set matrix [twoport::matrix [wrdata::load $forward] [wrdata::load $reverse]]
    lassign [twoport::extremes $matrix 0.1e9 4e9] high high_frequency low low_frequency
    lassign [twoport::extremes $matrix 0.1e9 20e9] peak peak_frequency
    list [format %.3f [expr {$high - $low}]] [format %g $high_frequency] \
        [format %.3f [expr {$peak - [twoport::gain_at $matrix 1e9]}]] [format %g $peak_frequency]
}

test sparam-7.2 {the larger hump is the peak, in the band} -body {
    hump_figures 0.5 0.2
} -result [list [format %.3f [expr {20 * log10(1.5)}]] 2e+09 [format %.3f [expr {20 * log10(1.5)}]] 2e+09]

test sparam-7.3 {the larger hump is the peak, above the band, and leaves the flatness alone} -body {
    hump_figures 0.2 0.5
} -result [list [format %.3f [expr {20 * log10(1.2)}]] 2e+09 [format %.3f [expr {20 * log10(1.5)}]] 8e+09]

test sparam-7.4 {a dip in the band widens the spread but is no peak} -body {
    hump_figures -0.5 0.0
} -result [list [format %.3f [expr {20 * log10(2.0)}]] 1e+08 0.000 1e+08]

# Missing and garbled sweeps

test sparam-6.1 {a missing reverse sweep fails} -body {
    sparam [file join $cases pad_fwd.dat] [file join $scratch absent_rev.dat]
} -result {failed {sparam: absent_rev.dat: no such file}}

test sparam-6.2 {an empty reverse sweep fails} -body {
    close [open [file join $scratch empty_rev.dat] w]
    sparam [file join $cases shunt_fwd.dat] [file join $scratch empty_rev.dat]
} -result {failed {sparam: empty_rev.dat: the file is empty}}

test sparam-6.3 {a garbled line fails} -body {
    set channel [open [file join $cases shunt_fwd.dat] r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 20 [regsub {\S+\s*$} [lindex $lines 20] 7.1O3e-03]
    set channel [open [file join $scratch garbled_fwd.dat] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    sparam [file join $scratch garbled_fwd.dat] [file join $cases shunt_rev.dat]
} -result {failed {sparam: garbled_fwd.dat: line 21 holds '7.1O3e-03', which is not a number}}

test sparam-6.4 {sweeps on different grids fail} -body {
    sparam [file join $cases shunt_fwd.dat] [file join $cases pad_rev.dat]
} -result {failed {sparam: shunt_fwd.dat and pad_rev.dat have 116 and 47 frequencies}}

test sparam-6.5 {a sweep that starts above 0.1 GHz fails} -body {
    set frequencies {}
    for {set i 2} {$i <= 200} {incr i} {
        lappend frequencies [expr {$i * 1e8}]
    }
    sparam {*}[write_twoport late amplifier $frequencies]
} -result {failed {sparam: match window start 1e+08 is outside the data (2e+08 to 2e+10)}}

test sparam-6.6 {a missing argument fails with the usage} -body {
    dict get [report::invoke sparam [file join $cases shunt_fwd.dat]] errors
} -result {sparam: usage: tclsh meas/sparam.tcl FWD REV}

file delete -force $scratch
cleanupTests
