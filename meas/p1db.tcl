# Output 1 dB compression from stepped transients

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata tone swing

report::main p1db {
    lassign [report::arguments "LIST FREQ T0 T1 ?RATING?" 4 5] list frequency t0 t1 rating
    set frequency [numeric::positive $frequency FREQ]
    set t0 [numeric::number $t0 T0]
    set t1 [numeric::number $t1 T1]

    # Measure each step, then find the 1 dB point
    lassign [tone::steps $list $frequency $t0 $t1] inputs outputs
    lassign [tone::compression $inputs $outputs] output input gain
    set figures [list op1db_dbm $output ip1db_dbm $input gain_ss_db $gain]
    if {$rating ne ""} {
        lappend figures {*}[swing::figures [tone::step_files $list] $inputs $outputs $t0 $t1 \
            [numeric::positive $rating RATING]]
    }
    set figures
}
