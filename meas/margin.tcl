# Loop phase margin

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata response

report::main margin {
    lassign [report::arguments FILE 1] path

    set table [report::load $path]
    set f [wrdata::scale $table frequency]
    lassign [response::margin $f [wrdata::complex $table loop]] margin crossing gain
    list pm_deg $margin ugf_mhz [expr {$crossing / 1e6}] dc_gain_db $gain
}
