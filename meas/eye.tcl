# Eye figures of a bit stream

namespace eval eye {
    variable phases 64

    # Delay search, in bits after the sent bit's centre, and the bits that the search correlates
    variable longest_delay 32
    variable correlated_bits 4096

    # Least correlation of the record with the sent bits at the found delay
    variable least_correlation 0.25

    # Feedback taps of the patterns that the sources send, x^n + x^m + 1 from all ones
    variable taps {7 6 9 5 15 14}
}

# Bits of one period of the 2^n-1 sequence x^n + x^m + 1, stepped from all ones
proc eye::prbs {order} {
    variable taps
    if {![string is integer -strict $order] || ![dict exists $taps $order]} {
        error "no PRBS of order '$order' is known (known orders: [join [dict keys $taps] {, }])"
    }
    set tap [dict get $taps $order]
    set mask [expr {(1 << $order) - 1}]
    set state $mask
    set bits {}
    for {set i 0} {$i < $mask} {incr i} {
        set bit [expr {(($state >> ($order - 1)) ^ ($state >> ($tap - 1))) & 1}]
        set state [expr {(($state << 1) | $bit) & $mask}]
        lappend bits $bit
    }
    return $bits
}

# Sign that turns a received one upward: +1 for a non-inverting path, -1 for an inverting one
proc eye::sign {polarity} {
    switch -- $polarity {
        non-inverting {return 1.0}
        inverting {return -1.0}
        default {error "polarity '$polarity' is neither inverting nor non-inverting"}
    }
}

