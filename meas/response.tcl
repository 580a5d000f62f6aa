# Frequency-response figures

namespace eval response {
    variable boltzmann 1.380649e-23
    variable t0 290.0
}

# Find the first frequency above the reference where a magnitude falls to 1/sqrt(2) of its value there
proc response::bandwidth {f magnitudes reference what} {
    set base [numeric::interpolate $f $magnitudes $reference "$what reference frequency"]
    if {$base == 0.0} {
        error [format "%s is zero at %g GHz" $what [expr {$reference / 1e9}]]
    }
    set edge [numeric::falls $f $magnitudes $reference [expr {$base / sqrt(2.0)}] $what]
    if {$edge eq ""} {
        error [format "%s never falls to 1/sqrt(2) of its %g GHz value up to %g GHz" \
            $what [expr {$reference / 1e9}] [expr {[lindex $f end] / 1e9}]]
    }
    return $edge
}

# Gather every figure of the Gm bench
proc response::gm_figures {table} {
    set f [wrdata::scale $table frequency]
    set peaked [wrdata::magnitude $table gm_peaked]
    set plain [wrdata::magnitude $table gm_plain]

    # Compare the peaked cell with itself at 0.1 GHz
    set low [numeric::interpolate $f $peaked 0.1e9 "gm_peaked frequency"]
    set high [numeric::interpolate $f $peaked 4e9 "gm_peaked frequency"]
    if {$low == 0.0} {
        error "|gm_peaked| is zero at 0.1 GHz"
    }

    # Find the least input conductance of the peaked cell
    set conductance [lmap y [wrdata::complex $table yin_peaked] {lindex $y 0}]
    lassign [numeric::segment $f $conductance 0.1e9 20e9 yin_peaked] band conductance
    set i [numeric::least $conductance]
    set figures [list \
        ratio_4g [expr {$high / $low}] \
        yin_re_min_ms [expr {[lindex $conductance $i] * 1e3}] \
        yin_re_min_ghz [expr {[lindex $band $i] / 1e9}]]

    # Leave out a bandwidth beyond the sweep, and say so
    # A cell whose Gm stays up to the top of the sweep has no edge to compare, and the ratio is
    # then left unmeasured rather than bounded.
    set edges {}
    foreach {name magnitudes} [list peaked $peaked plain $plain] {
        if {[catch {bandwidth $f $magnitudes 0.1e9 |gm_$name|} edge]} {
            report::note "not measured: $edge"
            continue
        }
        dict set edges $name $edge
        lappend figures f3db_${name}_ghz [expr {$edge / 1e9}]
    }
    if {[dict size $edges] == 2} {
        lappend figures bw_ratio [expr {[dict get $edges peaked] / [dict get $edges plain]}]
    } else {
        report::note "bw_ratio not measured, because a Gm edge lies beyond the sweep"
    }
    return $figures
}

# Read a one-pole response's pole from its phase, after fitting and removing a pure delay
#
# One pole and a delay are fitted to the unwrapped phase from lo to hi by least squares, the delay
# in closed form for each trial pole. The pole is then read where the phase less the delay reaches
# -45 degrees. A fit that leaves more than a degree rms means that one pole does not describe the
# response, and fails.
proc response::pole {f values lo hi what} {
    set pi [expr {acos(-1.0)}]
    foreach z $values x $f {
        if {[cx::abs $z] == 0.0} {
            error [format "%s is zero at %g GHz, so its phase is undefined" $what [expr {$x / 1e9}]]
        }
    }
    set phase [numeric::unwrap [lmap z $values {cx::arg $z}]]
    if {abs([lindex $phase 0]) > $pi / 4.0} {
        error [format "%s starts at a phase of %.1f degrees, where a one-pole response is positive real" \
            $what [expr {[lindex $phase 0] * 180.0 / $pi}]]
    }
    lassign [numeric::span $f $lo $hi "$what pole fit"] first last
    set band [lrange $f $first $last]
    set measured [lrange $phase $first $last]

    # Scan trial poles on a log grid up to a hundred times the band
    set best ""
    set step 1.02
    for {set trial $lo} {$trial < 100.0 * $hi} {set trial [expr {$trial * $step}]} {
        set fit [fit_pole $band $measured $trial]
        if {$best eq "" || [lindex $fit 0] < [lindex $best 0]} {
            set best [list {*}$fit $trial]
        }
    }
    set pole [lindex $best 2]
    if {$pole * $step >= 100.0 * $hi} {
        error [format "%s has no pole below %g GHz" $what [expr {100.0 * $hi / 1e9}]]
    }

    # Refine between the neighbours by golden section
    set a [expr {$pole / $step}]
    set b [expr {$pole * $step}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[lindex [fit_pole $band $measured $c] 0] < [lindex [fit_pole $band $measured $d] 0]} {
            set b $d
        } else {
            set a $c
        }
    }
    lassign [fit_pole $band $measured [expr {($a + $b) / 2.0}]] sum delay
    set rms [expr {sqrt($sum / [llength $band]) * 180.0 / $pi}]
    if {$rms > 1.0} {
        error [format "one pole and a delay leave %.2f degrees rms in the phase of %s" $rms $what]
    }

    # Read the -45 degree point with the delay removed
    set corrected [lmap x $f p $phase {expr {$p + 2.0 * $pi * $x * $delay}}]
    set crossing [numeric::falls $f $corrected $lo [expr {-$pi / 4.0}] "$what phase"]
    if {$crossing eq ""} {
        error [format "the phase of %s less its delay never reaches -45 degrees up to %g GHz" \
            $what [expr {[lindex $f end] / 1e9}]]
    }
    list $crossing $delay $rms
}

