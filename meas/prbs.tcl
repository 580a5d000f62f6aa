# Eye opening and deterministic jitter of a PRBS record

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata eye

report::main prbs {
    lassign [report::arguments "FILE NAME PERIOD T0 ORDER START inverting|non-inverting" 7] \
        path name period t0 order start polarity
    set period [numeric::positive $period PERIOD]
    set t0 [numeric::number $t0 T0]
    set start [numeric::number $start START]
    eye::sign $polarity
    set sent [eye::prbs $order]
    set table [report::load $path]
    set ts [wrdata::scale $table time]
    set xs [wrdata::real $table $name]
    lassign [eye::measure $ts $xs $period $t0 $name $sent $start $polarity] \
        height phase jitter swing threshold count delay bits correlation
    report::note [format "%d crossings of %.4g mV, outer swing %.4g mV, %d bits of 2^%d-1 %s, delay %.1f ps, correlation %.3f" \
        $count [expr {$threshold * 1e3}] [expr {$swing * 1e3}] $bits $order $polarity [expr {$delay * 1e12}] $correlation]
    list eye_height_mv [expr {$height * 1e3}] eye_fraction [expr {$height / $swing}] \
        eye_phase_ps [expr {$phase * 1e12}] dj_pp_ps [expr {$jitter * 1e12}]
}
