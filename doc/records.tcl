# Model records

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric wrdata response eye record

if {$argc < 5} {
    puts stderr "usage: tclsh doc/records.tcl VARIANT MODEL_RUNS PRBS_FOLDER OUTPUT CORNER ?CORNER ...? ?-- PRBS_CORNER ...? ?-- HOLD_CORNER ...?"
    exit 1
}
set corners [lassign $argv variant runs prbs output]
set groups [list {}]
foreach word $corners {
    if {$word eq "--"} {
        lappend groups {}
    } else {
        lset groups end [concat [lindex $groups end] [list $word]]
    }
}
if {[llength $groups] > 3} {
    puts stderr "records: more than three groups of corners"
    exit 1
}
lassign $groups corners transistor_corners hold_corners
set report::script records
set swings {100 250}
set bit 125e-12
set pattern [expr {127 * $bit}]
set sent [eye::prbs 7]

# Times after the step at which the held step is listed, and the step's own time
set hold_times {0.5e-9 1e-9 2e-9 5e-9 10e-9 20e-9 50e-9 100e-9 200e-9 500e-9 1e-6 2e-6}
set hold_step 1e-9

# Change of a held step's output from its level just before the step, at each listed time
proc hold_changes {path name what} {
    global hold_times hold_step
    set table [report::load $path]
    set ts [wrdata::scale $table time]
    set xs [wrdata::real $table $name]
    set before [numeric::interpolate $ts $xs [expr {$hold_step - 0.1e-9}] "$what before the step"]
    lmap after $hold_times {
        expr {[numeric::interpolate $ts $xs [expr {$hold_step + $after}] "$what after the step"] - $before}
    }
}

# Least and greatest of a delay, its mean over frequency and its largest deviation from that mean
proc spread {f values} {
    set mean [expr {[numeric::trapezoid $f $values] / ([lindex $f end] - [lindex $f 0])}]
    set worst [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value - $mean)}}]]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $mean $worst
}

proc deviation {f values} {
    format "%.0f to %.0f (%.0f)" {*}[lreplace [spread $f $values] 2 2]
}

