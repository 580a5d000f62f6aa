# Numeric helpers

namespace eval cx {}
namespace eval numeric {
    variable pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
}

# Complex arithmetic on {re im} pairs

proc cx::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc cx::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    if {$norm == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cx::conj {a} {
    lassign $a re im
    list $re [expr {-$im}]
}

proc cx::scale {a factor} {
    lassign $a re im
    list [expr {$re * $factor}] [expr {$im * $factor}]
}

proc cx::abs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc cx::arg {a} {
    lassign $a re im
    expr {atan2($im, $re)}
}

proc cx::polar {magnitude angle} {
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# Parsing

# Accept SPICE scale suffixes (1g, 25n, 2meg), because the benches pass deck values straight through
proc numeric::number {text what} {
    variable largest
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            [string trim $text] -> mantissa suffix]} {
        error "$what '$text' is not a number"
    }
    scan $mantissa %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    if {abs($value) > $largest} {
        error "$what '$text' is out of range"
    }
    return $value
}

proc numeric::positive {text what} {
    set value [number $text $what]
    if {$value <= 0.0} {
        error "$what must be positive, got '$text'"
    }
    return $value
}

proc numeric::finite {value} {
    variable largest
    expr {[string is double -strict $value] && abs($value) <= $largest}
}

# Levels

proc numeric::db20 {magnitude what} {
    if {$magnitude == 0.0} {
        error "$what is exactly zero, so its level in dB is unbounded"
    }
    expr {20.0 * log10(abs($magnitude))}
}

proc numeric::db10 {power what} {
    if {$power <= 0.0} {
        error "$what is not positive, so its level in dB is undefined"
    }
    expr {10.0 * log10($power)}
}

# Positions on a sorted scale

# Allow a point a hair outside the record, because wrdata rounds the scale to nine digits
proc numeric::slack {xs} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    expr {1e-8 * max(abs($first), abs($last), $last - $first)}
}

proc numeric::within {xs x what} {
    set slack [slack $xs]
    if {$x < [lindex $xs 0] - $slack || $x > [lindex $xs end] + $slack} {
        error [format "%s %g is outside the data (%g to %g)" $what $x [lindex $xs 0] [lindex $xs end]]
    }
}

# Find i with xs(i) <= x <= xs(i+1), for an x already checked to lie in the record
proc numeric::locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} {
        return 0
    }
    if {$x >= [lindex $xs $high]} {
        return [expr {$high - 1}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc numeric::interpolate {xs ys x what} {
    within $xs $x $what
    if {[llength $xs] == 1} {
        return [lindex $ys 0]
    }
    set i [locate $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    set u [expr {min(1.0, max(0.0, double($x - $x0) / ($x1 - $x0)))}]
    expr {$y0 + $u * ($y1 - $y0)}
}

# Interpolate a list of {re im} pairs part by part
proc numeric::interpolate_complex {xs zs x what} {
    set re {}
    set im {}
    foreach z $zs {
        lappend re [lindex $z 0]
        lappend im [lindex $z 1]
    }
    list [interpolate $xs $re $x $what] [interpolate $xs $im $x $what]
}

# Find the first and last sample in [lo, hi]
proc numeric::span {xs lo hi what} {
    if {$hi <= $lo} {
        error [format "%s window %g to %g is empty" $what $lo $hi]
    }
    within $xs $lo "$what window start"
    within $xs $hi "$what window end"
    set slack [slack $xs]
    set first [locate $xs [expr {$lo - $slack}]]
    while {$first < [llength $xs] && [lindex $xs $first] < $lo - $slack} {
        incr first
    }
    set last [expr {[locate $xs [expr {$hi + $slack}]] + 1}]
    while {$last >= 0 && [lindex $xs $last] > $hi + $slack} {
        incr last -1
    }
    if {$last - $first < 1} {
        error [format "%s window %g to %g holds fewer than two samples" $what $lo $hi]
    }
    list $first $last
}

# Cut out the samples in [lo, hi], adding interpolated points at both edges
proc numeric::segment {xs ys lo hi what} {
    if {$hi <= $lo} {
        error [format "%s window %g to %g is empty" $what $lo $hi]
    }
    within $xs $lo "$what window start"
    within $xs $hi "$what window end"
    set first [expr {[locate $xs $lo] + 1}]
    while {$first < [llength $xs] && [lindex $xs $first] <= $lo} {
        incr first
    }
    set last [locate $xs $hi]
    while {$last >= 0 && [lindex $xs $last] >= $hi} {
        incr last -1
    }
    list [list $lo {*}[lrange $xs $first $last] $hi] \
        [list [interpolate $xs $ys $lo $what] {*}[lrange $ys $first $last] [interpolate $xs $ys $hi $what]]
}

# Cut out complex samples in [lo, hi], interpolating the edges part by part
proc numeric::segment_complex {xs zs lo hi what} {
    set re {}
    set im {}
    foreach z $zs {
        lappend re [lindex $z 0]
        lappend im [lindex $z 1]
    }
    lassign [segment $xs $re $lo $hi $what] band re
    lassign [segment $xs $im $lo $hi $what] band im
    list $band [lmap a $re b $im {list $a $b}]
}

# Least and greatest values, the first one on a tie

proc numeric::least {ys} {
    set best 0
    set i 0
    foreach y $ys {
        if {$y < [lindex $ys $best]} {
            set best $i
        }
        incr i
    }
    return $best
}

proc numeric::greatest {ys} {
    set best 0
    set i 0
    foreach y $ys {
        if {$y > [lindex $ys $best]} {
            set best $i
        }
        incr i
    }
    return $best
}

# Find the first x above start where ys falls to level, or return "" when it never does
proc numeric::falls {xs ys start level what} {
    set previous_x $start
    set previous_y [interpolate $xs $ys $start $what]
    foreach x $xs y $ys {
        if {$x <= $start} {
            continue
        }
        if {$y <= $level} {
            if {$previous_y <= $level} {
                return $previous_x
            }
            return [expr {$previous_x + double($previous_y - $level) / ($previous_y - $y) * ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return ""
}

# Unwrap a phase in radians from the first point on
proc numeric::unwrap {phases} {
    set pi [expr {acos(-1.0)}]
    set result {}
    set offset 0.0
    set previous ""
    foreach phase $phases {
        if {$previous ne ""} {
            set step [expr {$phase - $previous}]
            set offset [expr {$offset - 2.0 * $pi * round($step / (2.0 * $pi))}]
        }
        lappend result [expr {$phase + $offset}]
        set previous $phase
    }
    return $result
}

# Integrals

proc numeric::trapezoid {xs ys} {
    set sum 0.0
    set previous_x ""
    foreach x $xs y $ys {
        if {$previous_x ne ""} {
            set sum [expr {$sum + 0.5 * ($x - $previous_x) * ($y + $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return $sum
}

# Average the last fraction of a record over time
proc numeric::tail_mean {ts ys fraction what} {
    set start [lindex $ts 0]
    set end [lindex $ts end]
    if {$end <= $start} {
        error "$what record has no length"
    }
    set from [expr {$end - $fraction * ($end - $start)}]
    lassign [segment $ts $ys $from $end $what] xs vs
    expr {[trapezoid $xs $vs] / ($end - $from)}
}
