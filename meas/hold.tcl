# Step held at the output

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata

# Mean of a record from one time to another, by the trapezoid rule
proc mean_between {ts xs from to what} {
    lassign [numeric::segment $ts $xs $from $to $what] times values
    expr {[numeric::trapezoid $times $values] / ($to - $from)}
}

report::main hold {
    lassign [report::arguments "FILE NAME TSTEP" 3] path name tstep
    set tstep [numeric::number $tstep TSTEP]
    set table [report::load $path]
    set ts [wrdata::scale $table time]
    set xs [wrdata::real $table $name]
    numeric::within $ts $tstep "step time"
    if {[lindex $ts end] < $tstep + 1e-6} {
        error [format "%s ends %.4g s after the step, where 1 us or more is needed" $name \
            [expr {[lindex $ts end] - $tstep}]]
    }

    # Take the change from the level before the step, early after the lines settle and at the end
    set before [numeric::interpolate $ts $xs [expr {$tstep - 0.1e-9}] "level before the step"]
    set early [expr {[mean_between $ts $xs [expr {$tstep + 2e-9}] [expr {$tstep + 3e-9}] "early level"] - $before}]
    set end [lindex $ts end]
    set late [expr {[mean_between $ts $xs [expr {$end - 10e-9}] $end "late level"] - $before}]
    if {$early == 0.0 || $late / $early <= 0.0} {
        error [format "%s changes by %.4g mV early and %.4g mV late, not in one direction" $name \
            [expr {$early * 1e3}] [expr {$late * 1e3}]]
    }
    report::note [format "held %.3g us after the step, from %.4g mV before it" [expr {($end - $tstep) * 1e6}] \
        [expr {$before * 1e3}]]
    list hold_early_mv [expr {$early * 1e3}] hold_late_mv [expr {$late * 1e3}] \
        hold_lift_db [expr {20.0 * log10($late / $early)}]
}
