# Settling time

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata waveform

report::main settle {
    lassign [report::arguments "FILE COLUMN T0" 3] path column t0
    set t0 [numeric::number $t0 T0]

    set table [report::load $path]
    set ts [wrdata::scale $table time]
    set xs [wrdata::real $table $column]
    set time [waveform::settle $ts $xs $t0 $column]
    list settle_us [expr {$time * 1e6}] peak_ratio [waveform::peak_ratio $ts $xs $t0 $column]
}
