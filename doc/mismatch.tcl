# Mismatch record

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric wrdata record

if {$argc != 3} {
    puts stderr "usage: tclsh doc/mismatch.tcl VARIANT RUN_FOLDER OUTPUT"
    exit 1
}
lassign $argv variant folder output
set command "signoff sim bench/mismatch.toml sparam -D variant=$variant --corner slow --samples 100"

if {[catch {
    # Read the judged rows
    set spec [file join $folder spec]
    set rows [record::values [file join $spec values.csv]]
    set table [record::table [file join $spec table.md]]
    puts "mismatch: [llength $rows] values read"

    # Take the spread that signoff computed and both limits
    set spread ""
    set s21 {}
    foreach row $rows {
        switch -- [dict get $row row] {
            cell_current_spread {
                set spread [dict get $row value]
            }
            s21_mismatch {
                if {![regexp {sample (\d+)$} [dict get $row where] -> sample]} {
                    error "values.csv: s21_mismatch row at '[dict get $row where]' names no sample"
                }
                lappend s21 [list $sample [dict get $row value]]
            }
        }
    }
    if {$spread eq "" || [llength $s21] == 0} {
        error "values.csv holds no cell_current_spread or no s21_mismatch samples"
    }
    set limits [dict create]
    foreach row $table {
        dict set limits [dict get $row Row] [string trim "[dict get $row Limit] [dict get $row Unit]"]
    }

    # Read each sample's bias point
    set currents {}
    foreach sample [lmap pair $s21 {lindex $pair 0}] {
        set path [file join $spec sparam slow_sample_$sample sparam_bias.dat]
        lappend currents [list $sample [lindex [wrdata::real [wrdata::load $path 1] cells_ma] 0]]
    }
    set nominal [lindex [wrdata::real [wrdata::load [file join $spec sparam slow sparam_bias.dat] 1] cells_ma] 0]
    set mean [expr {[tcl::mathop::+ {*}[lmap pair $currents {lindex $pair 1}]] / [llength $currents]}]
    puts "mismatch: [llength $currents] sample bias points read"

    set netlist [record::netlist [glob -type d -directory [file join $spec sparam] slow*]]

    lassign [record::extremes $currents] low low_sample high high_sample
    lassign [record::extremes $s21] worst worst_sample
    set corner [record::corner [file join $spec sparam slow]]
} message]} {
    puts stderr "mismatch: $message"
    exit 1
}

# Compose the record
set count [llength $currents]
set number record::format_number
set text "Bias mismatch
=============

The cell current is set by the constant-gm core (XMn1 against 32 fingers of XMn2 over Rb), copied
by the vbp mirrors into the replica (XMpr into XM1r and XM2r), and shared by the four cells through
VGB. This record gives the spread of the total cell current and of S21 at 1 GHz over $count mismatch
samples at the slow corner, on $netlist. The slow corner is $corner.
Every figure comes from one run, which you can repeat with ``make mismatch``:

.. code-block:: none

   $command

A sample is named by its number, which is also its seed.

"
append text [record::list_table {Figure Value Limit Run} [list \
    [list "Total cell current" "[$number $nominal] mA" "" "the run without mismatch"] \
    [list "Mean total cell current" "[$number $mean] mA" "" "all $count samples"] \
    [list "Sigma over mean of the total cell current" [$number $spread] \
        [dict get $limits "sigma over mean of the total cell current over mismatch"] "all $count samples"] \
    [list "Least total cell current" "[$number $low] mA" "" "sample $low_sample"] \
    [list "Greatest total cell current" "[$number $high] mA" "" "sample $high_sample"] \
    [list "Worst S21 at 1 GHz" "[$number $worst] dB" \
        [dict get $limits "S21 at 1 GHz in every mismatch sample at 1.62 V, slow, 85 C"] "sample $worst_sample"]]]
append text "\n\nThe limit of the spread is the design's own target, held in ``bench/mismatch.toml``. The S21
limit is the specification's, which CI holds over 20 samples.
"

record::write $output doc/mismatch.tcl "$folder ($command)" $text
puts "mismatch: wrote $output"
