# Output 1 dB compression from stepped transients

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata tone

report::main p1db {
    lassign [report::arguments "LIST FREQ T0 T1" 4] list frequency t0 t1
    set frequency [numeric::positive $frequency FREQ]
    set t0 [numeric::number $t0 T0]
    set t1 [numeric::number $t1 T1]

    # Read the step files named in the list, relative to its folder
    if {![file isfile $list]} {
        error "$list: no such file"
    }
    set channel [open $list r]
    set names [lmap line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    close $channel
    if {[llength $names] < 2} {
        error "$list names [llength $names] step files where two or more are needed"
    }

    # Measure each step
    set inputs {}
    set outputs {}
    set step 0
    foreach name $names {
        set table [report::load [file join [file dirname $list] $name]]
        lassign [tone::amplitudes $table $frequency $t0 $t1] source output
        lassign [tone::powers $source $output $name] input delivered
        report::note [format "step %d in %.2f dBm out %.2f dBm gain %.3f dB" \
            $step $input $delivered [expr {$delivered - $input}]]
        lappend inputs $input
        lappend outputs $delivered
        incr step
    }

    lassign [tone::compression $inputs $outputs] output input gain
    list op1db_dbm $output ip1db_dbm $input gain_ss_db $gain
}
