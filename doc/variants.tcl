# Variant figures for the datasheet

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric record
package require json

if {$argc != 5} {
    puts stderr "usage: tclsh doc/variants.tcl UNIFORM_RUN TAPER_RUN UNIFORM_STRESS TAPER_STRESS OUTPUT"
    exit 1
}
lassign $argv uniform_run taper_run uniform_stress taper_stress output
set variants {uniform taper}
set corners {typical slow fast slow_cold}

# Find the one folder of a bench at a corner, with its supply suffix where the run adds one
proc bench_folder {run bench corner {suffix ""}} {
    set folder [file join $run spec $bench $corner$suffix]
    if {![file isdirectory $folder]} {
        error "$run holds no run of $bench at $corner$suffix"
    }
    return $folder
}

# Read the figures that a bench printed at a corner
proc bench_figures {run bench corner {suffix ""}} {
    set folder [bench_folder $run $bench $corner $suffix]
    set log [file join $folder [expr {$bench eq "model" ? "command.log" : "post.log"}]]
    if {$bench eq "power"} {
        set log [file join $folder run.log]
    }
    record::figures $log
}

proc figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where printed no $name"
    }
    dict get $figures $name
}

if {[catch {
    # Check that both runs are whole sign-off runs of their variant
    set runs [dict create uniform $uniform_run taper $taper_run]
    set stress [dict create uniform $uniform_stress taper $taper_stress]
    set verdicts [dict create]
    foreach variant $variants {
        set report [file join [dict get $runs $variant] report.json]
        if {![file isfile $report]} {
            error "[dict get $runs $variant] holds no report.json, so it is not a sign-off run"
        }
        set data [json::json2dict [record::read_text $report]]
        if {[dict get $data name] ne "reeline-$variant"} {
            error "$report is a run of [dict get $data name], where reeline-$variant is needed"
        }
        dict set verdicts $variant [dict get $data verdict]
    }

    # Gather each variant's figures at every corner
    set table [dict create]
    foreach variant $variants {
        set run [dict get $runs $variant]
        foreach corner $corners {
            set sparam [bench_figures $run sparam $corner]
            set noise [bench_figures $run noise $corner]
            set p1db [bench_figures $run p1db $corner _vdd_1.62]
            set model [bench_figures $run model $corner]
            set where "$run at $corner"
            dict set table $variant $corner [dict create \
                s21 [format %.2f [figure $sparam s21_1g_db $where]] \
                edge [format %.2f [figure $sparam f3db_ghz $where]] \
                match [format %.2f [figure $sparam match_db $where]] \
                flat [format %.2f [figure $sparam flat_db $where]] \
                nf [format %.2f [figure $noise nf_1g_db $where]] \
                op1db [format %.2f [figure $p1db op1db_dbm $where]] \
                psat [format %.2f [figure $p1db psat_dbm $where]] \
                pae [format %.1f [figure $p1db pae_pct $where]] \
                eye [format %.3f [figure $model eye_fraction $where]] \
                eye_long [format %.3f [figure $model eye_long_fraction $where]] \
                safe_low [record::safe_input [bench_folder $run p1db $corner _vdd_1.62]] \
                safe_high [record::safe_input [bench_folder [dict get $stress $variant] p1db $corner _vdd_1.98]]]
        }
        set power [bench_figures $run power typical]
        dict set table $variant power [format %.1f [figure $power power_mw "$run at typical"]]
    }

    # Compose the side-by-side table, one row a figure and a column a variant and corner
    set header [list Figure]
    foreach variant $variants {
        foreach corner $corners {
            lappend header "[string totitle $variant], $corner"
        }
    }
    set rows {}
    foreach {key label} {
        s21 {S21 at 1 GHz (dB)} edge {Upper -3 dB edge (GHz)} match {Worse of S11 and S22, 0.1 to 4 GHz (dB)}
        flat {S21 spread, 0.1 to 4 GHz (dB)} nf {Noise figure at 1 GHz (dB)}
        op1db {Output 1 dB point at 1.62 V (dBm)} psat {Output at +6 dBm in, 1.62 V (dBm)}
        pae {Power-added efficiency at the 1 dB point, 1.62 V (%)}
        eye {Eye of a 2^7-1 PRBS, model (fraction of outer swing)}
        eye_long {Eye of a 2^15-1 PRBS, model (fraction of outer swing)}
        safe_low {Safe available input power at 1.62 V (dBm)} safe_high {Safe available input power at 1.98 V (dBm)}
    } {
        set row [list $label]
        foreach variant $variants {
            foreach corner $corners {
                lappend row [dict get $table $variant $corner $key]
            }
        }
        lappend rows $row
    }
    set row [list {Supply power at typical (mW)}]
    foreach variant $variants {
        lappend row [dict get $table $variant power] "" "" ""
    }
    lappend rows $row

    set names {uniform uniform taper tapered}
    set runs_text [join [lmap variant $variants {
        format "The %s line's figures come from ``signoff run signoff/reeline.toml -D variant=%s`` in ``%s`` (SIGNOFF %s), and its safe input power at 1.98 V from ``signoff sim signoff/reeline.toml p1db -D variant=%s --at vdd=1.98`` in ``%s``, both on the extracted core." \
            [dict get $names $variant] $variant [dict get $runs $variant] [dict get $verdicts $variant] \
            $variant [dict get $stress $variant]
    }] " "]
} message]} {
    puts stderr "variants: $message"
    exit 1
}

set text ".. begin variants\n\n$runs_text\n\n[record::list_table $header $rows]\n\n.. end variants\n"
record::write $output "doc/variants.tcl" "$uniform_run, $taper_run, $uniform_stress and $taper_stress" $text
puts "variants: wrote $output"
