# Transient waveform figures

namespace eval waveform {
    variable tail 0.02
}

proc waveform::peak_to_peak {ts xs lo hi what} {
    lassign [numeric::segment $ts $xs $lo $hi $what] times values
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# Find the largest ring 5 to 10 ns after any kick on any node, the first one on a tie
proc waveform::ring {table kicks} {
    set ts [wrdata::scale $table time]
    set names [wrdata::names $table]
    if {[llength $kicks] == 0} {
        error "no kick times given"
    }
    set best ""
    foreach kick $kicks {
        set index 0
        foreach name $names {
            incr index
            set what [format "%s after the kick at %g s" $name $kick]
            set swing [peak_to_peak $ts [wrdata::real $table $name] \
                [expr {$kick + 5e-9}] [expr {$kick + 10e-9}] $what]
            if {$best eq "" || $swing > [lindex $best 0]} {
                set best [list $swing $index $name $kick]
            }
        }
    }
    return $best
}

# Reject a start time that reaches into the samples that set the final value
proc waveform::before_tail {ts t what} {
    variable tail
    numeric::within $ts $t $what
    set from [expr {[lindex $ts end] - $tail * ([lindex $ts end] - [lindex $ts 0])}]
    if {$t >= $from} {
        error [format "%s %g s falls in the last %g%% of the record, which sets the final value" \
            $what $t [expr {100 * $tail}]]
    }
}

# Take the final value of a waveform that has started, after checking that t0 lies before the tail
proc waveform::started {ts xs t0 what} {
    variable tail
    before_tail $ts $t0 "$what start time"
    set final [numeric::tail_mean $ts $xs $tail $what]
    if {abs($final) <= 1e-12} {
        error [format "%s did not start (final value %g)" $what $final]
    }
    return $final
}

# Measure the time from t0 until the waveform stays within 5% of its final value
proc waveform::settle {ts xs t0 what} {
    set final [started $ts $xs $t0 $what]
    set band [expr {0.05 * abs($final)}]

    # Find the last sample outside the band
    lassign [numeric::segment $ts $xs $t0 [lindex $ts end] $what] times values
    set outside -1
    set i 0
    foreach x $values {
        if {abs($x - $final) > $band} {
            set outside $i
        }
        incr i
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $values] - 1} {
        error [format "%s is still outside 5%% of its final value %g at the end of the record" $what $final]
    }

    # Interpolate the entry into the band
    set x0 [lindex $values $outside]
    set x1 [lindex $values $outside+1]
    set t0_sample [lindex $times $outside]
    set t1_sample [lindex $times $outside+1]
    set edge [expr {$x0 > $final ? $final + $band : $final - $band}]
    set entry [expr {$t0_sample + double($edge - $x0) / ($x1 - $x0) * ($t1_sample - $t0_sample)}]
    expr {$entry - $t0}
}

# Divide the largest value from t0 on by the final value
# The ratio is taken sample by sample, so a negative final value reads the deepest excursion.
proc waveform::peak_ratio {ts xs t0 what} {
    set final [started $ts $xs $t0 $what]
    set ratio ""
    foreach t $ts x $xs {
        if {$t >= $t0} {
            set value [expr {$x / $final}]
            if {$ratio eq "" || $value > $ratio} {
                set ratio $value
            }
        }
    }
    return $ratio
}

# Measure the overshoot of a step at tstep in percent of the step, 0 when it never passes the final value
proc waveform::overshoot {ts xs tstep what} {
    variable tail
    before_tail $ts $tstep "$what step time"

    # Take the initial value from the last sample before the step
    set initial ""
    foreach t $ts x $xs {
        if {$t >= $tstep} {
            break
        }
        set initial $x
    }
    if {$initial eq ""} {
        error [format "%s has no sample before the step at %g s" $what $tstep]
    }
    set final [numeric::tail_mean $ts $xs $tail $what]
    set step [expr {$final - $initial}]
    if {abs($step) <= 1e-12 + 1e-9 * max(abs($initial), abs($final))} {
        error [format "%s step is zero (%g before, %g after)" $what $initial $final]
    }

    # Measure the excursion beyond the final value in the step's direction
    set excursion 0.0
    foreach t $ts x $xs {
        if {$t >= $tstep} {
            set beyond [expr {$step > 0 ? $x - $final : $final - $x}]
            set excursion [expr {max($excursion, $beyond)}]
        }
    }
    expr {100.0 * $excursion / abs($step)}
}

