# Bias headroom

source [file join [file dirname [file normalize [info script]]] report.tcl]
report::use numeric wrdata

# List the transistors of a netlist by instance name
proc transistors {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s.*\ysky130_fd_pr__[np]fet_} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path: holds no transistor"
    }
    return $names
}

# Find the least Vds - Vdsat in mV, the first device on a tie
proc least_margin {table} {
    set least ""
    foreach name [wrdata::names $table] {
        if {![regexp -nocase {^vds_(.+)$} $name -> device]} {
            continue
        }
        set vds [lindex [wrdata::real $table $name] 0]
        set vdsat [lindex [wrdata::real $table vdsat_$device] 0]
        set margin [expr {1000.0 * ($vds - $vdsat)}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $device]
        }
    }
    if {$least eq ""} {
        error "[dict get $table path]: holds no vds_ vector"
    }
    return $least
}

report::main headroom {
    lassign [report::arguments "FILE NETLIST SKIPPED" 3] path netlist skipped

    set table [report::load $path 1]

    # Check that every transistor but the skipped ones was recorded
    set devices [transistors $netlist]
    set skipped [split $skipped ,]
    foreach device $skipped {
        if {[lsearch -nocase $devices $device] < 0} {
            error "skipped device $device is not a transistor of [file tail $netlist]"
        }
    }
    foreach device $devices {
        if {[lsearch -nocase $skipped $device] >= 0} {
            continue
        }
        if {[catch {wrdata::find $table vds_$device}]} {
            error "$path: no vds_$device, though $device is a transistor of [file tail $netlist]"
        }
    }

    # Name the device as the netlist spells it
    lassign [least_margin $table] margin device
    set index [lsearch -nocase $devices $device]
    if {$index >= 0} {
        set device [lindex $devices $index]
    }
    report::note "least Vds - Vdsat is at $device"
    list headroom_mv $margin
}
