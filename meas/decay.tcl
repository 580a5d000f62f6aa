# Ring decay after kicks

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata waveform

report::main decay {
    set pairs [lassign [report::arguments "FILE NODE KICK ?NODE KICK ...?" 3 any] path]
    if {[llength $pairs] % 2 != 0} {
        error "each node needs its kick time"
    }
    set table [report::load $path]
    set ts [wrdata::scale $table time]

    # Measure each node after the kick into its own cell, 0.2 to 2 ns
    set figures {}
    set slowest ""
    foreach {node kick} $pairs {
        set kick [numeric::number $kick KICK]
        set label [regsub {^.*\.} [regsub {^v\((.*)\)$} $node {\1}] ""]
        if {![regexp {^\w+$} $label]} {
            error "node '$node' gives no usable figure name"
        }
        set what [format "%s after the kick at %g s" $node $kick]
        lassign [waveform::decay $ts [wrdata::real $table $node] \
            [expr {$kick + 0.2e-9}] [expr {$kick + 2e-9}] $what] tau frequency q
        report::note [format "%s decays in %.4g ps at %.4g GHz, Q %.3g" $node [expr {$tau * 1e12}] \
            [expr {$frequency * 1e-9}] $q]
        lappend figures tau_${label}_ps [expr {$tau * 1e12}] q_$label $q
        if {$slowest eq "" || $tau > [lindex $slowest 0]} {
            set slowest [list $tau $frequency $q [expr {[llength $figures] / 4}]]
        }
    }

    # Report the slowest with the position of its node in the list
    lassign $slowest tau frequency q index
    report::note [format "slowest decay at node %d of the list" $index]
    list {*}$figures decay_tau_ps [expr {$tau * 1e12}] decay_ghz [expr {$frequency * 1e-9}] \
        decay_q $q decay_node $index
}
