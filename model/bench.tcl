# Reeline model against the transistors

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric wrdata tone twoport agreement eye
source [file join [file dirname [file normalize [info script]]] cells.tcl]
source [file join [file dirname [file normalize [info script]]] testbench.tcl]

namespace eval bench {
    variable root $cells::root

    # Band of the S21 comparison, and the PRBS whose eye the bench reads
    variable band {0.1e9 5e9}
    variable bit 125e-12
    variable order 7
    variable patterns 3
    variable swing_mv 100

    # Long pattern, one whole period after the hold at its mean and a few bits more for the delay
    # It is recorded every 5 ps, which keeps its record near 40 MB.
    variable long_order 15
    variable long_extra_bits 40
    variable long_stride 5
}

# Largest |S21| difference between the model's sweep and the transistors' over the band
proc bench::band_error {folder} {
    variable band
    set matrix [twoport::matrix [report::load [file join $folder sparam_fwd.dat]] \
        [report::load [file join $folder sparam_rev.dat]]]
    set f [dict get $matrix frequency]
    set transistor_db [twoport::levels [dict get $matrix s21] "transistor S21" $f]
    set rows [record::rows [file join $folder model_sweep.txt] 4 100]
    agreement::band $f $transistor_db [record::column $rows 0] [record::column $rows 1] {*}$band
}

# Compile the PRBS testbench against the corner's package
proc bench::prbs_image {folder package} {
    variable root
    set image [file join $folder prbs.vvp]
    if {[catch {exec iverilog -g2012 -o $image $package [file join $root model reeline_model.sv] \
            [file join $root model reeline_prbs_tb.sv] 2>@1} message]} {
        error "iverilog failed on the PRBS testbench: $message"
    }
    return $image
}

# Run a PRBS through the model and read its eye from t0 on
proc bench::model_eye {folder image order tag t0 args} {
    variable bit
    variable swing_mv
    set record [file join $folder $tag.dat]
    set log [file join $folder $tag.log]
    set start [clock milliseconds]
    if {[catch {exec vvp -n $image +swing_mv=$swing_mv +order=$order +record=$record {*}$args \
            > $log 2>@1} message]} {
        error "the PRBS testbench failed ($message), see $log"
    }
    cells::note [format "model PRBS 2^%d-1 ran in %.1f s" $order [expr {([clock milliseconds] - $start) / 1000.0}]]
    set start [clock milliseconds]
    set table [report::load $record]
    set eye [eye::measure [wrdata::scale $table time] [wrdata::real $table out_v] $bit $t0 \
        "model PRBS 2^$order-1 at $swing_mv mVpp" [eye::prbs $order] 0 inverting]
    cells::note [format "its eye was read in %.1f s over %d bits" [expr {([clock milliseconds] - $start) / 1000.0}] \
        [lindex $eye 7]]
    return $eye
}

# Write a whole-amplifier bench deck that reads the corner's header and the sign-off netlist
proc bench::deck {folder name header netlist} {
    variable root
    set text [record::read_text [file join $root bench $name.sp]]
    set lines [split $text \n]
    set top "\$ROOT/netlist/reeline.spice"
    if {[string first $top $text] < 0} {
        error "bench/$name.sp does not include $top"
    }
    set body [string map [list $top [file join $folder reeline_top.spice] \$ROOT $root] \
        [join [lrange $lines 1 end] \n]]
    cells::write [file join $folder $name.sp] \
        [join [list [lindex $lines 0] ".include $header" ".include $netlist" $body] \n]
}

# Read the figures that a measurement script prints
proc bench::measure {name args} {
    set run [report::invoke $name {*}$args]
    if {[dict get $run status] != 0} {
        error "meas/$name.tcl failed: [dict get $run errors]"
    }
    dict get $run figures
}

