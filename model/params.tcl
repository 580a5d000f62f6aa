# Reeline model parameters

namespace eval params {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Fit band and the bounds that a Gm fit must hold in it
    variable band {1e8 8e9}
    variable magnitude_bound 1.0
    variable phase_bound 1.0
    variable gm_omega [expr {2.0 * acos(-1.0) * 10e9}]
    variable port_resistance 50.0

    # Localparams of the package in order, each cell's after these
    variable names {
        CORNER string
        TEMPERATURE real
        PORT_R real
        LINE_NODES int
        LINE_ELEMENTS int
        GATE_TERM_ELEMENT int
        GATE_BYPASS_ELEMENT int
        DRAIN_TERM_ELEMENT int
        DRAIN_BYPASS_ELEMENT int
        GM_OMEGA real GM_ORDER int
    }

    # Nodes that the model numbers itself, ground first
    variable fixed_nodes {vss 0 0 0 in 1 out 2 g1 3 g2 4 g3 5 g4 6 d1 7 d2 8 d3 9 d4 10}
    variable first_free_node 11

    # Kind codes of the line table, and the values that each kind carries
    variable kinds {resistor {1 r} capacitor {2 c} coil {3 {l r}} coupled {4 {l1 l2 m r1 r2}} follower {5 {g0 g1 a1 r l}}}

    # Bounds that a follower's gain and output impedance fits must hold up to the fit's top
    variable follower_gain_bound {1.0 1.0}
    variable follower_impedance_bound 2.0

    # Top of the follower's fit
    # The follower's output holds R + sL within 2% up to about 15 MHz at every corner (1.6% at
    # slow, 2.8% at 20 MHz there), and its open output peaks near 1 GHz. Above the top the gate
    # bypass takes the return over, so the fit stops there and the element carries R + sL upward.
    variable follower_top 15e6

    # Terminations that a testbench may change, by instance
    variable terminations {
        GATE_TERM_ELEMENT XRb
        GATE_BYPASS_ELEMENT XCb
        DRAIN_TERM_ELEMENT XRtd
        DRAIN_BYPASS_ELEMENT XCtd
    }

    # Node where the bias drives the gate line's feed
    variable bias_node vgb
}

source [file join $params::root meas report.tcl]
report::use numeric wrdata record
source [file join $params::root model step.tcl]

proc params::note {text} {
    puts "params: $text"
    flush stdout
}

# Linear algebra

# Solve rows x = rhs in the least-squares sense by Householder QR on scaled columns
proc params::least_squares {rows rhs} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    if {$m < $n} {
        error "least squares with $m equations for $n unknowns"
    }
    set columns {}
    set scales {}
    for {set j 0} {$j < $n} {incr j} {
        set column [lmap row $rows {lindex $row $j}]
        set norm [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap v $column {expr {$v * $v}}]])}]
        if {$norm == 0.0} {
            error "least squares: unknown $j appears in no equation"
        }
        lappend scales $norm
        lappend columns [lmap v $column {expr {$v / $norm}}]
    }
    set b $rhs

    # Reflect each column below its diagonal to zero
    set diagonal {}
    for {set k 0} {$k < $n} {incr k} {
        set v [lrange [lindex $columns $k] $k end]
        set norm [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap x $v {expr {$x * $x}}]])}]
        if {$norm < 1e-13} {
            error "least squares: the equations are singular at unknown $k"
        }
        set alpha [expr {[lindex $v 0] > 0 ? -$norm : $norm}]
        lset v 0 [expr {[lindex $v 0] - $alpha}]
        set vv [tcl::mathop::+ 0.0 {*}[lmap x $v {expr {$x * $x}}]]
        lappend diagonal $alpha
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set column [lindex $columns $j]
            set tail [lrange $column $k end]
            set dot [tcl::mathop::+ 0.0 {*}[lmap x $v y $tail {expr {$x * $y}}]]
            set factor [expr {2.0 * $dot / $vv}]
            lset columns $j [concat [lrange $column 0 $k-1] [lmap x $v y $tail {expr {$y - $factor * $x}}]]
        }
        set tail [lrange $b $k end]
        set dot [tcl::mathop::+ 0.0 {*}[lmap x $v y $tail {expr {$x * $y}}]]
        set factor [expr {2.0 * $dot / $vv}]
        set b [concat [lrange $b 0 $k-1] [lmap x $v y $tail {expr {$y - $factor * $x}}]]
    }

    # Back-substitute and undo the scaling
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $x $j]}]
        }
        lset x $k [expr {$sum / [lindex $diagonal $k]}]
    }
    lmap value $x scale $scales {expr {$value / $scale}}
}

# Split complex equations sum_j a_j z_j = y, weighted by w, into real rows for real unknowns
proc params::real_rows {terms targets weights} {
    set rows {}
    set rhs {}
    foreach zs $terms y $targets w $weights {
        lappend rows [lmap z $zs {expr {$w * [lindex $z 0]}}]
        lappend rows [lmap z $zs {expr {$w * [lindex $z 1]}}]
        lappend rhs [expr {$w * [lindex $y 0]}] [expr {$w * [lindex $y 1]}]
    }
    list $rows $rhs
}

proc params::polynomial {coefficients x} {
    set sum {0.0 0.0}
    foreach c [lreverse $coefficients] {
        set sum [cx::add [cx::mul $sum $x] [list $c 0.0]]
    }
    return $sum
}

# Pick the value of largest magnitude in a list, the first one on a tie
proc params::worst {values} {
    lindex $values [numeric::greatest [lmap value $values {expr {abs($value)}}]]
}

