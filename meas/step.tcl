# Step overshoot

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata waveform

report::main step {
    lassign [report::arguments "FILE COLUMN TSTEP" 3] path column tstep
    set tstep [numeric::number $tstep TSTEP]

    set table [report::load $path]
    set ts [wrdata::scale $table time]
    list overshoot_pct [waveform::overshoot $ts [wrdata::real $table $column] $tstep $column]
}
