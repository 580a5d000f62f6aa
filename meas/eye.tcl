# Eye figures of a bit stream

namespace eval eye {
    variable phases 64
}

# Keep the samples from t0 on
proc eye::window {ts xs t0 what} {
    numeric::within $ts $t0 "$what start time"
    set times {}
    set values {}
    foreach t $ts x $xs {
        if {$t >= $t0} {
            lappend times $t
            lappend values $x
        }
    }
    return [list $times $values]
}

# Find every crossing of the threshold, by linear interpolation
proc eye::crossings {ts xs threshold} {
    set found {}
    set previous_t [lindex $ts 0]
    set previous_x [expr {[lindex $xs 0] - $threshold}]
    foreach t [lrange $ts 1 end] x [lrange $xs 1 end] {
        set x [expr {$x - $threshold}]
        if {($previous_x < 0 && $x >= 0) || ($previous_x >= 0 && $x < 0)} {
            lappend found [expr {$previous_t + ($t - $previous_t) * $previous_x / ($previous_x - $x)}]
        }
        set previous_t $t
        set previous_x $x
    }
    return $found
}

# Spread of the crossing times, folded into one bit about their circular mean
proc eye::spread {crossings period} {
    set pi [expr {acos(-1)}]
    set sum_cos 0.0
    set sum_sin 0.0
    foreach t $crossings {
        set angle [expr {2 * $pi * fmod($t, $period) / $period}]
        set sum_cos [expr {$sum_cos + cos($angle)}]
        set sum_sin [expr {$sum_sin + sin($angle)}]
    }
    set centre [expr {atan2($sum_sin, $sum_cos) * $period / (2 * $pi)}]
    set offsets [lmap t $crossings {
        set offset [expr {fmod($t - $centre, $period)}]
        if {$offset < 0} {
            set offset [expr {$offset + $period}]
        }
        if {$offset > $period / 2} {
            set offset [expr {$offset - $period}]
        }
        set offset
    }]
    set centre [expr {fmod($centre, $period)}]
    if {$centre < 0} {
        set centre [expr {$centre + $period}]
    }
    list $centre [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]
}

# Vertical opening at one phase: the lowest one less the highest zero
proc eye::opening {ts xs period phase threshold} {
    set t [expr {[lindex $ts 0] + fmod($phase - fmod([lindex $ts 0], $period) + 2 * $period, $period)}]
    set lowest_one ""
    set highest_zero ""
    while {$t <= [lindex $ts end]} {
        set x [numeric::interpolate $ts $xs $t "eye sample"]
        if {$x >= $threshold} {
            if {$lowest_one eq "" || $x < $lowest_one} {
                set lowest_one $x
            }
        } elseif {$highest_zero eq "" || $x > $highest_zero} {
            set highest_zero $x
        }
        set t [expr {$t + $period}]
    }
    if {$lowest_one eq "" || $highest_zero eq ""} {
        return ""
    }
    expr {$lowest_one - $highest_zero}
}

# Decision level halfway between the means of the upper and lower samples, which a pattern cut
# short leaves unbiased where the plain mean is not
proc eye::level {xs} {
    set middle [expr {([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) / 2.0}]
    set upper 0.0
    set lower 0.0
    set uppers 0
    foreach x $xs {
        if {$x >= $middle} {
            set upper [expr {$upper + $x}]
            incr uppers
        } else {
            set lower [expr {$lower + $x}]
        }
    }
    set lowers [expr {[llength $xs] - $uppers}]
    if {$uppers == 0 || $lowers == 0} {
        return $middle
    }
    expr {($upper / $uppers + $lower / $lowers) / 2.0}
}

# Measure the eye of a record: threshold, crossing spread and the widest vertical opening
proc eye::measure {ts xs period t0 what} {
    variable phases
    lassign [window $ts $xs $t0 $what] ts xs
    if {[lindex $ts end] - [lindex $ts 0] < 16 * $period} {
        error [format "%s holds %.3g bits after %g s, where 16 or more are needed" \
            $what [expr {([lindex $ts end] - [lindex $ts 0]) / $period}] $t0]
    }
    set threshold [level $xs]
    set crossings [crossings $ts $xs $threshold]
    if {[llength $crossings] < 8} {
        error "$what crosses its mean [llength $crossings] times, too few for an eye"
    }
    lassign [spread $crossings $period] centre jitter

    # Scan the bit, then centre the sampling phase on the openings within 1% of the widest
    set heights {}
    for {set i 0} {$i < $phases} {incr i} {
        set phase [expr {$centre + $period * $i / double($phases)}]
        set height [opening $ts $xs $period $phase $threshold]
        if {$height eq ""} {
            error "$what has no ones or no zeros at [format %.4g $phase] s into the bit"
        }
        lappend heights $height
    }
    set height [tcl::mathfunc::max {*}$heights]
    set best [lsearch -exact -real $heights $height]
    set first $best
    while {$first > 0 && [lindex $heights $first-1] >= 0.99 * $height} {
        incr first -1
    }
    set last $best
    while {$last < $phases - 1 && [lindex $heights $last+1] >= 0.99 * $height} {
        incr last
    }
    set phase [expr {fmod($centre + $period * 0.5 * ($first + $last) / double($phases), $period)}]
    set swing [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    list $height $phase $jitter $swing $threshold [llength $crossings]
}