# Keep the points of a sweep inside the fit band
proc params::in_band {f values what} {
    variable band
    lassign $band low high
    if {[lindex $f 0] > $low * (1 + 1e-6) || [lindex $f end] < $high * (1 - 1e-6)} {
        error [format "%s covers %g to %g GHz, short of the fit band %g to %g GHz" $what \
            [expr {[lindex $f 0] / 1e9}] [expr {[lindex $f end] / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    set band_f {}
    set band_values {}
    foreach x $f value $values {
        if {$x >= $low * (1 - 1e-6) && $x <= $high * (1 + 1e-6)} {
            lappend band_f $x
            lappend band_values $value
        }
    }
    if {[llength $band_f] < 10} {
        error "$what holds only [llength $band_f] points in the fit band"
    }
    list $band_f $band_values
}

# Gm fit

# Fit N(x) / D(x) of one order to a response, x = j omega / GM_OMEGA
#
# Sanathanan-Koerner iteration on relative errors. A slight pull of every coefficient above the
# first order toward zero keeps a response of lower order from a cancelling pole and zero, which
# otherwise leaves the equations singular and may put the pole in the right half-plane.
proc params::fit_gm {f h order} {
    variable gm_omega
    set pi [expr {acos(-1.0)}]
    set xs [lmap x $f {list 0.0 [expr {2.0 * $pi * $x / $gm_omega}]}]
    set denominators [lrepeat [llength $xs] {1.0 0.0}]
    set a [lrepeat $order 0.0]
    for {set pass 0} {$pass < 40} {incr pass} {
        set terms {}
        set weights {}
        foreach x $xs y $h d $denominators {
            set powers [list {1.0 0.0}]
            for {set p 1} {$p <= $order} {incr p} {
                lappend powers [cx::mul [lindex $powers end] $x]
            }
            set row $powers
            foreach power [lrange $powers 1 end] {
                lappend row [cx::scale [cx::mul $y $power] -1.0]
            }
            lappend terms $row
            lappend weights [expr {1.0 / ([cx::abs $y] * [cx::abs $d])}]
        }
        lassign [real_rows $terms $h $weights] rows rhs
        set unknowns [expr {2 * $order + 1}]
        for {set j 0} {$j < $unknowns} {incr j} {
            set power [expr {$j <= $order ? $j : $j - $order}]
            if {$power < 2} {
                continue
            }
            set column [lmap row $rows {lindex $row $j}]
            set norm [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap v $column {expr {$v * $v}}]])}]
            set pull [lrepeat $unknowns 0.0]
            lset pull $j [expr {1e-6 * $norm}]
            lappend rows $pull
            lappend rhs 0.0
        }
        set solution [least_squares $rows $rhs]
        set b [lrange $solution 0 $order]
        set previous $a
        set a [lrange $solution $order+1 end]
        set denominators [lmap x $xs {polynomial [list 1.0 {*}$a] $x}]
        set change [tcl::mathop::+ 0.0 {*}[lmap new $a old $previous {expr {abs($new - $old)}}]]
        if {$change <= 1e-10 * (1.0 + [tcl::mathop::+ 0.0 {*}[lmap v $a {expr {abs($v)}}]])} {
            break
        }
    }

    # Compare the fit with the data
    set magnitudes {}
    set phases {}
    foreach x $xs y $h {
        set ratio [cx::div [cx::div [polynomial $b $x] [polynomial [list 1.0 {*}$a] $x]] $y]
        lappend magnitudes [expr {100.0 * ([cx::abs $ratio] - 1.0)}]
        lappend phases [expr {[cx::arg $ratio] * 180.0 / $pi}]
    }
    dict create order $order b $b a $a magnitude [worst $magnitudes] phase [worst $phases] \
        stable [stable $a]
}

# Check that 1 + a1 x + a2 x^2 + a3 x^3 has every root in the left half-plane (Hurwitz)
proc params::stable {a} {
    while {[llength $a] > 0 && [lindex $a end] == 0.0} {
        set a [lrange $a 0 end-1]
    }
    lassign [concat $a 0.0 0.0 0.0] a1 a2 a3
    switch [llength $a] {
        0 {return 1}
        1 {expr {$a1 > 0}}
        2 {expr {$a1 > 0 && $a2 > 0}}
        3 {expr {$a1 > 0 && $a2 > 0 && $a3 > 0 && $a1 * $a2 > $a3}}
        default {error "no stability test for a denominator of order [llength $a]"}
    }
}

proc params::holds {fit} {
    variable magnitude_bound
    variable phase_bound
    expr {[dict get $fit stable] && abs([dict get $fit magnitude]) <= $magnitude_bound
        && abs([dict get $fit phase]) <= $phase_bound}
}

proc params::describe {fit} {
    format "order %d, worst %.3f%% and %.3f deg%s" [dict get $fit order] [dict get $fit magnitude] \
        [dict get $fit phase] [expr {[dict get $fit stable] ? "" : ", a pole in the right half-plane"}]
}

# Find the fit of least order that holds for one cell
proc params::gm_need {f h what} {
    for {set order 1} {$order <= 3} {incr order} {
        set fit [fit_gm $f $h $order]
        note "$what Gm at [describe $fit]"
        if {[holds $fit]} {
            return $fit
        }
    }
    error "$what Gm does not hold at order 3 ([describe $fit])"
}

# Raise a fit's order with zero coefficients
proc params::pad {fit order} {
    set extra [expr {$order - [dict get $fit order]}]
    dict set fit b [concat [dict get $fit b] [lrepeat $extra 0.0]]
    dict set fit a [concat [dict get $fit a] [lrepeat $extra 0.0]]
    dict set fit order $order
}

