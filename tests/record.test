# Run record library tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata record
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-record-[pid]]
file mkdir $scratch

# Write a text file in the scratch folder
proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run a body and return its result, or its message with the scratch folder taken out
proc outcome {body} {
    if {[catch {uplevel 1 $body} result]} {
        return [list failed [string map [list $::scratch/ ""] $result]]
    }
    return $result
}

# values.csv

test record-1.1 {values reads quoted fields and numbers} -body {
    set path [write_text values.csv "row,where,value,unit,netlist\ns21_1g,slow,12.48,dB,schematic\nspread,\"slow, sigma/mean of 100 samples\",0.0412,,schematic\n"]
    set rows [record::values $path]
    list [llength $rows] [dict get [lindex $rows 1] where] [dict get [lindex $rows 1] value]
} -result {2 {slow, sigma/mean of 100 samples} 0.0412}

test record-1.2 {values without a value column fails} -body {
    outcome {record::values [write_text nocolumn.csv "row,where,figure\ns21_1g,slow,12.48\n"]}
} -result {failed {nocolumn.csv: the header has no column 'value' (row,where,figure)}}

test record-1.3 {values with a garbled value fails} -body {
    outcome {record::values [write_text garbled.csv "row,where,value,unit,netlist\ns21_1g,slow,12.4.8,dB,schematic\n"]}
} -result {failed {garbled.csv: line 2 holds '12.4.8', which is not a number}}

test record-1.4 {values with a short line fails} -body {
    outcome {record::values [write_text short.csv "row,where,value,unit,netlist\ns21_1g,slow\n"]}
} -result {failed {short.csv: line 2 has 2 fields where the header has 5}}

test record-1.5 {values of a missing file fails} -body {
    outcome {record::values [file join $scratch absent.csv]}
} -result {failed {absent.csv: no such file}}

# table.md

test record-2.1 {table keeps an escaped bar inside its cell} -body {
    set path [write_text table.md "| Row | Limit | Worst |\n|---|---|---|\n| peaked \\|Gm\\| ratio | at least 0.9 | 0.99 |\n| S21 | at least 8 | 12.5 |\n"]
    set rows [record::table $path]
    list [dict get [lindex $rows 0] Row] [dict get [lindex $rows 1] Worst]
} -result {{peaked |Gm| ratio} 12.5}

test record-2.2 {table with a row of the wrong width fails} -body {
    outcome {record::table [write_text wide.md "| Row | Limit |\n|---|---|\n| S21 | at least 8 | 12.5 |\n"]}
} -result {failed {wide.md: a row has 3 cells where the header has 2}}

test record-2.3 {table that is no table fails} -body {
    outcome {record::table [write_text prose.md "S21 was met.\n"]}
} -result {failed {prose.md: not a table with a header and rows}}

# Printed figures

test record-3.1 {figures reads name = number lines and skips progress} -body {
    set path [write_text post.log "settle: startup.dat holds 1550 rows\nsettle_us = 13.865\npeak_ratio = 1.0098\n"]
    record::figures $path
} -result {settle_us 13.865 peak_ratio 1.0098}

test record-3.2 {figures with none printed fails} -body {
    outcome {record::figures [write_text quiet.log "settle: startup.dat holds 1550 rows\n"]}
} -result {failed {quiet.log: no line of the form name = number}}

test record-3.3 {figures with a garbled number fails} -body {
    outcome {record::figures [write_text nan.log "settle_us = nan\n"]}
} -result {failed {nan.log: settle_us is 'nan', which is not a number}}

# Extremes

test record-4.1 {extremes with the least first and the greatest last} -body {
    record::extremes {{3 22.6} {7 24.1} {9 27.3}}
} -result {22.6 3 27.3 9}

test record-4.2 {extremes with the greatest first and the least last} -body {
    record::extremes {{3 27.3} {7 24.1} {9 22.6}}
} -result {22.6 9 27.3 3}

test record-4.3 {extremes keeps the first of equal values} -body {
    record::extremes {{3 24.1} {7 22.6} {9 22.6} {11 24.1}}
} -result {22.6 7 24.1 3}

test record-4.4 {extremes of nothing fails} -body {
    outcome {record::extremes {}}
} -result {failed {no values to compare}}

# Corner of a run

test record-5.1 {corner reads the first line of the deck} -body {
    file mkdir [file join $scratch run]
    write_text run/run.sp "* run at ss, 1.62 V, -40 C, res high, cap high\n.param vdd=1.62\n"
    record::corner [file join $scratch run]
} -result {ss, 1.62 V, -40 C, res high, cap high}

test record-5.2 {corner of a deck without the line fails} -body {
    file mkdir [file join $scratch bare]
    write_text bare/run.sp "Reeline start-up\n"
    outcome {record::corner [file join $scratch bare]}
} -result {failed {bare/run.sp: the first line does not say where the run was made}}

# Table output