proc bench::main {} {
    variable root
    variable bit
    variable order
    variable patterns
    variable long_order
    variable long_extra_bits
    variable long_stride
    set folder [cells::environment SIGNOFF_DIR]
    set header [cells::environment SIGNOFF_HEADER]
    set netlist [cells::environment SIGNOFF_NETLIST]

    # Fit the cells and passives, with each ISAT at its cell's drain current
    cells::main
    set package [file join $folder reeline_params.sv]
    file rename -force $package [file join $folder reeline_params_reference.sv]

    # Run the whole amplifier on transistors
    cells::top $folder
    deck $folder sparam $header $netlist
    cells::simulate $folder sparam.sp {sparam_fwd.dat sparam_rev.dat}
    set sparam [measure sparam [file join $folder sparam_fwd.dat] [file join $folder sparam_rev.dat]]
    set transistor_db [dict get $sparam s21_1g_db]
    deck $folder p1db $header $netlist
    cells::simulate $folder p1db.sp {p1db_steps.txt}
    lassign [tone::steps [file join $folder p1db_steps.txt] 1e9 10e-9 20e-9] inputs outputs
    lassign [tone::compression $inputs $outputs] transistor_op1db
    set transistor_steps [lmap input $inputs output $outputs {list $input $output}]

    # Fit the soft limit, then write the corner's package
    lassign [testbench::run $folder [file join $folder reeline_params_reference.sv] reference \
        +gain_steps=[file join $folder model_steps.txt]] passed
    report::note "model testbench at the reference ISAT: $passed passed, 0 failed"
    set factor [params::isat_factor $transistor_steps [record::rows [file join $folder model_steps.txt] 2 2]]
    report::note [format "ISAT factor %.4f" $factor]
    set relative [cells::relative $folder]
    if {[catch {exec [info nameofexecutable] [file join $root model params.tcl] $relative \
            [file join $relative reeline_params.sv] $factor > [file join $folder params_final.log] 2>@1} message]} {
        error "params.tcl failed with the ISAT factor: $message"
    }
    lassign [testbench::run $folder $package corner +sweep=[file join $folder model_sweep.txt]] passed model
    report::note "model testbench at the fitted ISAT: $passed passed, 0 failed"
    foreach name {s21_model_db gd_ripple_ps op1db_model_dbm} {
        if {![dict exists $model $name]} {
            error "the model's testbench printed no $name"
        }
    }

    # Compare the sweeps and read the model's eye
    lassign [band_error $folder] band_error band_at
    report::note [format "largest S21 difference %.3f dB at %.3f GHz" $band_error [expr {$band_at / 1e9}]]
    set image [prbs_image $folder $package]
    lassign [model_eye $folder $image $order prbs_model [expr {((1 << $order) - 1) * $bit}] \
        +patterns=$patterns] height phase jitter outer
    report::note [format "model eye %.1f mV of %.1f mV outer swing" [expr {$height * 1e3}] [expr {$outer * 1e3}]]

    # Read the long pattern's eye over one whole period
    set long_bits [expr {(1 << $long_order) - 1}]
    lassign [model_eye $folder $image $long_order prbs_long_model [expr {$long_stride * 1e-12}] \
        +bits=[expr {$long_bits + $long_extra_bits}] \
        +stride=$long_stride] long_height long_phase long_jitter long_outer - - - long_count
    if {$long_count < $long_bits} {
        error "the long pattern's eye holds $long_count bits, short of its period of $long_bits"
    }
    report::note [format "model long-pattern eye %.1f mV of %.1f mV outer swing" [expr {$long_height * 1e3}] \
        [expr {$long_outer * 1e3}]]

    list s21_model_db [dict get $model s21_model_db] s21_transistor_db $transistor_db \
        s21_error_db [expr {abs([dict get $model s21_model_db] - $transistor_db)}] \
        s21_error_band_db [expr {abs($band_error)}] \
        eye_fraction [expr {$height / $outer}] eye_jitter_ps [expr {$jitter * 1e12}] \
        eye_long_fraction [expr {$long_height / $long_outer}] eye_long_jitter_ps [expr {$long_jitter * 1e12}] \
        gd_ripple_ps [dict get $model gd_ripple_ps] \
        op1db_model_dbm [dict get $model op1db_model_dbm] op1db_transistor_dbm $transistor_op1db \
        isat_factor $factor
}

report::main bench {
    bench::main
}