# Fit every cell at the largest order that any cell needs
#
# A cell that holds at a lower order has no true pole to place, and its refit may put a pole and a
# zero that cancel in the right half-plane. Such a cell keeps its own fit with zeros above it.
proc params::gm_fits {cells} {
    set needs [lmap cell $cells {gm_need [dict get $cell f] [dict get $cell gm] [dict get $cell name]}]
    set orders [lmap fit $needs {dict get $fit order}]
    set order [lindex $orders [numeric::greatest $orders]]
    set fits {}
    foreach cell $cells need $needs {
        if {[dict get $need order] == $order} {
            lappend fits $need
            continue
        }
        set fit [fit_gm [dict get $cell f] [dict get $cell gm] $order]
        if {![holds $fit]} {
            note "[dict get $cell name] keeps its order [dict get $need order] fit, padded with zeros, because its refit fails at [describe $fit]"
            set fit [pad $need $order]
        }
        lappend fits $fit
    }
    return $fits
}

# Shunt and bridge fits

# Find the worst relative error of a fitted admittance, in percent, with its frequency
proc params::admittance_error {f data model} {
    set errors [lmap y $data fit $model {
        expr {100.0 * [cx::abs [cx::sub $fit $y]] / [cx::abs $y]}
    }]
    set i [numeric::greatest $errors]
    list [lindex $errors $i] [lindex $f $i]
}

proc params::omegas {f} {
    set pi [expr {acos(-1.0)}]
    lmap x $f {expr {2.0 * $pi * $x}}
}

# Fit Yin = G + s C / (1 + s R C), linear in G, C (1 + R G) and R C, reweighted by the last 1 + s R C
proc params::fit_input {f y} {
    set omegas [omegas $f]
    set rc 0.0
    for {set pass 0} {$pass < 40} {incr pass} {
        set terms {}
        set weights {}
        foreach w $omegas value $y {
            set s [list 0.0 $w]
            lappend terms [list {1.0 0.0} $s [cx::scale [cx::mul $s $value] -1.0]]
            lappend weights [expr {1.0 / ([cx::abs $value] * hypot(1.0, $w * $rc))}]
        }
        lassign [real_rows $terms $y $weights] rows rhs
        lassign [least_squares $rows $rhs] conductance b next
        set done [expr {abs($next - $rc) <= 1e-10 * abs($next)}]
        set rc $next
        if {$done} {
            break
        }
    }
    set capacitance [expr {$b - $conductance * $rc}]
    if {$capacitance <= 0.0} {
        error [format "the input fit gives a capacitance of %g F" $capacitance]
    }
    set resistance [expr {$rc / $capacitance}]
    set model [lmap w $omegas {
        set s [list 0.0 $w]
        cx::add [list $conductance 0.0] [cx::div [cx::scale $s $capacitance] [cx::add {1.0 0.0} [cx::scale $s $rc]]]
    }]
    list $conductance $capacitance $resistance {*}[admittance_error $f $y $model]
}

# Fit Yout = G + s C
proc params::fit_output {f y} {
    set omegas [omegas $f]
    set terms [lmap w $omegas {list {1.0 0.0} [list 0.0 $w]}]
    set weights [lmap value $y {expr {1.0 / [cx::abs $value]}}]
    lassign [least_squares {*}[real_rows $terms $y $weights]] conductance capacitance
    set model [lmap w $omegas {list $conductance [expr {$w * $capacitance}]}]
    list $conductance $capacitance {*}[admittance_error $f $y $model]
}

# Fit Ybridge = s C
proc params::fit_bridge {f y} {
    set omegas [omegas $f]
    set terms [lmap w $omegas {list [list 0.0 $w]}]
    set weights [lmap value $y {expr {1.0 / [cx::abs $value]}}]
    lassign [least_squares {*}[real_rows $terms $y $weights]] capacitance
    set model [lmap w $omegas {list 0.0 [expr {$w * $capacitance}]}]
    list $capacitance {*}[admittance_error $f $y $model]
}

# Bench outputs

proc params::load {folder name {least 2}} {
    wrdata::load [file join $folder $name] $least
}

# Read the corner's name and temperature
proc params::corner {folder} {
    set path [file join $folder corner.txt]
    set values [dict create]
    foreach line [split [record::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(corner|temperature)\s+(\S+)$} [string trim $line] -> key value]} {
            error "$path: cannot read '$line'"
        }
        dict set values $key $value
    }
    foreach key {corner temperature} {
        if {![dict exists $values $key]} {
            error "$path: no $key"
        }
    }
    if {![numeric::finite [dict get $values temperature]]} {
        error "$path: temperature '[dict get $values temperature]' is not a number"
    }
    return $values
}