# Return the squared phase error and the best delay for one trial pole
proc response::fit_pole {f phase pole} {
    set pi [expr {acos(-1.0)}]
    set cross 0.0
    set norm 0.0
    foreach x $f p $phase {
        set w [expr {2.0 * $pi * $x}]
        set cross [expr {$cross + ($p + atan($x / $pole)) * $w}]
        set norm [expr {$norm + $w * $w}]
    }
    set delay [expr {-$cross / $norm}]
    set sum 0.0
    foreach x $f p $phase {
        set sum [expr {$sum + ($p + atan($x / $pole) + 2.0 * $pi * $x * $delay) ** 2}]
    }
    list $sum $delay
}

# Compute the noise figure from the input-referred density of everything but the source
#
# The bench's source resistor is noiseless, because ngspice gives a resistor's instance temperature
# the wrong noise temperature. The source's own 4 k T0 R at 290 K is added here instead.
proc response::noise_figure {f inoise resistance frequency} {
    variable boltzmann
    variable t0
    set density [numeric::interpolate $f $inoise $frequency "noise frequency"]
    numeric::db10 [expr {1.0 + $density ** 2 / (4.0 * $boltzmann * $t0 * $resistance)}] "inoise_spectrum"
}

# Measure the phase margin, unity-gain frequency and low-frequency gain of a return ratio
proc response::margin {f loop} {
    set pi [expr {acos(-1.0)}]
    set size [lmap z $loop {cx::abs $z}]
    set start [lindex $size 0]
    if {$start < 1.0} {
        error [format "|loop| starts below 1 (%.2f dB at %g Hz)" [numeric::db20 $start |loop|] [lindex $f 0]]
    }

    # Insist on a positive real start, because an inverted return ratio would put the margin 180 degrees out
    if {[lindex $loop 0 0] <= 0.0} {
        error [format "loop starts at a phase of %.1f degrees, where a negative-feedback return ratio is positive real" \
            [expr {[cx::arg [lindex $loop 0]] * 180.0 / $pi}]]
    }
    set phase [numeric::unwrap [lmap z $loop {cx::arg $z}]]

    # Interpolate the first crossing in log magnitude against log frequency
    for {set i 0} {$i < [llength $size] - 1} {incr i} {
        set a [lindex $size $i]
        set b [lindex $size $i+1]
        if {$b < 1.0} {
            if {$b == 0.0} {
                error [format "loop is zero at %g Hz" [lindex $f $i+1]]
            }
            set u [expr {log($a) / (log($a) - log($b))}]
            set fa [lindex $f $i]
            set fb [lindex $f $i+1]
            set crossing [expr {$fa > 0.0 ? $fa * ($fb / $fa) ** $u : $fa + $u * ($fb - $fa)}]
            set angle [expr {[lindex $phase $i] + $u * ([lindex $phase $i+1] - [lindex $phase $i])}]
            return [list [expr {180.0 + $angle * 180.0 / $pi}] $crossing [numeric::db20 $start |loop|]]
        }
    }
    error [format "|loop| never falls to 1 up to %g Hz" [lindex $f end]]
}

# Lowest frequency from which the group delay stays within a band about its own mean up to top
#
# The mean is taken over each candidate span, so the answer is where a flat delay begins, not
# where the delay meets a mean set by the whole band.
proc response::delay_floor {f delays band top} {
    if {[llength $f] != [llength $delays]} {
        error "delay_floor: [llength $f] frequencies for [llength $delays] delays"
    }
    set last [expr {[numeric::locate $f $top] + ([lindex $f end] <= $top ? 1 : 0)}]
    set last [expr {min($last, [llength $f] - 1)}]
    for {set first 0} {$first < $last} {incr first} {
        set span [lrange $delays $first $last]
        set mean [expr {[numeric::trapezoid [lrange $f $first $last] $span] \
            / ([lindex $f $last] - [lindex $f $first])}]
        set worst 0.0
        foreach delay $span {
            set worst [expr {max($worst, abs($delay - $mean))}]
        }
        if {$worst <= $band} {
            return [list [lindex $f $first] $mean $worst]
        }
    }
    error [format "the group delay holds within %g s of its mean over no span below %g Hz" $band $top]
}