if {[catch {
    set lines {}
    set eyes {}
    set model_eyes [dict create]
    set causes {}
    set folders {}
    foreach corner $corners {
        set folder [record::run_folder $runs model $corner]
        lappend folders $folder
        set rows [record::rows [file join $folder model_sweep.txt] 4 100]
        set f [record::column $rows 0]
        set s21 [record::column $rows 1]
        set delays [lmap value [record::column $rows 3] {expr {$value * 1e-12}}]
        puts "records: $corner sweep of [llength $rows] points read"

        # Gain, upper edge and group delay from the model's sweep
        set at [lmap x {10e6 100e6 1e9 4e9} {numeric::interpolate $f $s21 $x "model S21"}]
        set magnitudes [lmap value $s21 {expr {10 ** ($value / 20.0)}}]
        set edge [response::bandwidth $f $magnitudes 1e9 "model S21"]
        lassign [numeric::span $f 0.1e9 4e9 "group delay span"] first last
        lassign [spread [lrange $f $first $last] [lrange $delays $first $last]] low high mean ripple
        lassign [response::delay_floor $f $delays 10e-12 4e9] floor floor_mean
        lappend lines [list $corner {*}[lmap value $at {format %.2f $value}] [format %.2f [expr {$edge / 1e9}]] \
            [format %.1f [expr {$mean * 1e12}]] [format %.1f [expr {$ripple * 1e12}]] \
            [format %.2f [expr {$floor / 1e9}]] [format %.1f [expr {$floor_mean * 1e12}]]]

        # Delay with the terminations changed
        set changed [record::rows [file join $prbs delay-$corner.txt] 4 100]
        set cf [record::column $changed 0]
        lappend causes [list $corner {*}[lmap index {1 2 3} {deviation $cf [record::column $changed $index]}]]

        # Eyes after the first pattern
        foreach swing $swings {
            set path [file join $prbs prbs-$corner-$swing.dat]
            set table [report::load $path]
            set ts [wrdata::scale $table time]
            lassign [eye::measure $ts [wrdata::real $table out_v] $bit $pattern "$corner at $swing mVpp" \
                $sent 0 inverting] height phase jitter outer
            dict set model_eyes $corner $swing [list $height $jitter $outer]
            lappend eyes [list $corner $swing [format %.0f [expr {$outer * 1e3}]] [format %.0f [expr {$height * 1e3}]] \
                [format %.2f [expr {$height / $outer}]] [format %.1f [expr {$jitter * 1e12}]]]
        }
    }
    set netlist [record::netlist $folders]

    # Transistors' eyes at 100 mVpp beside the model's
    set compared {}
    set transistor_folders {}
    foreach corner $transistor_corners {
        set folder [record::run_folder $prbs prbs $corner]
        lappend transistor_folders $folder
        set table [report::load [file join $folder prbs.dat]]
        lassign [eye::measure [wrdata::scale $table time] [wrdata::real $table v(p2)] $bit $pattern \
            "transistors at $corner" $sent 0 inverting] height phase jitter outer
        if {![dict exists $model_eyes $corner 100]} {
            error "no model eye at $corner and 100 mVpp to set beside the transistors'"
        }
        lassign [dict get $model_eyes $corner 100] model_height model_jitter model_outer
        lappend compared [list $corner [format %.0f [expr {$model_outer * 1e3}]] [format %.0f [expr {$outer * 1e3}]] \
            [format %.2f [expr {$model_height / $model_outer}]] [format %.2f [expr {$height / $outer}]] \
            [format %.1f [expr {$model_jitter * 1e12}]] [format %.1f [expr {$jitter * 1e12}]]]
        puts "records: transistor eye at $corner read"
    }
    if {[llength $transistor_folders] > 0} {
        set transistor_netlist [record::netlist $transistor_folders]
    }

    # Steps held 2 us, the model's and the transistors' at each corner
    set hold_header [list {After the step (ns)}]
    set hold_columns {}
    set lifts {}
    set hold_folders {}
    foreach corner $hold_corners {
        if {$corner ni $corners} {
            error "no model run at $corner for its held step"
        }
        set folder [record::run_folder $prbs hold $corner]
        lappend hold_folders $folder
        set model [hold_changes [file join $prbs hold-model-$corner.dat] out_v "model step at $corner"]
        set transistors [hold_changes [file join $folder hold.dat] v(p2) "transistor step at $corner"]
        lappend hold_header "Model, $corner (mV)" "Transistors, $corner (mV)"
        lappend hold_columns $model $transistors
        lappend lifts [list $corner {*}[lmap changes [list $model $transistors] {
            format %.2f [expr {20.0 * log10([lindex $changes end] / [lindex $changes 1])}]
        }]]
        puts "records: held steps at $corner read"
    }
    set hold_rows {}
    for {set index 0} {$index < [llength $hold_times]} {incr index} {
        lappend hold_rows [list [format %g [expr {[lindex $hold_times $index] * 1e9}]] {*}[lmap column $hold_columns {
            format %.2f [expr {[lindex $column $index] * 1e3}]
        }]]
    }
    if {[llength $hold_folders] > 0} {
        set hold_netlist [record::netlist $hold_folders]
    }
    set conditions [lmap folder $folders corner $corners {format "%s (%s)" $corner [record::corner $folder]}]
} message]} {
    puts stderr "records: $message"
    exit 1
}

set text "Model records
=============

These records come from the real-number model, with its parameters fitted at each corner by the
model bench on $netlist. They are too long for the sign-off run, so ``make records`` makes them:

.. code-block:: none

   signoff sim signoff/reeline.toml model -D variant=$variant --corner CORNER --samples 0 --out $runs/model-CORNER
   vvp $prbs/prbs-CORNER.vvp +swing_mv=SWING +patterns=3 +record=$prbs/prbs-CORNER-SWING.dat
   vvp $prbs/delay-CORNER.vvp +record=$prbs/delay-CORNER.txt
   tclsh doc/records.tcl $variant $runs $prbs $output [join $corners]

The corners are [join $conditions {, }].

Gain and group delay
--------------------

The model's S21 is swept from 10 MHz to 20 GHz at 100 points a decade or more. The edge is the
upper -3 dB frequency from the 1 GHz value. The group delay's mean and deviation are taken over
0.1 to 4 GHz. The floor is the lowest frequency from which the delay stays within 10 ps of its own
mean up to 4 GHz.

[record::list_table {Corner {S21 10 MHz (dB)} {S21 100 MHz (dB)} {S21 1 GHz (dB)} {S21 4 GHz (dB)} \
    {Edge (GHz)} {Delay 0.1-4 GHz (ps)} {Deviation (ps)} {Floor (GHz)} {Delay above floor (ps)}} $lines]

