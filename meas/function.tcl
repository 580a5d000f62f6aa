# Tone gain from a transient

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata tone

report::main function {
    lassign [report::arguments "FILE FREQ T0 T1" 4] path frequency t0 t1
    set frequency [numeric::positive $frequency FREQ]
    set t0 [numeric::number $t0 T0]
    set t1 [numeric::number $t1 T1]

    set table [report::load $path]
    lassign [tone::amplitudes $table $frequency $t0 $t1] source output
    list \
        gain_db [tone::gain $source $output [file tail $path]] \
        src_amplitude_mv [expr {$source * 1e3}] \
        p2_amplitude_mv [expr {$output * 1e3}]
}
