# Run records for the generated documents

package require csv

namespace eval record {}

# Accept a plain decimal number only, because Tcl would also read nan, inf and hexadecimal
proc record::is_number {text} {
    expr {[regexp $numeric::pattern $text] && [numeric::finite $text]}
}

proc record::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: the file is empty"
    }
    return $text
}

# Find the one run folder of a bench at a corner under RUNS/BENCH-CORNER, its at= suffix included
proc record::run_folder {runs bench corner} {
    set folders [glob -nocomplain -type d -directory [file join $runs $bench-$corner spec $bench] *]
    if {[llength $folders] != 1} {
        error "[file join $runs $bench-$corner]: [llength $folders] runs of $bench where one is needed"
    }
    return [lindex $folders 0]
}

# Read a table of numbers that the model's testbenches write, after its comment lines
proc record::rows {path columns least} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path: line $number holds [llength $fields] fields where $columns are expected"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path: line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least} {
        error "$path holds [llength $rows] rows where $least or more are expected"
    }
    return $rows
}

# Take one column of such a table
proc record::column {rows index} {
    lmap row $rows {lindex $row $index}
}

# Read the spec/values.csv that signoff sim leaves, one dict a row
proc record::values {path} {
    set lines [split [string trim [read_text $path]] \n]
    set header [csv::split [lindex $lines 0]]
    foreach column {row where value} {
        if {$column ni $header} {
            error "$path: the header has no column '$column' ([join $header ,])"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number has [llength $fields] fields where the header has [llength $header]"
        }
        set row [dict create]
        foreach column $header field $fields {
            dict set row $column $field
        }
        if {![is_number [dict get $row value]]} {
            error "$path: line $number holds '[dict get $row value]', which is not a number"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows below the header"
    }
    return $rows
}

# Read the spec/table.md that signoff sim leaves, one dict a row keyed by its header
proc record::table {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] < 3 || ![string match |* [lindex $lines 0]]} {
        error "$path: not a table with a header and rows"
    }
    set header [cells [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [cells $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: a row has [llength $fields] cells where the header has [llength $header]"
        }
        set row [dict create]
        foreach column $header field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    return $rows
}

# Split a table line into cells, keeping an escaped bar inside its cell
proc record::cells {line} {
    set line [string map [list \\| \x01] $line]
    lmap cell [lrange [split $line |] 1 end-1] {string map [list \x01 |] [string trim $cell]}
}

# Gather the figures that a script printed as name = number
proc record::figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![is_number $value]} {
                error "$path: $name is '$value', which is not a number"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "$path: no line of the form name = number"
    }
    return $figures
}

# Read the available input power at which M2 first reaches its range from a p1db run's post log,
# or the top step that it stays within
proc record::safe_input {folder} {
    set path [file join $folder post.log]
    set figures [figures $path]
    if {[dict exists $figures safe_pin_dbm]} {
        return [format %.1f [dict get $figures safe_pin_dbm]]
    }
    if {[regexp {stays within \S+ V up to the top step, (\S+) dBm in} [read_text $path] -> top]} {
        return "above $top (top step)"
    }
    error "$folder: the p1db bench gave no safe input power and no note of why"
}

# Find the least and the greatest of label and value pairs, the first one on a tie
proc record::extremes {pairs} {
    if {[llength $pairs] == 0} {
        error "no values to compare"
    }
    lassign [lindex $pairs 0] low_label low
    lassign [lindex $pairs 0] high_label high
    foreach pair [lrange $pairs 1 end] {
        lassign $pair label value
        if {$value < $low} {
            set low $value
            set low_label $label
        }
        if {$value > $high} {
            set high $value
            set high_label $label
        }
    }
    list $low $low_label $high $high_label
}

# Read the entries of one kind ([[spec]], [[corner]]) of a limits file
# Only name, about, figure, corners, samples and stretch are read, each on a line of its own.
proc record::entries {path kind} {
    set rows {}
    set row [dict create]
    set current ""
    foreach line [concat [split [read_text $path] \n] {[[end]]}] {
        if {[regexp {^\[{1,2}([\w.]+)\]{1,2}} $line -> next]} {
            if {$current eq $kind && [dict exists $row name]} {
                lappend rows $row
            }
            set current $next
            set row [dict create]
        } elseif {[regexp {^(name|about|figure)\s*=\s*"(.*)"\s*$} $line -> key text]} {
            dict set row $key $text
        } elseif {[regexp {^corners\s*=\s*\[(.*)\]\s*$} $line -> list]} {
            dict set row corners [string map {\" "" , ""} $list]
        } elseif {[regexp {^samples\s*=\s*(\d+)\s*$} $line -> count]} {
            dict set row samples $count
        } elseif {[regexp {^stretch\s*=\s*true\s*$} $line]} {
            dict set row stretch 1
        }
    }
    if {[llength $rows] == 0} {
        error "$path: no \[\[$kind\]\] entry with a name"
    }
    return $rows
}

# Describe a run's corner from the first line of the deck that signoff wrote, or for a command
# bench, which has no deck of signoff's, from the header that signoff wrote for it
proc record::corner {folder} {
    set path [file join $folder run.sp]
    if {![file exists $path] && [file exists [file join $folder header.spice]]} {
        return [header_corner [file join $folder header.spice]]
    }
    set first [lindex [split [read_text $path] \n] 0]
    if {![regexp {^\* run at (.+)$} $first -> words]} {
        error "$path: the first line does not say where the run was made"
    }
    return $words
}

proc record::header_corner {path} {
    set text [read_text $path]
    foreach {name pattern} {
        process {parameters_fet_(\w+)\.spice}
        res {parameters_res_(\w+)\.spice}
        cap {parameters_cap_(\w+)\.spice}
        temp {(?n)^\.temp\s+(\S+)\s*$}
        vdd {(?n)^\.param\s+vdd\s*=\s*(\S+)\s*$}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$path: no $name of the corner"
        }
        set $name $value
    }
    set words [list $process "$vdd V" "$temp C"]
    if {$res ne "nom" || $cap ne "nom"} {
        lappend words "res $res" "cap $cap"
    }
    join $words ", "
}

# Say which netlist of the core a set of runs simulated, from the cells file of each run
# signoff writes the core's line as "* reeline_core" for the schematic and adds ", extracted by"
# and the extractor for a layout. Runs of one record must agree.
proc record::netlist {folders} {
    if {[llength $folders] == 0} {
        error "no run to read the netlist of"
    }
    set kinds {}
    foreach folder $folders {
        set path [file join $folder cells.spice]
        set kind ""
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\* reeline_core(, extracted by .+)?$} $line -> extractor]} {
                set kind [expr {$extractor eq "" ? "the schematic" : "the extracted core"}]
                break
            }
        }
        if {$kind eq ""} {
            error "$path: no line names the netlist of reeline_core"
        }
        lappend kinds $kind
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] > 1} {
        error "the runs mix [join $kinds { and }]"
    }
    return [lindex $kinds 0]
}

proc record::format_number {value} {
    format %.4g $value
}

# Write an RST list-table from a header and rows of cells
# A bar is escaped, because RST reads |Gm| as a substitution.
proc record::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            set cell [string map [list | \\|] $cell]
            lappend lines [string trimright [format "   %s %s" [expr {$first ? "* -" : "  -"}] $cell]]
            set first 0
        }
    }
    join $lines \n
}

# Write a generated document, saying where it came from
proc record::write {path generator source text} {
    set channel [open $path w]
    puts $channel ".. Generated by $generator from $source. Edit the generator, not this file."
    puts $channel ""
    puts -nonewline $channel $text
    close $channel
}