# Find alternating extremes that stand out from their neighbours by more than the hysteresis
#
# An extreme on the first or last sample only marks the window's edge, so it is dropped. Each one is
# refined with a parabola through its sample and the two beside it.
proc waveform::extremes {ts xs hysteresis} {
    set found {}
    set high [lindex $xs 0]
    set low $high
    set high_index 0
    set low_index 0
    set seeking ""
    set i 0
    foreach x $xs {
        if {$x > $high} {
            set high $x
            set high_index $i
        }
        if {$x < $low} {
            set low $x
            set low_index $i
        }
        if {$seeking ne "low" && $x < $high - $hysteresis} {
            lappend found $high_index
            set seeking low
            set low $x
            set low_index $i
        } elseif {$seeking ne "high" && $x > $low + $hysteresis} {
            lappend found $low_index
            set seeking high
            set high $x
            set high_index $i
        }
        incr i
    }

    set last [expr {[llength $xs] - 1}]
    set result {}
    foreach index $found {
        if {$index == 0 || $index == $last} {
            continue
        }
        lappend result [vertex {*}[lrange $ts $index-1 $index+1] {*}[lrange $xs $index-1 $index+1]]
    }
    return $result
}

# Return the vertex of the parabola through three samples, or the middle sample when it is flat
proc waveform::vertex {t0 t1 t2 x0 x1 x2} {
    set slope01 [expr {double($x1 - $x0) / ($t1 - $t0)}]
    set slope12 [expr {double($x2 - $x1) / ($t2 - $t1)}]
    set curvature [expr {($slope12 - $slope01) / ($t2 - $t0)}]
    if {$curvature == 0.0} {
        return [list $t1 $x1]
    }
    set t [expr {0.5 * ($t0 + $t1) - $slope01 / (2.0 * $curvature)}]
    if {$t < $t0 || $t > $t2} {
        return [list $t1 $x1]
    }
    list $t [expr {$x1 + $slope01 * ($t - $t1) + $curvature * ($t - $t0) * ($t - $t1)}]
}

# Measure a ring's decay time constant, frequency and Q from its log decrement in [lo, hi]
#
# Swings between successive extremes cancel a slow drift under the ring. The fit stops at the first
# swing under 2% of the largest, because numerical noise sets the smaller ones.
proc waveform::decay {ts xs lo hi what} {
    lassign [numeric::segment $ts $xs $lo $hi $what] times values
    set range [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$range <= 0.0} {
        error "$what does not move between [format %g $lo] and [format %g $hi] s"
    }
    set extremes [extremes $times $values [expr {2e-3 * $range}]]

    # Collect the swings above the floor
    set swings {}
    set previous ""
    foreach extreme $extremes {
        lassign $extreme t x
        if {$previous ne ""} {
            lassign $previous t_before x_before
            lappend swings [list [expr {0.5 * ($t + $t_before)}] [expr {abs($x - $x_before)}] $t]
        }
        set previous $extreme
    }
    # Keep the swings from the largest on, until one falls below 2% of it
    # A small wiggle ahead of the ring, left by the kick through another path, is skipped.
    set largest 0.0
    set start 0
    set index 0
    foreach swing $swings {
        if {[lindex $swing 1] > $largest} {
            set largest [lindex $swing 1]
            set start $index
        }
        incr index
    }
    if {$start > 0 && [llength $swings] - $start < 3} {
        error [format "%s grows or holds between %g and %g s (its largest swing is %d of %d)" $what $lo $hi \
            [expr {$start + 1}] [llength $swings]]
    }
    set kept {}
    foreach swing [lrange $swings $start end] {
        if {[lindex $swing 1] < 0.02 * $largest} {
            break
        }
        lappend kept $swing
    }
    if {[llength $kept] < 3} {
        error [format "%s shows %d swings above 2%% of the largest between %g and %g s, too few for a decay" \
            $what [llength $kept] $lo $hi]
    }

    # Fit the logarithm of the swings against time
    set n [llength $kept]
    set sum_t 0.0
    set sum_y 0.0
    foreach swing $kept {
        lassign $swing t amplitude
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + log($amplitude)}]
    }
    set mean_t [expr {$sum_t / $n}]
    set mean_y [expr {$sum_y / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach swing $kept {
        lassign $swing t amplitude
        set sxy [expr {$sxy + ($t - $mean_t) * (log($amplitude) - $mean_y)}]
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0.0} {
        error [format "%s grows or holds between %g and %g s (log slope %g per s)" $what $lo $hi $slope]
    }
    set tau [expr {-1.0 / $slope}]

    # Take the frequency from the spacing of the extremes that the fit used
    set first [lindex $extremes $start 0]
    set last [lindex $kept end 2]
    set frequency [expr {0.5 * $n / ($last - $first)}]
    list $tau $frequency [expr {acos(-1.0) * $frequency * $tau}]
}
