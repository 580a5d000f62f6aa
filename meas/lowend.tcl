# Low-end figures

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata twoport

namespace eval lowend {}

# Take S21 in dB from the forward sweep, the load seeing S21 / 2
proc lowend::levels {table} {
    set frequency [wrdata::scale $table frequency]
    set s21 [lmap v [wrdata::complex $table v(p2)] {cx::scale $v 2.0}]
    list $frequency [twoport::levels $s21 S21 $frequency]
}

# Measure the lift of S21 from 1 to 100 MHz over its 100 MHz value, its sag below it, and its level at 1 MHz
proc lowend::figures {table} {
    lassign [levels $table] frequency level
    set reference [numeric::interpolate $frequency $level 100e6 "S21 reference frequency"]
    lassign [numeric::segment $frequency $level 1e6 100e6 "low-end band"] band values
    set high [numeric::greatest $values]
    set low [numeric::least $values]
    list \
        lift_db [expr {[lindex $values $high] - $reference}] \
        lift_mhz [expr {[lindex $band $high] / 1e6}] \
        sag_db [expr {$reference - [lindex $values $low]}] \
        sag_mhz [expr {[lindex $band $low] / 1e6}] \
        s21_1m_db [numeric::interpolate $frequency $level 1e6 "S21 at 1 MHz"] \
        s21_100m_db $reference
}

report::main lowend {
    lassign [report::arguments "SWEEP" 1] sweep
    lowend::figures [report::load $sweep]
}