To show what sets the delay, the model is also solved at each corner with the gate termination's
158 pF bypass made 1 uF, and then with the drain termination's 102 pF coupling made 1 uF as well
(model/reeline_delay_tb.sv). Each cell gives the least and greatest delay over 0.1 to 4 GHz and, in
parentheses, the largest deviation from its mean, all in ps.

[record::list_table {Corner {As fitted} {Gate bypass 1 uF} {Gate bypass and drain coupling 1 uF}} $causes]

The return follower's feedback is drawn for the 102 pF coupling, so with the couplings made 1 uF
it takes away gain that the coupling no longer adds, and the deviation grows instead of falling.
The couplings alone therefore no longer separate what the lines set, and the fitted figures, with
the low end flattened, are the ones that count.

Eyes at 8 Gb/s
--------------

A 2^7-1 PRBS (x^7 + x^6 + 1) at 8 Gb/s, three patterns long with raised-cosine edges of 30 ps,
drives the model as the incident wave of a 50 ohm source. The input is held at the pattern's mean
before the first edge, so that the terminations' couplings start settled. The eye is read on the
output after the first pattern. The swing is peak to peak at the input and at the output (outer).
The output is aligned to the sent bits by correlation, and the height is the least sent one less
the highest sent zero at the best sampling phase, with the amplifier's inversion taken into
account, so a closed eye reads negative. The jitter is the peak-to-peak spread of the crossings,
all of it deterministic because the model has no noise. The larger swing is near the input 1 dB
point at 1 GHz. The soft limit is fitted at 1 GHz, where each cell sees about 25 ohm of drain line,
while long runs of equal bits see up to 50 ohm as the terminations' coupling opens, and the model
holds no drain headroom. Its outer swing at the larger input is therefore optimistic.

[record::list_table {Corner {Input (mVpp)} {Output outer (mVpp)} {Eye height (mV)} {Eye fraction} {Jitter (ps pp)}} $eyes]

Model against transistors
-------------------------

The same pattern at 100 mVpp, as a PWL source with the same edges sampled every 5 ps
(bench/prbs_source.spice), drives the whole amplifier on $transistor_netlist through the bench's
50 ohm source, DC block and bias tee. The source holds the pattern's mean in the operating point.
Each run takes about 15 s of ngspice on one thread:

.. code-block:: none

   signoff sim bench/records.toml prbs -D variant=$variant --corner CORNER --samples 0 --out $prbs/prbs-CORNER

[record::list_table {Corner {Model outer (mVpp)} {Transistors outer (mVpp)} {Model eye fraction} \
    {Transistors eye fraction} {Model jitter (ps pp)} {Transistors jitter (ps pp)}} $compared]
"

if {[llength $hold_corners] > 0} {
    append text "
Step held 2 us
--------------

The incident wave steps from -5 to +5 mV through the 50 ohm source, with the same raised-cosine
edge of 30 ps, and is held for 2 us. The step is small to keep the drains in their headroom. Even
so, the return follower's output reaches its sink's limit of about 150 uA on the transistors, so
their output grows while the linear model's holds, until the feedback's own 25 pF block opens
near a microsecond. The model starts at the
lower level held for ever (model/reeline_hold_tb.sv). The transistors' deck (bench/hold.sp) runs
the whole amplifier on $hold_netlist with coupling parts of 100 uF and 100 mH,
which droop by under 0.1% over the 2 us, so that the amplifier alone sets the low end. Each entry is the output's change
from its level just before the step, and the lift compares the change at 2 us with that at 1 ns.
The transistor run takes about a minute of ngspice and the model about 3.5 minutes of Icarus:

.. code-block:: none

   signoff sim bench/records.toml hold -D variant=$variant --corner CORNER --samples 0 --out $prbs/hold-CORNER
   vvp $prbs/hold-model-CORNER.vvp +record=$prbs/hold-model-CORNER.dat

[record::list_table $hold_header $hold_rows]

[record::list_table {Corner {Model lift, 1 ns to 2 us (dB)} {Transistors lift, 1 ns to 2 us (dB)}} $lifts]
"
}

record::write $output doc/records.tcl "$runs and $prbs (make records)" $text
puts "records: wrote $output"