# Read the line elements that the model bench found in the top netlist
proc params::lines {folder} {
    variable kinds
    set path [file join $folder lines.txt]
    set lines {}
    foreach text [split [record::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words name kind
        if {![dict exists $kinds $kind]} {
            error "$path: $name is of kind '$kind', which the model does not know"
        }
        set count [expr {$kind eq "coupled" ? 3 : 2}]
        if {[llength $words] != 2 + $count} {
            error "$path: $name names [expr {[llength $words] - 2}] nodes, where a $kind has $count"
        }
        lappend lines $words
    }
    if {[llength $lines] == 0} {
        error "$path: no line elements"
    }
    return $lines
}

# Current into a probe node, which ngspice gives as the current through its source
proc params::probe {table name} {
    set current [lindex [wrdata::complex $table i(v$name)] 0]
    return $current
}

# Turn the probe currents of the passives bench into element values
proc params::passives {table lines} {
    set f [lindex [wrdata::scale $table frequency] 0]
    set omega [expr {2.0 * acos(-1.0) * $f}]
    set values [dict create]
    foreach line $lines {
        lassign $line name kind
        set probe [string tolower $name]
        if {$kind eq "follower"} {
            continue
        }
        if {$kind eq "coupled"} {
            dict set values $name [coupled $table $probe $omega $name]
            continue
        }
        set current [probe $table $probe]
        if {[cx::abs $current] == 0.0} {
            error "[dict get $table path]: no current into $name"
        }
        set z [cx::div {-1.0 0.0} $current]
        lassign $z resistance reactance
        switch $kind {
            resistor {
                if {$resistance <= 0.0 || abs($reactance) > 1e-3 * $resistance} {
                    error [format "%s does not read as a resistor (%g%+gj ohm)" $name $resistance $reactance]
                }
                dict set values $name [dict create r $resistance]
            }
            capacitor {
                lassign [cx::div {1.0 0.0} $z] conductance susceptance
                if {$susceptance <= 0.0 || abs($conductance) > 1e-3 * $susceptance} {
                    error [format "%s does not read as a capacitor (%g%+gj S)" $name $conductance $susceptance]
                }
                dict set values $name [dict create c [expr {$susceptance / $omega}]]
            }
            coil {
                if {$resistance <= 0.0 || $reactance <= 0.0} {
                    error [format "%s does not read as a lossy coil (%g%+gj ohm)" $name $resistance $reactance]
                }
                dict set values $name [dict create l [expr {$reactance / $omega}] r $resistance]
            }
        }
    }
    return $values
}

# Fit a follower's open-circuit gain as (g0 + g1 s) / (1 + a1 s) and its output impedance as
# r + s l from its bench's sweep
proc params::follower {table name} {
    variable gm_omega
    variable follower_gain_bound
    variable follower_impedance_bound
    set f [wrdata::scale $table frequency]
    set inputs [wrdata::complex $table gain_in]
    set gains [lmap input $inputs output [wrdata::complex $table gain_out] {
        if {[cx::abs $input] == 0.0} {
            error "[dict get $table path]: the input of $name does not move"
        }
        cx::div $output $input
    }]
    set impedances [wrdata::complex $table zout_out]

    # Keep the band below the fit's top, the sweep rising
    variable follower_top
    set count 0
    foreach x $f {
        if {$x <= $follower_top} {
            incr count
        }
    }
    if {$count < 8} {
        error "[dict get $table path]: $name is measured at $count points up to [expr {$follower_top / 1e6}] MHz, where 8 are needed"
    }
    set f [lrange $f 0 $count-1]
    set gains [lrange $gains 0 $count-1]
    set impedances [lrange $impedances 0 $count-1]

    # Gain at first order, its x scaled as the cells' Gm
    set fit [fit_gm $f $gains 1]
    lassign $follower_gain_bound magnitude_bound phase_bound
    if {![dict get $fit stable] || abs([dict get $fit magnitude]) > $magnitude_bound
            || abs([dict get $fit phase]) > $phase_bound} {
        error "$name gain does not hold at first order ([describe $fit]), over $magnitude_bound% and $phase_bound deg"
    }
    lassign [dict get $fit b] g0 b1
    set g1 [expr {$b1 / $gm_omega}]
    set a1 [expr {[lindex [dict get $fit a] 0] / $gm_omega}]

    # Output impedance as r + s l
    # A capacitance fitted beside it in the band would stand at the return far above the band, where
    # the real follower is nearly open, so none is fitted.
    set omegas [omegas $f]
    lassign [output_fit $omegas $impedances] r l
    set model [lmap w $omegas {list $r [expr {$w * $l}]}]
    lassign [admittance_error $f $impedances $model] impedance_error impedance_at
    if {$r <= 0.0 || $l < 0.0 || $impedance_error > $follower_impedance_bound} {
        error [format "%s output impedance fits as %g ohm and %g H, %.3f%% off at %.4g Hz, where %g%% is allowed" \
            $name $r $l $impedance_error $impedance_at $follower_impedance_bound]
    }
    note [format "%s gain %.5g, pole %.4g GHz, zero %s, worst %.3f%% and %.3f deg; output %.4g ohm and %.4g nH, worst %.3f%% at %.4g MHz" \
        $name $g0 [expr {1.0 / (2.0 * acos(-1.0) * $a1 * 1e9)}] \
        [expr {$g1 == 0.0 ? "none" : [format "%.4g GHz" [expr {$g0 / (2.0 * acos(-1.0) * $g1 * 1e9)}]]}] \
        [dict get $fit magnitude] [dict get $fit phase] $r [expr {$l * 1e9}] $impedance_error \
        [expr {$impedance_at / 1e6}]]
    dict create g0 $g0 g1 $g1 a1 $a1 r $r l $l
}

# Fit r + s l to an impedance, weighted by its size
proc params::output_fit {omegas impedances} {
    set terms [lmap w $omegas {list {1.0 0.0} [list 0.0 $w]}]
    set weights [lmap z $impedances {expr {1.0 / [cx::abs $z]}}]
    least_squares {*}[real_rows $terms $impedances $weights]
}

# Read a centre-tapped coil's halves and coupling from its two drives
#
# The halves are port 1 (a to tap) and port 2 (tap to b), with the tap grounded. Drive 1 puts 1 V
# on a, so v1 = 1 and v2 = 0, and drive 2 puts 1 V on b, so v1 = 0 and v2 = -1. The current into a
# is -i(v...a) and the current out of b is i(v...b), which give Y, and Z is its inverse.
proc params::coupled {table probe omega name} {
    set y11 [cx::scale [probe $table ${probe}_1a] -1.0]
    set y21 [probe $table ${probe}_1b]
    set y12 [probe $table ${probe}_2a]
    set y22 [cx::scale [probe $table ${probe}_2b] -1.0]
    set determinant [cx::sub [cx::mul $y11 $y22] [cx::mul $y12 $y21]]
    if {[cx::abs $determinant] == 0.0} {
        error "[dict get $table path]: $name reads as a singular pair of halves"
    }
    set z11 [cx::div $y22 $determinant]
    set z22 [cx::div $y11 $determinant]
    set z12 [cx::div [cx::scale $y12 -1.0] $determinant]
    set z21 [cx::div [cx::scale $y21 -1.0] $determinant]
    set size [expr {max([cx::abs $z11], [cx::abs $z22])}]
    lassign $z11 r1 x1
    lassign $z22 r2 x2
    if {$r1 <= 0.0 || $x1 <= 0.0 || $r2 <= 0.0 || $x2 <= 0.0} {
        error [format "%s does not read as two lossy halves (%g%+gj and %g%+gj ohm)" $name {*}$z11 {*}$z22]
    }
    if {[cx::abs [cx::sub $z12 $z21]] > 1e-6 * $size || abs([lindex $z12 0]) > 1e-3 * $size} {
        error [format "%s does not read as a coupled coil, its mutual impedance is %g%+gj and %g%+gj ohm" \
            $name {*}$z12 {*}$z21]
    }
    set l1 [expr {$x1 / $omega}]
    set l2 [expr {$x2 / $omega}]
    set m [expr {[lindex $z12 1] / $omega}]
    if {abs($m) >= sqrt($l1 * $l2)} {
        error [format "%s reads as a coupling of %g, which is not below 1" $name [expr {$m / sqrt($l1 * $l2)}]]
    }
    dict create l1 $l1 l2 $l2 m $m r1 $r1 r2 $r2
}

# Drop at each cell's drain per ampere drawn by each cell, through the drain line from OUT
#
# The line's DC network holds its resistors and the resistance of its coils, with OUT as the
# reference. A drain that reaches ground or does not reach OUT at DC is refused.
proc params::drain_drops {lines values} {
    set edges {}
    foreach line $lines {
        set nodes [lassign $line name kind]

        # Skip a follower, which carries none of the drain line's DC current
        if {$kind eq "follower"} {
            continue
        }
        set element [dict get $values $name]
        switch $kind {
            resistor {lappend edges [list {*}$nodes [dict get $element r]]}
            coil {lappend edges [list {*}$nodes [dict get $element r]]}
            coupled {
                lassign $nodes a tap b
                lappend edges [list $a $tap [dict get $element r1]] [list $tap $b [dict get $element r2]]
            }
        }
    }

    # Gather the nodes that reach OUT
    set reached [dict create out 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach edge $edges {
            lassign $edge a b
            if {[dict exists $reached $a] != [dict exists $reached $b]} {
                dict set reached $a 1
                dict set reached $b 1
                set grown 1
            }
        }
    }
    foreach ground {vss 0} {
        if {[dict exists $reached $ground]} {
            error "the drain line reaches ground at DC from OUT"
        }
    }
    set unknowns [lsearch -all -inline -not -exact [dict keys $reached] out]
    foreach k {1 2 3 4} {
        if {"d$k" ni $unknowns} {
            error "d$k does not reach OUT at DC through the line"
        }
    }

    # Solve the conductance matrix once for each cell's current
    set size [llength $unknowns]
    set rows [lrepeat $size [lrepeat $size 0.0]]
    foreach edge $edges {
        lassign $edge a b r
        if {![dict exists $reached $a]} {
            continue
        }
        set conductance [expr {1.0 / $r}]
        set i [lsearch -exact $unknowns $a]
        set j [lsearch -exact $unknowns $b]
        foreach {row column sign} [list $i $i 1.0 $j $j 1.0 $i $j -1.0 $j $i -1.0] {
            if {$row >= 0 && $column >= 0} {
                lset rows $row $column [expr {[lindex $rows $row $column] + $sign * $conductance}]
            }
        }
    }
    set drops [lrepeat 4 [lrepeat 4 0.0]]
    foreach j {1 2 3 4} {
        set rhs [lrepeat $size 0.0]
        lset rhs [lsearch -exact $unknowns d$j] 1.0
        set solution [least_squares $rows $rhs]
        foreach k {1 2 3 4} {
            lset drops $k-1 $j-1 [lindex $solution [lsearch -exact $unknowns d$k]]
        }
    }
    return $drops
}

# Number the lines' nodes and write each element as a row of the package's table
proc params::line_table {lines values bias_r} {
    variable fixed_nodes
    variable first_free_node
    variable kinds
    variable bias_node
    set numbers $fixed_nodes
    set next $first_free_node
    foreach line $lines {
        foreach node [lrange $line 2 end] {
            if {![dict exists $numbers $node]} {
                dict set numbers $node $next
                incr next
            }
        }
    }
    set used [concat {*}[lmap line $lines {lrange $line 2 end}]]
    foreach node {in out g1 g2 g3 g4 d1 d2 d3 d4} {
        if {$node ni $used} {
            error "no line element reaches $node"
        }
    }
    if {$bias_node ni $used} {
        error "no line element reaches the bias at $bias_node"
    }

    set rows {}
    foreach line $lines {
        set nodes [lassign $line name kind]
        lassign [dict get $kinds $kind] code fields
        set numbers_of [lmap node $nodes {dict get $numbers $node}]
        set element [dict get $values $name]
        lappend rows [list $name $code [lrange [concat $numbers_of 0 0] 0 2] \
            [lmap field $fields {dict get $element $field}] [join $nodes]]
    }
    lappend rows [list "bias" 1 [list [dict get $numbers $bias_node] 0 0] [list $bias_r] "$bias_node to ground"]
    set names [lsort -integer -stride 2 -index 1 [dict filter $numbers script {node number} {expr {$number >= $first_free_node}}]]
    list [expr {$next - 1}] $rows $names
}

# Read the settled bias and check that the drains stopped moving
proc params::bias {table} {
    set moved [lindex [wrdata::real $table moved_mv] 0]
    if {$moved >= 1.0} {
        error [format "the drain voltages still moved %.3f mV after %g passes" $moved \
            [lindex [wrdata::real $table passes] 0]]
    }
    set values [dict create]
    for {set k 1} {$k <= 4} {incr k} {
        set current [expr {1e-3 * [lindex [wrdata::real $table cell${k}_ma] 0]}]
        if {$current <= 0.0} {
            error [format "cell %d draws %g A" $k $current]
        }
        dict set values drain$k [lindex [wrdata::real $table drain${k}_v] 0]
        dict set values current$k $current
    }
    dict set values vgb [lindex [wrdata::real $table vgb_v] 0]
    dict set values vcas [lindex [wrdata::real $table vcas_v] 0]
    return $values
}

# Take one cell's Y-parameters from its gate-driven and drain-driven sweeps
proc params::twoport {folder k} {
    set gate [load $folder cell${k}_gate.dat]
    set drain [load $folder cell${k}_drain.dat]
    set f [wrdata::scale $gate frequency]
    if {$f ne [wrdata::scale $drain frequency]} {
        error "cell${k}_gate.dat and cell${k}_drain.dat do not share their frequencies"
    }
    set negate {z {cx::scale $z -1.0}}
    set y11 [lmap z [wrdata::complex $gate i(vg$k)] {apply $negate $z}]
    set y21 [lmap z [wrdata::complex $gate i(vd$k)] {apply $negate $z}]
    set y12 [lmap z [wrdata::complex $drain i(vg$k)] {apply $negate $z}]
    set y22 [lmap z [wrdata::complex $drain i(vd$k)] {apply $negate $z}]
    dict create f $f y11 $y11 y21 $y21 y12 $y12 y22 $y22
}

# Take the bias's output resistance at VGB from its lowest frequency
proc params::feed {table} {
    set f [wrdata::scale $table frequency]
    set voltage [lindex [wrdata::complex $table v(vgb)] 0]
    set load [lindex [wrdata::complex $table i(vvgb_load)] 0]
    set z [cx::div $voltage [cx::sub {1.0 0.0} $load]]
    if {[lindex $z 0] <= 0.0} {
        error [format "the bias reads %g%+gj ohm at VGB" {*}$z]
    }
    list [lindex $z 0] [lindex $z 1] [lindex $f 0]
}

# Fit every parameter from one run folder
proc params::extract {folder} {
    variable gm_omega
    variable port_resistance
    set corner [corner $folder]
    set values [dict create CORNER [dict get $corner corner] TEMPERATURE [dict get $corner temperature] \
        PORT_R $port_resistance]
    set report [dict create]

    # Read the line elements and the bias's own resistance at VGB
    variable terminations
    set lines [lines $folder]
    set passive [passives [load $folder passives.dat 1] $lines]
    foreach line $lines {
        lassign $line name kind
        if {$kind eq "follower"} {
            dict set passive $name [follower [load $folder follower_[string tolower $name].dat] $name]
        }
    }
    foreach line $lines {
        set name [lindex $line 0]
        set element [dict get $passive $name]
        if {[lindex $line 1] eq "coupled"} {
            note [format "%s L1 %.4g nH L2 %.4g nH M %.4g nH (k %.4f) R1 %.4g ohm R2 %.4g ohm" $name \
                [expr {[dict get $element l1] * 1e9}] [expr {[dict get $element l2] * 1e9}] \
                [expr {[dict get $element m] * 1e9}] \
                [expr {[dict get $element m] / sqrt([dict get $element l1] * [dict get $element l2])}] \
                [dict get $element r1] [dict get $element r2]]
        }
    }
    lassign [feed [load $folder vgb_feed.dat]] bias_r bias_x bias_f
    note [format "bias at VGB %.2f%+.2fj ohm at %g GHz" $bias_r $bias_x [expr {$bias_f / 1e9}]]
    lassign [line_table $lines $passive $bias_r] count rows names
    dict set values LINE_NODES $count
    dict set values LINE_ELEMENTS [llength $rows]
    dict set values LINE_ROWS $rows
    dict set values LINE_NAMES $names
    foreach {key instance} $terminations {
        set index [lsearch -exact -index 0 $rows $instance]
        if {$index < 0} {
            error "the lines hold no $instance, the element behind $key"
        }
        dict set values $key $index
    }
    dict set report line_elements [llength $rows]

    # Gather each cell's bias and its pi model's branches in the fit band
    set bias [bias [load $folder cells_bias.dat 1]]
    note [format "VGB %.4f V, VCAS %.4f V" [dict get $bias vgb] [dict get $bias vcas]]
    set cells {}
    for {set k 1} {$k <= 4} {incr k} {
        set ports [twoport $folder $k]
        set f [dict get $ports f]
        set y12 [dict get $ports y12]
        set gm [lmap a [dict get $ports y21] b $y12 {cx::sub $a $b}]
        set input [lmap a [dict get $ports y11] b $y12 {cx::add $a $b}]
        set output [lmap a [dict get $ports y22] b $y12 {cx::add $a $b}]
        set bridge [lmap b $y12 {cx::scale $b -1.0}]
        set cell [dict create name "cell $k"]
        foreach {key data} [list gm $gm input $input output $output bridge $bridge] {
            lassign [in_band $f $data "cell $k $key"] band_f band_data
            dict set cell $key $band_data
        }
        dict set cell f $band_f
        lappend cells $cell
    }

    # Fit the shunts and bridges
    foreach cell $cells {
        set k [lindex [dict get $cell name] 1]
        set f [dict get $cell f]
        lassign [fit_input $f [dict get $cell input]] gin cin rin input_error input_at
        lassign [fit_output $f [dict get $cell output]] gout cout output_error output_at
        lassign [fit_bridge $f [dict get $cell bridge]] cgd bridge_error bridge_at
        dict set values CELL${k}_GIN $gin
        dict set values CELL${k}_CIN $cin
        dict set values CELL${k}_RIN $rin
        dict set values CELL${k}_GOUT $gout
        dict set values CELL${k}_COUT $cout
        dict set values CELL${k}_CGD $cgd
        dict set report cell${k}_drain_v [dict get $bias drain$k]
        dict set report cell${k}_drain_ma [expr {1e3 * [dict get $bias current$k]}]
        dict set report cell${k}_yin_error_pct $input_error
        dict set report cell${k}_yout_error_pct $output_error
        dict set report cell${k}_bridge_error_pct $bridge_error
        note [format "cell %d Yin worst %.3f%% at %.3g GHz, Yout %.3f%% at %.3g GHz, bridge %.3f%% at %.3g GHz" \
            $k $input_error [expr {$input_at / 1e9}] $output_error [expr {$output_at / 1e9}] \
            $bridge_error [expr {$bridge_at / 1e9}]]
    }

    # Fit Gm at one order for all four
    set fits [gm_fits $cells]
    set order [dict get [lindex $fits 0] order]
    dict set values GM_OMEGA $gm_omega
    dict set values GM_ORDER $order
    set k 0
    foreach fit $fits {
        incr k
        set full [pad $fit 3]
        for {set p 0} {$p <= 3} {incr p} {
            dict set values CELL${k}_GM_B$p [lindex [dict get $full b] $p]
        }
        for {set p 1} {$p <= 3} {incr p} {
            dict set values CELL${k}_GM_A$p [lindex [dict get $full a] $p-1]
        }
        dict set values CELL${k}_ISAT [dict get $bias current$k]
        dict set report cell${k}_gm_magnitude_pct [dict get $fit magnitude]
        dict set report cell${k}_gm_phase_deg [dict get $fit phase]
    }
    dict set report gm_order $order
    list $values $report
}

# Package

proc params::package_names {} {
    variable names
    set result $names
    for {set k 1} {$k <= 4} {incr k} {
        foreach name {GIN CIN RIN GOUT COUT CGD GM_B0 GM_B1 GM_B2 GM_B3 GM_A1 GM_A2 GM_A3 ISAT} {
            lappend result CELL${k}_$name real
        }
    }
    return $result
}

# Write the package text, every value checked and in SI units
proc params::package {values command folder} {
    set lines [list "// Reeline model parameters at the [dict get $values CORNER] corner" \
        "// Generated by $command from the run in $folder" \
        "package reeline_params;"]
    foreach {name type} [package_names] {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
        set value [dict get $values $name]
        switch $type {
            string {
                if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                    error "$name '$value' is not a plain name"
                }
                set text "\"$value\""
            }
            int {
                if {![string is integer -strict $value]} {
                    error "$name '$value' is not an integer"
                }
                set text $value
            }
            real {
                if {![numeric::finite $value]} {
                    error "$name '$value' is not a finite number"
                }
                set text [format %.9e $value]
            }
        }
        lappend lines [format "  localparam %-6s %-16s = %s;" $type $name $text]
    }

    # Line table, one row an element
    lappend lines "" \
        "  // Line elements of the top netlist: kind, three nodes and up to five values in SI units" \
        "  // Kinds: 1 resistor (R), 2 capacitor (C), 3 coil (L, R), 4 centre-tapped coil (L1, L2, M, R1, R2)"
    if {[lsearch -exact -index 1 [dict get $values LINE_ROWS] 5] >= 0} {
        lset lines end "[lindex $lines end],"
        lappend lines "  // 5 follower from the first node to the second (gain (G0 + G1 s) / (1 + A1 s) behind R + s L)," \
            "  // its output capacitance a capacitor row of its own"
    }
    lappend lines \
        "  // Nodes: 0 ground, 1 in, 2 out, 3 to 6 g1 to g4, 7 to 10 d1 to d4, then [line_node_names [dict get $values LINE_NAMES]]"
    lappend lines "  function automatic real line_field(input integer field, input real kind, input real a, input real b," \
        "                                     input real c, input real v0, input real v1, input real v2," \
        "                                     input real v3, input real v4);" \
        "    case (field)" \
        "      0: return kind;" "      1: return a;" "      2: return b;" "      3: return c;" "      4: return v0;" \
        "      5: return v1;" "      6: return v2;" "      7: return v3;" "      8: return v4;" \
        "      default: return 0.0;" "    endcase" "  endfunction" "" \
        "  function automatic real line(input integer element, input integer field);" \
        "    case (element)"
    set index 0
    foreach row [dict get $values LINE_ROWS] {
        lassign $row name code nodes fields where
        foreach value $fields {
            if {![numeric::finite $value]} {
                error "$name value '$value' is not a finite number"
            }
        }
        lappend lines [format "      %d: return line_field(field, %d, %s, %s);  // %s %s" $index $code \
            [join $nodes ", "] [join [lmap value [lrange [concat $fields 0 0 0 0] 0 4] {format %.9e $value}] ", "] $name $where]
        incr index
    }
    lappend lines "      default: return 0.0;" "    endcase" "  endfunction"
    lappend lines "endpackage"
    join $lines \n
}

