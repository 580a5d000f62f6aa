# ngspice wrdata files

namespace eval wrdata {}

# Read a file written after wr_singlescale and wr_vecnames
proc wrdata::load {path {least 2}} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be opened ($channel)"
    }
    set text [::read $channel]
    close $channel
    set lines [split $text \n]
    if {[string trim $text] eq ""} {
        error "$path: the file is empty"
    }

    # Parse the header of vector names
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[numeric::finite [lindex $header 0]]} {
        error "$path: line 1 is not a header of vector names (set wr_vecnames before wrdata)"
    }
    if {[llength $header] < 2} {
        error "$path: the header names no vector beside its scale '[lindex $header 0]'"
    }
    set vectors [dict create]
    set order {}
    set column 1
    while {$column < [llength $header]} {
        set name [lindex $header $column]
        if {[dict exists $vectors $name] || $name eq [lindex $header 0]} {
            error "$path: the header names '$name' more than once or apart"
        }
        set width 1
        if {[lindex $header $column+1] eq $name} {
            set width 2
        }
        dict set vectors $name [list $column $width]
        lappend order $name
        incr column $width
    }
    set count [llength $header]

    # Screen the data block for stray characters and for leading zeros, which Tcl reads as octal
    set body [lrange $lines 1 end]
    set block [join $body \n]
    if {[regexp -indices {[^-0-9eE.+ \t\r\n]|(?:^|\s)[-+]?0[0-9]} $block at]} {
        set number [expr {[regexp -all \n [string range $block 0 [lindex $at 1]]] + 2}]
        bad_field $path $lines $number
    }

    # Check the field count of every row
    set rows 0
    set number 1
    foreach line $body {
        incr number
        set width [llength $line]
        if {$width == $count} {
            incr rows
        } elseif {$width != 0} {
            error "$path: line $number has $width fields where the header has $count"
        }
    }
    if {$rows == 0} {
        error "$path: no data rows below the header"
    }
    if {$rows < $least} {
        error "$path: holds only $rows of the $least data rows needed"
    }

    # Convert every field, and look for the culprit only when that fails
    set largest $numeric::largest
    if {[catch {lmap field $block {
        set value [expr {double($field)}]
        if {abs($value) > $largest} {
            error "out of range"
        }
        set value
    }} flat]} {
        set number 1
        foreach line $body {
            incr number
            foreach field $line {
                if {[catch {expr {double($field)}} value] || abs($value) > $largest} {
                    bad_field $path $lines $number
                }
            }
        }
        error "$path: the data cannot be read ($flat)"
    }

    # Split the rows into columns with a compiled lambda, because lmap with a generated body runs several times slower
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names value$index
    }
    set columns {}
    for {set index 0} {$index < $count} {incr index} {
        lappend columns [apply [list {flat} "lmap {$names} \$flat {set value$index}"] $flat]
    }

    # Check that the scale rises, and keep the last of any repeated rows
    # ngspice can step across a breakpoint in less than the printed precision, which prints two rows
    # with one time.
    set scale [lindex $columns 0]
    set last [expr {[llength $scale] - 1}]
    set keep {}
    for {set row 0} {$row <= $last} {incr row} {
        set x [lindex $scale $row]
        if {$row > 0 && $x < [lindex $scale $row-1]} {
            error "$path: [lindex $header 0] does not rise at data row [expr {$row + 1}] ([lindex $scale $row-1] then $x)"
        }
        if {$row == $last || [lindex $scale $row+1] != $x} {
            lappend keep $row
        }
    }
    if {[llength $keep] < [llength $scale]} {
        set columns [lmap column $columns {lmap row $keep {lindex $column $row}}]
        set scale [lindex $columns 0]
    }

    dict create path $path scale [lindex $header 0] x $scale order $order \
        vectors $vectors columns $columns
}

# Name the first field of a line that is not a plain decimal number
proc wrdata::bad_field {path lines number} {
    foreach field [regexp -all -inline {\S+} [lindex $lines $number-1]] {
        if {![regexp $numeric::pattern $field] || [regexp {^[-+]?0[0-9]} $field] || ![numeric::finite $field]} {
            error "$path: line $number holds '$field', which is not a number"
        }
    }
    error "$path: line $number cannot be read"
}

# Find a vector by name, ignoring case
proc wrdata::find {table name} {
    foreach candidate [dict get $table order] {
        if {[string equal -nocase $candidate $name]} {
            return $candidate
        }
    }
    error "[dict get $table path]: no vector '$name' (it holds [join [dict get $table order] {, }])"
}

# Return the scale after checking its name
proc wrdata::scale {table expected} {
    if {![string equal -nocase [dict get $table scale] $expected]} {
        error "[dict get $table path]: the scale is '[dict get $table scale]' where '$expected' is needed"
    }
    dict get $table x
}

proc wrdata::names {table} {
    dict get $table order
}

proc wrdata::is_complex {table name} {
    set name [find $table $name]
    expr {[lindex [dict get $table vectors $name] 1] == 2}
}

proc wrdata::real {table name} {
    set name [find $table $name]
    lassign [dict get $table vectors $name] column width
    if {$width != 1} {
        error "[dict get $table path]: '$name' is complex where a real vector is needed"
    }
    lindex [dict get $table columns] $column
}

proc wrdata::complex {table name} {
    set name [find $table $name]
    lassign [dict get $table vectors $name] column width
    if {$width != 2} {
        error "[dict get $table path]: '$name' is real where a complex vector is needed"
    }
    set columns [dict get $table columns]
    set values {}
    foreach re [lindex $columns $column] im [lindex $columns $column+1] {
        lappend values [list $re $im]
    }
    return $values
}

# Take the magnitude of a real or complex vector
proc wrdata::magnitude {table name} {
    set values {}
    if {[is_complex $table $name]} {
        foreach z [complex $table $name] {
            lappend values [cx::abs $z]
        }
    } else {
        foreach x [real $table $name] {
            lappend values [expr {abs($x)}]
        }
    }
    return $values
}

# Write vectors in the same layout, a list of {re im} pairs making a complex vector
proc wrdata::write {path scale xs args} {
    set header [list $scale]
    set columns [list $xs]
    foreach {name values} $args {
        if {[llength $values] != [llength $xs]} {
            error "wrdata::write: '$name' has [llength $values] values for [llength $xs] points"
        }
        if {[llength [lindex $values 0]] == 2} {
            lappend header $name $name
            set re {}
            set im {}
            foreach z $values {
                lappend re [lindex $z 0]
                lappend im [lindex $z 1]
            }
            lappend columns $re $im
        } else {
            lappend header $name
            lappend columns $values
        }
    }
    set channel [open $path w]
    puts $channel [join [lmap name $header {format " %-16s" $name}] ""]
    for {set row 0} {$row < [llength $xs]} {incr row} {
        set fields [lmap column $columns {lindex $column $row}]
        foreach field $fields {
            if {![numeric::finite $field]} {
                close $channel
                error "wrdata::write: '$field' at row [expr {$row + 1}] of $path is not a finite number"
            }
        }
        puts $channel [join [lmap field $fields {format " % .10e" $field}] ""]
    }
    close $channel
    return $path
}
