# S-parameter figures

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata twoport

report::main sparam {
    lassign [report::arguments "FWD REV" 2] forward reverse
    twoport::figures [report::load $forward] [report::load $reverse]
}
