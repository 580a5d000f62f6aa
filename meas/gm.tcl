# Peaked and plain cell transconductance

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata response

report::main gm {
    lassign [report::arguments FILE 1] path
    response::gm_figures [report::load $path]
}
