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
    set figures [list op1db_dbm $output ip1db_dbm $input gain_ss_db $gain psat_dbm [lindex $outputs end]]

    # Take the supply power at the 1 dB point as the output is taken, then the power-added efficiency
    # Pin is the available power, so the input's mismatch lowers the efficiency a little.
    set supplies [tone::supplies $list $frequency $t0 $t1]
    set supply [numeric::interpolate $inputs $supplies $input "supply power"]
    set added [expr {(10 ** ($output / 10.0) - 10 ** ($input / 10.0)) * 1e-3}]
    lappend figures supply_1db_mw [expr {$supply * 1e3}] pae_pct [expr {100.0 * $added / $supply}]
    if {$rating ne ""} {
        lappend figures {*}[swing::figures [tone::step_files $list] $inputs $outputs $t0 $t1 \
            [numeric::positive $rating RATING]]
    }
    set figures
}
