# Ringing after kicks

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata waveform

report::main ring {
    set kicks [lassign [report::arguments "FILE KICK ?KICK ...?" 2 any] path]
    set kicks [lmap kick $kicks {numeric::number $kick KICK}]

    set table [report::load $path]
    lassign [waveform::ring $table $kicks] swing index name kick
    report::note [format "largest ring %.4g mVpp at %s (node %d) after the kick at %g ns" \
        [expr {$swing * 1e3}] $name $index [expr {$kick * 1e9}]]
    list ring_mvpp [expr {$swing * 1e3}] ring_node $index ring_kick_ns [expr {$kick * 1e9}]
}