test record-6.1 {list_table writes a header row and leaves empty cells bare} -body {
    record::list_table {Figure Value} {{S21 {12.5 dB}} {Note {}}}
} -result ".. list-table::\n   :header-rows: 1\n\n   * - Figure\n     - Value\n   * - S21\n     - 12.5 dB\n   * - Note\n     -"

test record-6.2 {list_table escapes a bar} -body {
    record::list_table {Figure} {{{peaked |Gm| at 4 GHz}}}
} -result ".. list-table::\n   :header-rows: 1\n\n   * - Figure\n   * - peaked \\|Gm\\| at 4 GHz"

# Netlist of the runs

# Write a run folder whose cells file names the core as signoff does
proc write_run {name core} {
    file mkdir [file join $::scratch $name]
    write_text [file join $name cells.spice] "* The cells of bench sparam\n$core\n.subckt reeline_core g1\n.ends\n"
    file join $::scratch $name
}

test record-7.1 {runs on the extracted core say so} -body {
    record::netlist [list [write_run extracted_a "* reeline_core, extracted by the project"] \
        [write_run extracted_b "* reeline_core, extracted by Magic"]]
} -result {the extracted core}

test record-7.2 {runs on the schematic say so} -body {
    record::netlist [list [write_run plain "* reeline_core"]]
} -result {the schematic}

test record-7.3 {runs of both netlists fail, in either order} -body {
    list [outcome {record::netlist [list [write_run one "* reeline_core"] [write_run two "* reeline_core, extracted by Magic"]]}] \
        [outcome {record::netlist [list [write_run three "* reeline_core, extracted by Magic"] [write_run four "* reeline_core"]]}]
} -result {{failed {the runs mix the extracted core and the schematic}} {failed {the runs mix the extracted core and the schematic}}}

test record-7.4 {a cells file that names no core fails} -body {
    outcome {record::netlist [list [write_run other "* reeline_cell"]]}
} -result {failed {other/cells.spice: no line names the netlist of reeline_core}}

test record-7.5 {a run without a cells file fails} -body {
    file mkdir [file join $scratch empty]
    outcome {record::netlist [list [file join $scratch empty]]}
} -result {failed {empty/cells.spice: no such file}}

test record-7.6 {no run at all fails} -body {
    outcome {record::netlist {}}
} -result {failed {no run to read the netlist of}}

# Entries of a limits file

test record-8.1 {entries reads the rows of one kind and skips the others} -body {
    set path [write_text limits.toml "kind = \"models\"\n\n\[models\]\nname = \"not a row\"\n\n\[\[corner\]\]\nname = \"slow\"\n\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nabout = \"gain at 1 GHz\"\nsamples = 20\ncorners = \[\"slow\", \"fast\"\]\n\n\[\[spec\]\]\nname = \"ripple\"\nstretch = true\n"]
    list [record::entries $path spec] [record::entries $path corner]
} -result {{{name gain figure ac.gain_db about {gain at 1 GHz} samples 20 corners {slow fast}} {name ripple stretch 1}} {{name slow}}}

test record-8.2 {entries of a kind that the file lacks fails} -body {
    outcome {record::entries [write_text nospec.toml "\[\[corner\]\]\nname = \"slow\"\n"] spec}
} -result {failed {nospec.toml: no [[spec]] entry with a name}}

# Number tables of the model's testbenches

test record-9.1 {rows skips comments and blank lines and keeps the numbers} -body {
    set path [write_text steps.txt "# steps\n# input_dbm output_dbm\n-36.0 -22.1\n\n-34.0 -20.2\n"]
    list [record::rows $path 2 2] [record::column [record::rows $path 2 2] 1]
} -result {{{-36.0 -22.1} {-34.0 -20.2}} {-22.1 -20.2}}

test record-9.2 {rows with a field too few fails} -body {
    outcome {record::rows [write_text short.txt "# steps\n-36.0 -22.1\n-34.0\n"] 2 2}
} -result {failed {short.txt: line 3 holds 1 fields where 2 are expected}}

test record-9.3 {rows with a field that is not a number fails} -body {
    outcome {record::rows [write_text nan.txt "-36.0 nan\n-34.0 -20.2\n"] 2 2}
} -result {failed {nan.txt: line 1: 'nan' is not a number}}

test record-9.4 {rows with too few rows fails} -body {
    outcome {record::rows [write_text few.txt "# only comments\n"] 4 100}
} -result {failed {few.txt holds 0 rows where 100 or more are expected}}

test record-9.5 {run_folder finds the one run of a bench at a corner} -body {
    file mkdir [file join $scratch runs model-slow spec model slow]
    file tail [record::run_folder [file join $scratch runs] model slow]
} -result slow

test record-9.6 {run_folder with two runs fails} -body {
    file mkdir [file join $scratch runs model-fast spec model fast] [file join $scratch runs model-fast spec model fast_vdd=1.62]
    outcome {record::run_folder [file join $scratch runs] model fast}
} -result {failed {runs/model-fast: 2 runs of model where one is needed}}

file delete -force $scratch
cleanupTests
