# Peak voltages across the cascodes

namespace eval swing {}

# Find each cell's drain, source and gate columns of M2, named ...d1), ...xb1), ...cg1) and so on
proc swing::columns {table} {
    set found [dict create]
    foreach name [wrdata::names $table] {
        if {[regexp {[.(](d|xb|cg)(\d+)\)$} $name -> terminal cell]} {
            dict set found $cell $terminal $name
        }
    }
    if {[dict size $found] == 0} {
        error "[file tail [dict get $table path]]: holds no M2 drain, source or gate vector"
    }
    foreach cell [dict keys $found] {
        foreach terminal {d xb cg} {
            if {![dict exists $found $cell $terminal]} {
                error [format "%s: cell %s has no %s vector" [file tail [dict get $table path]] $cell $terminal]
            }
        }
    }
    return $found
}

# Return the peak Vds and Vdg of each cell's M2 over [t0, t1], as cell {vds vdg}
proc swing::peaks {table t0 t1} {
    set ts [wrdata::scale $table time]
    set what [file tail [dict get $table path]]
    numeric::within $ts $t0 "$what swing start"
    numeric::within $ts $t1 "$what swing end"
    set peaks [dict create]
    dict for {cell names} [columns $table] {
        set drain [wrdata::real $table [dict get $names d]]
        set source [wrdata::real $table [dict get $names xb]]
        set gate [wrdata::real $table [dict get $names cg]]
        set vds ""
        set vdg ""
        foreach t $ts d $drain s $source g $gate {
            if {$t < $t0 || $t > $t1} {
                continue
            }
            if {$vds eq "" || $d - $s > $vds} {
                set vds [expr {$d - $s}]
            }
            if {$vdg eq "" || $d - $g > $vdg} {
                set vdg [expr {$d - $g}]
            }
        }
        dict set peaks $cell [list $vds $vdg]
    }
    return [lsort -stride 2 -integer -index 0 $peaks]
}

# Largest of every M2's peak Vds and Vdg
proc swing::worst {peaks} {
    set worst ""
    dict for {cell pair} $peaks {
        foreach value $pair {
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
    }
    return $worst
}

# Input power at which the worst peak first reaches the rating, interpolated between steps, or ""
proc swing::safe_input {inputs worsts rating} {
    if {[lindex $worsts 0] > $rating} {
        error [format "M2 passes %.3f V at the first step already (%.3f V)" $rating [lindex $worsts 0]]
    }
    for {set i 1} {$i < [llength $worsts]} {incr i} {
        set after [lindex $worsts $i]
        if {$after > $rating} {
            set before [lindex $worsts $i-1]
            set u [expr {($rating - $before) / ($after - $before)}]
            return [expr {[lindex $inputs $i-1] + $u * ([lindex $inputs $i] - [lindex $inputs $i-1])}]
        }
    }
    return ""
}

# Gather each M2's peaks at the step past the 1 dB point and at the top step, and the input power
# at which the worst peak reaches the rating
proc swing::figures {paths inputs outputs t0 t1 rating} {
    set figures {}
    set worsts {}
    set all {}
    foreach path $paths {
        set peaks [swing::peaks [wrdata::load $path] $t0 $t1]
        lappend all $peaks
        lappend worsts [swing::worst $peaks]
    }

    # Report the step past the 1 dB point and the top step
    set small [expr {[lindex $outputs 0] - [lindex $inputs 0]}]
    set compressed ""
    for {set i 0} {$i < [llength $inputs]} {incr i} {
        if {$small - ([lindex $outputs $i] - [lindex $inputs $i]) >= 1.0} {
            set compressed $i
            break
        }
    }
    if {$compressed eq ""} {
        error "no step is compressed by 1 dB"
    }
    foreach {label step} [list 1db $compressed top [expr {[llength $inputs] - 1}]] {
        report::note [format "%s step: %.2f dBm in" $label [lindex $inputs $step]]
        dict for {cell pair} [lindex $all $step] {
            lassign $pair vds vdg
            lappend figures vds_m2_${cell}_${label}_v $vds vdg_m2_${cell}_${label}_v $vdg
        }
    }
    lappend figures vds_vdg_1db_v [lindex $worsts $compressed] vds_vdg_top_v [lindex $worsts end]

    # Find the input power at which M2 reaches its rating
    set safe [swing::safe_input $inputs $worsts $rating]
    if {$safe eq ""} {
        report::note [format "every M2 stays within %g V up to the top step, %.2f dBm in" $rating [lindex $inputs end]]
    } else {
        lappend figures safe_pin_dbm $safe
    }
    return $figures
}
