# Two-port figures from driven sweeps

namespace eval twoport {
    variable z0 50.0
}

# Build the S-matrix from the forward and reverse sweeps
proc twoport::matrix {forward reverse} {
    set frequency [wrdata::scale $forward frequency]
    set other [wrdata::scale $reverse frequency]
    set name_forward [file tail [dict get $forward path]]
    set name_reverse [file tail [dict get $reverse path]]
    if {[llength $frequency] != [llength $other]} {
        error "$name_forward and $name_reverse have [llength $frequency] and [llength $other] frequencies"
    }
    foreach f $frequency g $other {
        if {abs($f - $g) > 1e-9 * abs($f)} {
            error "$name_forward and $name_reverse differ in frequency ($f against $g)"
        }
    }

    # Take S11 and S21 with port 1 driven
    set s11 {}
    set s21 {}
    foreach v1 [wrdata::complex $forward v(p1)] v2 [wrdata::complex $forward v(p2)] {
        lappend s11 [cx::sub [cx::scale $v1 2.0] {1.0 0.0}]
        lappend s21 [cx::scale $v2 2.0]
    }

    # Take S22 and S12 with port 2 driven
    set s22 {}
    set s12 {}
    foreach v1 [wrdata::complex $reverse v(p1)] v2 [wrdata::complex $reverse v(p2)] {
        lappend s22 [cx::sub [cx::scale $v2 2.0] {1.0 0.0}]
        lappend s12 [cx::scale $v1 2.0]
    }
    dict create frequency $frequency s11 $s11 s21 $s21 s12 $s12 s22 $s22
}

# Compute Rollett's k, or return "" where S12 S21 is zero and k is unbounded
proc twoport::rollett {s11 s12 s21 s22} {
    set loop [cx::abs [cx::mul $s12 $s21]]
    if {$loop == 0.0} {
        return ""
    }
    set delta [cx::abs [cx::sub [cx::mul $s11 $s22] [cx::mul $s12 $s21]]]
    set a [cx::abs $s11]
    set b [cx::abs $s22]
    expr {(1.0 - $a * $a - $b * $b + $delta * $delta) / (2.0 * $loop)}
}

# Compute the Edwards-Sinsky mu, or return "" where its denominator vanishes
proc twoport::mu {s11 s12 s21 s22} {
    set delta [cx::sub [cx::mul $s11 $s22] [cx::mul $s12 $s21]]
    set denominator [expr {[cx::abs [cx::sub $s22 [cx::mul $delta [cx::conj $s11]]]] \
        + [cx::abs [cx::mul $s12 $s21]]}]
    if {$denominator == 0.0} {
        return ""
    }
    set a [cx::abs $s11]
    expr {(1.0 - $a * $a) / $denominator}
}

# Convert a reflection coefficient to a port impedance
proc twoport::impedance {s what} {
    variable z0
    if {[cx::abs [cx::sub {1.0 0.0} $s]] < 1e-12} {
        error "$what is 1, so the port is open"
    }
    cx::scale [cx::div [cx::add {1.0 0.0} $s] [cx::sub {1.0 0.0} $s]] $z0
}

proc twoport::levels {values what frequency} {
    set result {}
    foreach z $values f $frequency {
        lappend result [numeric::db20 [cx::abs $z] [format "|%s| at %g GHz" $what [expr {$f / 1e9}]]]
    }
    return $result
}

# Interpolate S21 in dB at one frequency
proc twoport::gain_at {matrix frequency} {
    set f [dict get $matrix frequency]
    numeric::interpolate $f [levels [dict get $matrix s21] S21 $f] $frequency "S21 frequency"
}

# Find the first frequency above 1 GHz where S21 falls 3 dB below its 1 GHz value
proc twoport::edge {matrix} {
    set f [dict get $matrix frequency]
    set level [levels [dict get $matrix s21] S21 $f]
    set reference [numeric::interpolate $f $level 1e9 "S21 reference frequency"]
    set edge [numeric::falls $f $level 1e9 [expr {$reference - 3.0}] "S21 edge"]
    if {$edge eq ""} {
        error [format "S21 never falls 3 dB below its 1 GHz value (%.3f dB) up to %g GHz" \
            $reference [expr {[lindex $f end] / 1e9}]]
    }
    return $edge
}

# Cut the matrix to a band, with its edges interpolated
proc twoport::band {matrix lo hi what} {
    set f [dict get $matrix frequency]
    set result [dict create]
    foreach port {s11 s21 s12 s22} {
        lassign [numeric::segment_complex $f [dict get $matrix $port] $lo $hi $what] band values
        dict set result $port $values
    }
    dict set result frequency $band
}

# Take the worse of S11 and S22 over a band, S11 on a tie
proc twoport::match {matrix lo hi} {
    set matrix [band $matrix $lo $hi match]
    set f [dict get $matrix frequency]
    set best ""
    foreach port {11 22} {
        set size [lmap s [dict get $matrix s$port] {cx::abs $s}]
        set i [numeric::greatest $size]
        if {$best eq "" || [lindex $size $i] > [lindex $best 0]} {
            set best [list [lindex $size $i] [lindex $f $i] $port]
        }
    }
    lassign $best size frequency port
    list [numeric::db20 $size "the worse of S11 and S22"] $frequency $port
}

