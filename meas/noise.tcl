# Noise figure at 1 GHz

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata response

report::main noise {
    lassign [report::arguments "FILE RS" 2] path resistance
    set resistance [numeric::positive $resistance RS]

    # Allow a single row, because a .noise run at 1 GHz alone is enough
    set table [report::load $path 1]
    set f [wrdata::scale $table frequency]
    set inoise [wrdata::real $table inoise_spectrum]
    list nf_1g_db [response::noise_figure $f $inoise $resistance 1e9]
}
