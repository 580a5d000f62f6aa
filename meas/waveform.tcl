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

# Measure the time from t0 until the waveform stays within 5% of its final value
proc waveform::settle {ts xs t0 what} {
    variable tail
    before_tail $ts $t0 "$what start time"
    set final [numeric::tail_mean $ts $xs $tail $what]
    if {abs($final) <= 1e-12} {
        error [format "%s did not start (final value %g)" $what $final]
    }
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
    variable tail
    before_tail $ts $t0 "$what start time"
    set final [numeric::tail_mean $ts $xs $tail $what]
    if {abs($final) <= 1e-12} {
        error [format "%s did not start (final value %g)" $what $final]
    }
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