proc params::line_node_names {names} {
    join [lmap {name number} $names {format "%d %s" $number $name}] ", "
}

# Soft limit

# Find the factor on every ISAT that fits the model's compression to the transistors'
#
# Both step lists hold {input output} in dBm with rising input. Scaling ISAT by a moves the model's
# curve by 20 log10(a) dB on both axes, so its compression at input P becomes the reference
# compression at P - 20 log10(a). The shift is chosen to minimise the squared compression error over
# the transistors' steps with 0.1 to 3 dB of compression. The transistors' first step is already
# slightly compressed, so the model's curve is read against its own value at that step's input, not
# against its small-signal gain.
proc params::isat_factor {transistor model} {
    lassign [compression $transistor transistor] inputs drops
    lassign [compression $model model] model_inputs model_drops

    set chosen {}
    foreach input $inputs drop $drops {
        if {$drop >= 0.1 && $drop <= 3.0} {
            lappend chosen [list $input $drop]
        }
    }
    if {[llength $chosen] < 2} {
        error "the transistors have [llength $chosen] steps with 0.1 to 3 dB of compression, where two or more are needed"
    }

    # Keep the first step and every chosen one inside the model's range of input power
    set first [lindex $inputs 0]
    set last [lindex $chosen end 0]
    set low [expr {$last - [lindex $model_inputs end]}]
    set high [expr {$first - [lindex $model_inputs 0]}]
    if {$low > $high} {
        error [format "the model's steps (%.2f to %.2f dBm) are too few to cover the transistors' %.2f to %.2f dBm" \
            [lindex $model_inputs 0] [lindex $model_inputs end] $first $last]
    }
    set curve [list $first $chosen $model_inputs $model_drops]

    # Scan the shift, then narrow it down around the best
    set best ""
    set count 400
    for {set i 0} {$i <= $count} {incr i} {
        set shift [expr {$low + ($high - $low) * $i / double($count)}]
        set error [shift_error $curve $shift]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $shift $error]
        }
    }
    set step [expr {($high - $low) / double($count)}]
    set left [expr {max($low, [lindex $best 0] - $step)}]
    set right [expr {min($high, [lindex $best 0] + $step)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set inner_left [expr {$right - $golden * ($right - $left)}]
        set inner_right [expr {$left + $golden * ($right - $left)}]
        if {[shift_error $curve $inner_left] <= [shift_error $curve $inner_right]} {
            set right $inner_right
        } else {
            set left $inner_left
        }
    }
    set shift [expr {($left + $right) / 2.0}]

    # Refuse a best shift that the model's range cut short
    if {$shift - $low < $step || $high - $shift < $step} {
        error [format "the best shift of %.3f dB lies at the edge of what the model's steps cover (%.3f to %.3f dB)" \
            $shift $low $high]
    }
    expr {10.0 ** ($shift / 20.0)}
}

