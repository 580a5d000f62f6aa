# Crossings record

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric wrdata record

if {$argc < 4} {
    puts stderr "usage: tclsh doc/crossings.tcl VARIANT RUN_FOLDER OUTPUT CORNER ..."
    exit 1
}
set corners [lassign $argv variant folder output]
set limits signoff/reeline.limits.toml

# Pair each row of table.md with its name in values.csv, which lists the rows with a value in the same order
# A row with no value is named from its about text where that is unique.
proc named_rows {spec names} {
    set values [record::values [file join $spec values.csv]]
    set named {}
    foreach row [record::table [file join $spec table.md]] {
        if {[dict get $row Worst] eq ""} {
            set about [dict get $row Row]
            lappend named [list [expr {[dict exists $names $about] ? [dict get $names $about] : $about}] $row]
            continue
        }
        set values [lassign $values value]
        if {$value eq "" || abs([dict get $value value] - [dict get $row Worst]) > 1e-4 * abs([dict get $row Worst]) + 1e-9} {
            error "$spec: table.md and values.csv do not list the same rows in the same order"
        }
        lappend named [list [dict get $value row] $row]
    }
    return $named
}

if {[catch {
    set only [dict create]
    set stretch {}
    set misses {}
    set names [dict create]
    set repeated {}
    foreach row [record::entries $limits spec] {
        if {[dict exists $row corners]} {
            dict set only [dict get $row name] [dict get $row corners]
        }
        if {[dict exists $row stretch]} {
            lappend stretch [dict get $row name]
        }
        if {[dict exists $row about]} {
            set about [dict get $row about]
            if {[dict exists $names $about]} {
                lappend repeated $about
            }
            dict set names $about [dict get $row name]
        }
    }
    foreach about $repeated {
        dict unset names $about
    }

    # Name the specification's rows, so that the design's own rows read as such
    set specified [lmap row [record::entries $limits spec] {dict get $row name}]
    set keys {}
    set cells [dict create]
    set conditions {}
    set every {}

    # Read each crossing's table, one column a crossing
    foreach corner $corners {
        set spec [file join $folder $corner spec]
        foreach pair [named_rows $spec $names] {
            lassign $pair key row
            set value [dict get $row Worst]
            set status [dict get $row Status]
            if {$value eq ""} {
                set text $status
            } else {
                set text [string trim "$value [dict get $row Unit]"]
                if {[string match missed* $status]} {
                    append text " (missed)"
                    lappend misses [list $key $corner "$value [dict get $row Unit]"]
                }
            }
            if {$key ni $keys} {
                lappend keys $key
                dict set cells $key about [dict get $row Row]
                dict set cells $key limit [string trim "[dict get $row Limit] [dict get $row Unit]"]
            }
            dict set cells $key $corner $text
        }
        set runs [glob -nocomplain -type d -directory $spec */$corner]
        if {[llength $runs] == 0} {
            error "$spec holds no run at $corner"
        }
        lappend conditions [list $corner [record::corner [lindex [lsort $runs] 0]]]
        lappend every {*}[glob -type d -directory $spec */*]
        puts "crossings: $corner read"
    }
    set netlist [record::netlist $every]

    # Read the power bench's mismatch samples at the hottest crossing
    set runs [glob -nocomplain -type d -directory [file join $folder power_samples spec power] *_sample_*]
    if {[llength $runs] == 0} {
        error "[file join $folder power_samples] holds no mismatch sample of the power bench"
    }
    set hottest {}
    set bias {}
    set totals {}
    foreach run $runs {
        if {![regexp {^(.+)_sample_(\d+)$} [file tail $run] -> corner sample]} {
            error "$run: not a sample's run folder"
        }
        if {$hottest ne "" && $corner ne $hottest} {
            error "[file join $folder power_samples] holds samples at $hottest and at $corner"
        }
        set hottest $corner
        set figures [record::figures [file join $run run.log]]
        foreach name {bias_ma cell1_ma cell2_ma cell3_ma cell4_ma} {
            if {![dict exists $figures $name]} {
                error "$run: the power bench printed no $name"
            }
        }
        lappend bias [list $sample [dict get $figures bias_ma]]
        lappend totals [list $sample [expr {[dict get $figures cell1_ma] + [dict get $figures cell2_ma]
                                            + [dict get $figures cell3_ma] + [dict get $figures cell4_ma]}]]
    }
    set bias_about ""
    foreach row [record::entries $limits spec] {
        if {[dict get $row name] eq "bias_current"} {
            set bias_about [dict get $row about]
        }
    }
    set bias_limit ""
    foreach row [record::table [file join $folder power_samples spec table.md]] {
        if {$bias_about ne "" && [dict get $row Row] eq $bias_about} {
            set bias_limit [string trim "[dict get $row Limit] [dict get $row Unit]"]
        }
    }
    if {$bias_limit eq ""} {
        error "[file join $folder power_samples] has no bias current row"
    }
    lassign [record::extremes $bias] bias_low - bias_high bias_sample
    lassign [record::extremes $totals] cells_low - cells_high cells_sample
    puts "crossings: [llength $runs] power samples at $hottest read"
} message]} {
    puts stderr "crossings: $message"
    exit 1
}

# Compose one row a figure, one column a crossing
set rows {}
foreach key $keys {
    set name [dict get $cells $key about]
    if {$key ne $name} {
        append name " (``$key``)"
    }
    if {[dict exists $only $key]} {
        append name ", held at [join [dict get $only $key] {, }] only"
    }
    if {$key in $stretch} {
        append name ", stretch"
    }
    set row [list $name [dict get $cells $key limit]]
    foreach corner $corners {
        lappend row [expr {[dict exists $cells $key $corner] ? [dict get $cells $key $corner] : "not run"}]
    }
    lappend rows $row
}

set text "Crossings
=========

The locked corners leave out the crossings that the specification's ranges allow: slow and cold,
fast and hot at either supply, and passives against transistors. Fast and hot at the high supply
with passives low draws the most current. Every bench was run once at each
of them on $netlist, outside CI, with ``make crossings``. Each column comes from one command,

.. code-block:: none

   signoff sim bench/crossings.toml sparam gm noise p1db power function stability startup replica lowend model -D variant=$variant --corner CORNER --samples 0

with CORNER the column's name. A figure that misses its limit is marked. A row that the
specification holds at named corners only is printed for information, and its limit does not
apply at a crossing. The mismatch row is left out, because it stands at the slow corner only. The
flatness, peaking, eye, long-pattern eye and low-end rows are the design's own, held in ``signoff/reeline.toml``, and the bias
headroom row is the design's own, held in ``bench/crossings.toml``.

"
append text [record::list_table {Corner Conditions} $conditions]
append text "\n\n"
append text [format "The power bench was also run over %d mismatch samples at %s, outside CI\
with ``make crossings``. The bias branches draw %s to %s mA (sample %s) against %s, and the\
four cells %s to %s mA (sample %s).\n\n" [llength $runs] $hottest [record::format_number $bias_low] \
    [record::format_number $bias_high] $bias_sample $bias_limit [record::format_number $cells_low] \
    [record::format_number $cells_high] $cells_sample]
append text [record::list_table [concat Figure Limit $corners] $rows]
append text \n

# List the misses with what each one binds
if {[llength $misses] == 0} {
    append text "\nEvery row met its limit at every crossing.\n"
} else {
    append text "\nThese figures missed their limits:\n\n"
    foreach miss $misses {
        lassign $miss key corner value
        set limit [dict get $cells $key limit]
        if {[dict exists $only $key]} {
            set binding "The specification holds this row at [join [dict get $only $key] {, }] only."
        } elseif {$key in $stretch} {
            set binding "This is a stretch row, which gates nothing."
        } elseif {$key ni $specified} {
            set binding "This is the design's own row, not the specification's, and it stands in signoff/pending."
        } else {
            set binding "This is a binding miss."
        }
        append text "- ``$key`` at $corner reads [string trim $value] (limit: $limit). $binding\n"
    }
}

record::write $output doc/crossings.tcl $folder $text
puts "crossings: wrote $output"