# Take the least of k or mu over a band
proc twoport::least {matrix factor lo hi} {
    set label [dict get {rollett k mu mu} $factor]
    set matrix [band $matrix $lo $hi $label]
    set f [dict get $matrix frequency]
    set best ""
    foreach frequency $f s11 [dict get $matrix s11] s12 [dict get $matrix s12] \
            s21 [dict get $matrix s21] s22 [dict get $matrix s22] {
        set value [$factor $s11 $s12 $s21 $s22]
        if {$value ne "" && ($best eq "" || $value < [lindex $best 0])} {
            set best [list $value $frequency]
        }
    }
    if {$best eq ""} {
        error [format "%s is unbounded at every point from %g to %g GHz" $label \
            [expr {$lo / 1e9}] [expr {$hi / 1e9}]]
    }
    return $best
}

# Interpolate both port impedances at one frequency
proc twoport::impedances {matrix frequency} {
    set f [dict get $matrix frequency]
    set s11 [numeric::interpolate_complex $f [dict get $matrix s11] $frequency "impedance frequency"]
    set s22 [numeric::interpolate_complex $f [dict get $matrix s22] $frequency "impedance frequency"]
    list [impedance $s11 S11] [impedance $s22 S22]
}

# Differentiate the phase of S21 between neighbouring swept points in a band, each step taken as
# the principal angle, and return the geometric middle of each step with its delay in seconds
proc twoport::delays {matrix lo hi} {
    set pi [expr {acos(-1.0)}]
    set f [dict get $matrix frequency]
    set s21 [dict get $matrix s21]

    # Keep to the swept points, because the phase of an interpolated edge point is too coarse to differentiate
    lassign [numeric::span $f $lo $hi "group delay"] first last
    set middles {}
    set delays {}
    set widths {}
    for {set i $first} {$i < $last} {incr i} {
        set a [lindex $s21 $i]
        set b [lindex $s21 $i+1]
        if {[cx::abs $a] == 0.0 || [cx::abs $b] == 0.0} {
            error [format "S21 is zero at %g GHz, so its phase is undefined" [expr {[lindex $f $i] / 1e9}]]
        }
        set step [cx::arg [cx::mul $b [cx::conj $a]]]
        set width [expr {[lindex $f $i+1] - [lindex $f $i]}]
        lappend middles [expr {sqrt([lindex $f $i] * [lindex $f $i+1])}]
        lappend delays [expr {-$step / (2.0 * $pi * $width)}]
        lappend widths $width
    }
    list $middles $delays $widths
}

# Measure the group delay of S21 over a band as its mean and largest deviation, in seconds
proc twoport::delay {matrix lo hi} {
    lassign [delays $matrix $lo $hi] middles delays widths

    # Weight the mean by frequency, so that a log sweep does not favour its low end
    set area 0.0
    set span 0.0
    foreach delay $delays width $widths {
        set area [expr {$area + $delay * $width}]
        set span [expr {$span + $width}]
    }
    set mean [expr {$area / $span}]
    set ripple 0.0
    foreach delay $delays {
        set ripple [expr {max($ripple, abs($delay - $mean))}]
    }
    list $mean $ripple
}

# Find the largest and least |S21| in dB over a band, each with its frequency
proc twoport::extremes {matrix lo hi} {
    set matrix [band $matrix $lo $hi S21]
    set f [dict get $matrix frequency]
    set level [levels [dict get $matrix s21] S21 $f]
    set high [numeric::greatest $level]
    set low [numeric::least $level]
    list [lindex $level $high] [lindex $f $high] [lindex $level $low] [lindex $f $low]
}

# Gather every figure of the S-parameter bench
proc twoport::figures {forward reverse} {
    set matrix [matrix $forward $reverse]
    set s21 [gain_at $matrix 1e9]
    set edge [edge $matrix]
    lassign [match $matrix 0.1e9 4e9] match match_frequency match_port
    lassign [least $matrix rollett 0.1e9 20e9] k k_frequency
    lassign [least $matrix mu 0.1e9 20e9] mu mu_frequency
    lassign [impedances $matrix 0.1e9] zin zout
    lassign [delay $matrix 0.1e9 4e9] delay ripple
    lassign [delay $matrix 0.5e9 4e9] band_delay deviation
    lassign [extremes $matrix 0.1e9 4e9] flat_high flat_high_frequency flat_low flat_low_frequency
    lassign [extremes $matrix 0.1e9 20e9] peak peak_frequency
    list \
        s21_1g_db $s21 \
        f3db_ghz [expr {$edge / 1e9}] \
        match_db $match \
        match_ghz [expr {$match_frequency / 1e9}] \
        match_port $match_port \
        k_min $k \
        k_min_ghz [expr {$k_frequency / 1e9}] \
        mu_min $mu \
        mu_min_ghz [expr {$mu_frequency / 1e9}] \
        zin_re_ohm [lindex $zin 0] \
        zin_im_ohm [lindex $zin 1] \
        zout_re_ohm [lindex $zout 0] \
        zout_im_ohm [lindex $zout 1] \
        gd_mean_ps [expr {$delay * 1e12}] \
        gd_ripple_ps [expr {$ripple * 1e12}] \
        flat_db [expr {$flat_high - $flat_low}] \
        flat_high_ghz [expr {$flat_high_frequency / 1e9}] \
        flat_low_ghz [expr {$flat_low_frequency / 1e9}] \
        peak_db [expr {$peak - $s21}] \
        peak_ghz [expr {$peak_frequency / 1e9}] \
        gd_dev_ps [expr {$deviation * 1e12}]
}