# Turn steps into input powers and compression below the first step's gain
proc params::compression {steps what} {
    if {[llength $steps] < 2} {
        error "$what has [llength $steps] compression steps, where two or more are needed"
    }
    set inputs {}
    set drops {}
    set small ""
    set previous ""
    foreach step $steps {
        if {[llength $step] != 2 || ![numeric::finite [lindex $step 0]] || ![numeric::finite [lindex $step 1]]} {
            error "$what step '$step' is not an input and an output power"
        }
        lassign $step input output
        if {$previous ne "" && $input <= $previous} {
            error [format "%s input power does not rise (%.3f then %.3f dBm)" $what $previous $input]
        }
        if {$small eq ""} {
            set small [expr {$output - $input}]
        }
        set previous $input
        lappend inputs $input
        lappend drops [expr {$small - ($output - $input)}]
    }
    list $inputs $drops
}

# Sum the squared compression error of the model shifted by some dB
proc params::shift_error {curve shift} {
    lassign $curve first chosen inputs drops
    set base [numeric::interpolate $inputs $drops [expr {$first - $shift}] "model input power"]
    set sum 0.0
    foreach point $chosen {
        lassign $point input drop
        set model [numeric::interpolate $inputs $drops [expr {$input - $shift}] "model input power"]
        set sum [expr {$sum + ($model - $base - $drop) ** 2}]
    }
    return $sum
}

