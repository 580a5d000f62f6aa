# Plot data

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric wrdata twoport response tone record eye

# Write blocks of rows for gnuplot, two blank lines between blocks
proc write_blocks {path blocks} {
    set lines {}
    foreach {comment rows} $blocks {
        lappend lines "# $comment"
        foreach row $rows {
            lappend lines [join [lmap value $row {format %.6g $value}] " "]
        }
        lappend lines "" ""
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# S21, S11 and S22 in dB against frequency in GHz
proc sparam {folder} {
    set matrix [twoport::matrix [report::load [file join $folder sparam_fwd.dat]] \
        [report::load [file join $folder sparam_rev.dat]]]
    set f [dict get $matrix frequency]
    set levels [lmap port {s21 s11 s22} {twoport::levels [dict get $matrix $port] $port $f}]
    lassign [twoport::delays $matrix [lindex $f 0] [lindex $f end]] middles delays
    lmap x $f s21 [lindex $levels 0] s11 [lindex $levels 1] s22 [lindex $levels 2] {
        set delay [expr {1e12 * [numeric::interpolate $middles $delays \
            [expr {min(max($x, [lindex $middles 0]), [lindex $middles end])}] "group delay"]}]
        list [expr {$x / 1e9}] $s21 $s11 $s22 $delay
    }
}

# S21 in dB against frequency in GHz from the low-end bench, the load seeing S21 / 2
proc lowend {folder} {
    set table [report::load [file join $folder lowend.dat]]
    set f [wrdata::scale $table frequency]
    set s21 [lmap v [wrdata::complex $table v(p2)] {cx::scale $v 2.0}]
    lmap x $f y [twoport::levels $s21 S21 $f] {
        list [expr {$x / 1e9}] $y
    }
}

# Noise figure in dB against frequency in GHz
proc noise {folder} {
    set table [report::load [file join $folder noise.dat] 1]
    set f [wrdata::scale $table frequency]
    set inoise [wrdata::real $table inoise_spectrum]
    lmap x $f {
        list [expr {$x / 1e9}] [response::noise_figure $f $inoise 50.0 $x]
    }
}

# Output power against available input power at 1 GHz, with the 1 dB point
# The window is the one that the p1db bench's post step reads.
proc p1db {folder} {
    lassign [tone::steps [file join $folder p1db_steps.txt] 1e9 10e-9 20e-9] inputs outputs
    lassign [tone::compression $inputs $outputs] output input gain
    list [lmap x $inputs y $outputs {list $x $y}] [list $input $output $gain]
}

# Peaked and plain Gm in mS, and the plain cascode's phase with and without its fitted delay
proc gm {folder} {
    set table [report::load [file join $folder gm.dat]]
    set f [wrdata::scale $table frequency]
    set peaked [wrdata::complex $table gm_peaked]
    set plain [wrdata::complex $table gm_plain]
    lassign [response::pole $f $plain 0.1e9 20e9 gm_plain] pole delay rms
    report::note [format "plain cascode pole %.2f GHz, delay %.2f ps, %.3f degrees rms" \
        [expr {$pole / 1e9}] [expr {$delay * 1e12}] $rms]
    set pi [expr {acos(-1.0)}]
    set phase [numeric::unwrap [lmap z $plain {cx::arg $z}]]
    set rows [lmap x $f a $peaked b $plain p $phase {
        set degrees [expr {$p * 180.0 / $pi}]
        list [expr {$x / 1e9}] [expr {[cx::abs $a] * 1e3}] [expr {[cx::abs $b] * 1e3}] \
            $degrees [expr {$degrees + 360.0 * $x * $delay}]
    }]
    list $rows [list [expr {$pole / 1e9}] -45 [expr {$delay * 1e12}]]
}

# The model's S21 over the transistors', both in dB, and their difference, from one model bench run
proc model {folder} {
    set matrix [twoport::matrix [report::load [file join $folder sparam_fwd.dat]] \
        [report::load [file join $folder sparam_rev.dat]]]
    set f [dict get $matrix frequency]
    set transistors [twoport::levels [dict get $matrix s21] s21 $f]
    set sweep [record::rows [file join $folder model_sweep.txt] 4 100]
    set model_f [record::column $sweep 0]
    set model_db [record::column $sweep 1]
    lmap x $f y $transistors {
        set m [numeric::interpolate $model_f $model_db $x "model S21"]
        list [expr {$x / 1e9}] $m $y [expr {$m - $y}]
    }
}

# The model's PRBS output over its second pattern, folded into two bits centred on the eye, in ps
# and mV, a blank row between traces
proc eye {folder} {
    set bit 125e-12
    set table [report::load [file join $folder prbs_model.dat]]
    set ts [wrdata::scale $table time]
    set xs [wrdata::real $table out_v]
    lassign [eye::measure $ts $xs $bit [expr {127 * $bit}] "model PRBS" [eye::prbs 7] 0 inverting] height phase
    set rows {}
    set previous ""
    foreach t $ts x $xs {
        if {$t < 127 * $bit || $t >= 2 * 127 * $bit} {
            continue
        }
        set folded [expr {fmod($t - $phase + $bit, 2 * $bit)}]
        if {$previous ne "" && $folded < $previous} {
            lappend rows {}
        }
        lappend rows [list [expr {$folded * 1e12}] [expr {$x * 1e3}]]
        set previous $folded
    }
    return $rows
}

if {$argc < 4} {
    puts stderr "usage: tclsh doc/plots.tcl sparam|lowend|noise|p1db|gm|model|eye RUNS OUTPUT CORNER ..."
    exit 1
}
set corners [lassign $argv kind runs output]
set report::script plots

if {[catch {
    if {$kind ni {sparam lowend noise p1db gm model eye}} {
        error "no plot of kind '$kind'"
    }

    # Read each corner's run, which must be on the extracted core
    set blocks {}
    set marks {}
    set folders {}
    foreach corner $corners {
        set folder [record::run_folder $runs [expr {$kind eq "eye" ? "model" : $kind}] $corner]
        lappend folders $folder
        set data [$kind $folder]
        if {$kind in {p1db gm}} {
            lassign $data data mark
            lappend marks $mark
        }
        lappend blocks "$kind at [record::corner $folder]" $data
        puts "plots: $kind at $corner read"
    }
    set netlist [record::netlist $folders]
    if {$netlist ne "the extracted core"} {
        error "the runs are on $netlist, where the plots show the extracted core"
    }

    # Put the marked points after the curves, one row a corner
    if {[llength $marks] > 0} {
        lappend blocks "marked points, one a corner" $marks
    }
    write_blocks $output $blocks
} message]} {
    puts stderr "plots: $message"
    exit 1
}
puts "plots: wrote $output"