# Check the sent bits, one period of a pattern that repeats
proc eye::check_sent {sent what} {
    if {[llength $sent] < 2} {
        error "$what: the sent pattern holds [llength $sent] bits"
    }
    foreach bit $sent {
        if {$bit ne "0" && $bit ne "1"} {
            error "$what: the sent pattern holds '$bit', which is not a bit"
        }
    }
    set ones [tcl::mathop::+ {*}$sent]
    if {$ones == 0 || $ones == [llength $sent]} {
        error "$what: the sent pattern holds no ones or no zeros"
    }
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

# Resample a record at spacing dt on times origin + i dt, from the first such time at or after
# the record's start, by linear interpolation
proc eye::grid {ts xs origin dt} {
    set first [expr {int(ceil(([lindex $ts 0] - $origin) / $dt - 1e-9))}]
    set end [lindex $ts end]
    set count [llength $ts]
    set values {}
    set j 0
    set i $first
    while {1} {
        set t [expr {$origin + $i * $dt}]
        if {$t > $end + 1e-9 * $dt} {
            break
        }
        while {$j < $count - 2 && [lindex $ts $j+1] < $t} {
            incr j
        }
        set t0 [lindex $ts $j]
        set t1 [lindex $ts $j+1]
        set u [expr {$t1 > $t0 ? min(1.0, max(0.0, ($t - $t0) / ($t1 - $t0))) : 0.0}]
        set x0 [lindex $xs $j]
        lappend values [expr {$x0 + $u * ([lindex $xs $j+1] - $x0)}]
        incr i
    }
    list $first $values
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

# Correlation of the grid with the sent bits at a delay of d grid steps, over bits from first to last
proc eye::correlation {values sent first last d phases level} {
    set length [llength $sent]
    set sum 0.0
    set magnitude 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set x [expr {[lindex $values [expr {$d + $k * $phases + $phases / 2}]] - $level}]
        set sum [expr {[lindex $sent [expr {$k % $length}]] ? $sum + $x : $sum - $x}]
        set magnitude [expr {$magnitude + abs($x)}]
    }
    expr {$magnitude > 0.0 ? $sum / $magnitude : 0.0}
}

# Bits whose sample lies on the grid for every delay from low to high steps, the grid holding
# values from index offset to count - 1
proc eye::bit_range {offset count low high phases} {
    set first [expr {max(0, int(ceil(($offset - $low - $phases / 2) / double($phases))))}]
    set last [expr {int(floor(($count - 1 - $high - $phases / 2) / double($phases)))}]
    list $first $last
}

# Measure the eye of a record against the bits that were sent
#
# The sent bits repeat from start, the time at which the first one begins at the source, and the
# polarity says whether a sent one arrives high (non-inverting) or low (inverting). The delay is
# found by correlation. The height is the least received one less the highest received zero, each
# turned by the polarity, at the best sampling phase in the middle of the bit, so a closed eye
# reads negative.
proc eye::measure {ts xs period t0 what sent start polarity} {
    variable phases
    variable longest_delay
    variable correlated_bits
    variable least_correlation
    set sign [sign $polarity]
    check_sent $sent $what
    set start [numeric::number $start "$what pattern start"]
    lassign [window $ts $xs [expr {max($t0, $start)}] $what] ts xs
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

    # Resample on the bits' own grid, bit k's centre at index k phases + phases / 2 from start
    set dt [expr {$period / double($phases)}]
    lassign [grid $ts $xs $start $dt] offset values
    set values [concat [lrepeat $offset ""] $values]
    set count [llength $values]

    # Find the delay by correlation, a step of an eighth of a bit
    set coarse [expr {$phases / 8}]
    set earliest [expr {-$phases / 2}]
    lassign [bit_range $offset $count $earliest [expr {$longest_delay * $phases}] $phases] first last
    set last [expr {min($last, $first + $correlated_bits - 1)}]
    if {$last - $first < 15} {
        error "$what holds [expr {$last - $first + 1}] bits for the delay search, where 16 or more are needed"
    }
    set rhos {}
    for {set d $earliest} {$d <= $longest_delay * $phases} {incr d $coarse} {
        lappend rhos [correlation $values $sent $first $last $d $phases $threshold]
    }
    set magnitudes [lmap rho $rhos {expr {abs($rho)}}]
    set best [lsearch -exact -real $magnitudes [tcl::mathfunc::max {*}$magnitudes]]
    set best_rho [lindex $rhos $best]

    # Take the middle of the delays that correlate within 1% as well, so that a flat eye is scanned whole
    set left $best
    while {$left > 0 && [lindex $magnitudes $left-1] >= 0.99 * abs($best_rho)} {
        incr left -1
    }
    set right $best
    while {$right < [llength $rhos] - 1 && [lindex $magnitudes $right+1] >= 0.99 * abs($best_rho)} {
        incr right
    }
    set best_d [expr {$earliest + $coarse * (($left + $right) / 2)}]
    if {abs($best_rho) < $least_correlation} {
        error [format "%s does not follow the sent bits, its best correlation is %.3f at %.4g s" \
            $what $best_rho [expr {($earliest + $coarse * $best) * $dt}]]
    }

    # Scan one bit about the delay found, every bit that lies on the grid at every phase
    set low [expr {$best_d - $phases / 2}]
    set high [expr {$low + $phases - 1}]
    lassign [bit_range $offset $count $low $high $phases] first last
    if {$last - $first < 15} {
        error "$what holds [expr {$last - $first + 1}] whole bits, where 16 or more are needed"
    }
    set length [llength $sent]
    set ones {}
    set zeros {}
    for {set k $first} {$k <= $last} {incr k} {
        if {[lindex $sent [expr {$k % $length}]]} {
            lappend ones [expr {$k * $phases + $phases / 2}]
        } else {
            lappend zeros [expr {$k * $phases + $phases / 2}]
        }
    }
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        error "$what holds no sent ones or no sent zeros among its whole bits"
    }
    set heights {}
    set separations {}
    for {set d $low} {$d <= $high} {incr d} {
        set one_levels [lmap i $ones {expr {$sign * [lindex $values $i+$d]}}]
        set zero_levels [lmap i $zeros {expr {$sign * [lindex $values $i+$d]}}]
        lappend heights [expr {[tcl::mathfunc::min {*}$one_levels] - [tcl::mathfunc::max {*}$zero_levels]}]
        lappend separations [expr {abs([tcl::mathop::+ 0.0 {*}$one_levels] / [llength $ones]
            - [tcl::mathop::+ 0.0 {*}$zero_levels] / [llength $zeros])}]
    }

    # Keep to the middle of the bit, where the means of the ones and zeros lie 3/4 or more as far
    # apart as they do at most, because at the crossings a closed eye reads near zero
    set widest [tcl::mathfunc::max {*}$separations]
    set middle [lsearch -exact -real $separations $widest]
    set first_phase $middle
    while {$first_phase > 0 && [lindex $separations $first_phase-1] >= 0.75 * $widest} {
        incr first_phase -1
    }
    set last_phase $middle
    while {$last_phase < $phases - 1 && [lindex $separations $last_phase+1] >= 0.75 * $widest} {
        incr last_phase
    }

    # Centre the sampling phase on the heights within 1% of the best
    set height [tcl::mathfunc::max {*}[lrange $heights $first_phase $last_phase]]
    set floor [expr {$height - 0.01 * abs($height)}]
    set best [lsearch -exact -real -start $first_phase $heights $height]
    set left $best
    while {$left > $first_phase && [lindex $heights $left-1] >= $floor} {
        incr left -1
    }
    set right $best
    while {$right < $last_phase && [lindex $heights $right+1] >= $floor} {
        incr right
    }
    set delay [expr {($low + 0.5 * ($left + $right)) * $dt}]
    set phase [expr {fmod($start + $delay + 0.5 * $period, $period)}]
    if {$phase < 0} {
        set phase [expr {$phase + $period}]
    }
    set swing [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    list $height $phase $jitter $swing $threshold [llength $crossings] $delay \
        [expr {$last - $first + 1}] $best_rho
}