# Main

proc params::main {arguments} {
    variable root
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh model/params.tcl RUN_FOLDER OUTPUT ?ISAT_FACTOR?"
    }
    lassign $arguments folder output factor
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }
    lassign [extract $folder] values report

    # Scale the soft limit when a fitted factor is given
    if {$factor ne ""} {
        set factor [numeric::positive $factor ISAT_FACTOR]
        for {set k 1} {$k <= 4} {incr k} {
            dict set values CELL${k}_ISAT [expr {$factor * [dict get $values CELL${k}_ISAT]}]
        }
        note [format "ISAT scaled by %.4f from each cell's drain current" $factor]
    }

    # Print the fitted values a cell
    for {set k 1} {$k <= 4} {incr k} {
        note [format "cell %d GIN %.4g S CIN %.4g F RIN %.4g ohm GOUT %.4g S COUT %.4g F CGD %.4g F ISAT %.4g A" \
            $k {*}[lmap name {GIN CIN RIN GOUT COUT CGD ISAT} {dict get $values CELL${k}_$name}]]
        note [format "cell %d Gm B %s A %s" $k \
            [join [lmap p {0 1 2 3} {format %.5g [dict get $values CELL${k}_GM_B$p]}]] \
            [join [lmap p {1 2 3} {format %.5g [dict get $values CELL${k}_GM_A$p]}]]]
    }

    set command [join [list tclsh model/params.tcl {*}$arguments]]
    set channel [open $output w]
    puts $channel [package $values $command $folder]
    close $channel
    step::write $output
    note "wrote $output"
    return $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    report::main params {
        params::main $::argv
    }
}
