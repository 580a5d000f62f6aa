# Datasheet figures

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric wrdata response record
source [file join [file dirname [file dirname [file normalize [info script]]]] model cells.tcl]
package require json

if {$argc < 6} {
    puts stderr "usage: tclsh doc/datasheet.tcl VARIANT SIGNOFF_RUN SCHEMATIC_RUN STRESS_RUN OUTPUT BENCH ..."
    exit 1
}
set benches [lassign $argv variant signoff_run schematic_run stress_run output]
set limits signoff/reeline.limits.toml
set pending signoff/pending
set config signoff/reeline.toml
set schematic_command "signoff sim $config [join $benches] -D variant=$variant --schematic --samples 0"

# Read a run's judged rows, each table row paired with its name in the limits file
# A row's about text names it where that is unique, and rows that share one are taken in the
# limits file's order. A row's worst value must also stand among its values.
proc read_run {folder specs} {
    set spec [file join $folder spec]
    set values [dict create]
    foreach row [record::values [file join $spec values.csv]] {
        dict lappend values [dict get $row row] [list [dict get $row where] [dict get $row value]]
    }
    set used {}
    set rows [dict create]
    foreach row [record::table [file join $spec table.md]] {
        set name ""
        foreach entry $specs {
            if {[dict get $entry about] eq [dict get $row Row] && [dict get $entry name] ni $used} {
                set name [dict get $entry name]
                break
            }
        }
        if {$name eq ""} {
            error "$spec/table.md: no row of $::limits is left for '[dict get $row Row]'"
        }
        lappend used $name
        set worst [dict get $row Worst]
        if {$worst ne ""} {
            set found 0
            set pairs {}
            if {[dict exists $values $name]} {
                set pairs [dict get $values $name]
            }
            foreach pair $pairs {
                lassign $pair where value
                if {$where eq [dict get $row Where] && abs($value - $worst) <= 1e-4 * abs($worst) + 1e-9} {
                    set found 1
                }
            }
            if {!$found} {
                error "$spec: the worst of $name in table.md ($worst at [dict get $row Where]) is not among its values"
            }
        }
        dict set rows $name $row
    }
    set netlist [record::netlist [glob -type d -directory $spec */*]]
    dict create folder $folder spec $spec values $values rows $rows netlist $netlist
}

# Say where a value was taken: "slow vdd=1.62" reads "slow, 1.62 V" and "slow sample 6" "sample 6 at slow"
proc where_text {where} {
    set words [lassign $where corner]
    set parts [list $corner]
    set sample ""
    foreach word $words {
        if {[regexp {^vdd=(.+)$} $word -> vdd]} {
            lappend parts "$vdd V"
        } elseif {[regexp {^temp=(.+)$} $word -> temp]} {
            lappend parts "$temp C"
        } elseif {$word eq "sample"} {
            set sample next
        } elseif {$sample eq "next"} {
            set sample $word
        } else {
            error "cannot read the condition '$where'"
        }
    }
    if {$sample ne ""} {
        return "sample $sample at [join $parts {, }]"
    }
    join $parts ", "
}

proc value_text {value unit} {
    string trim "[record::format_number $value] $unit"
}

# Say why a run gives no value: its bench never ran, or signoff's own status
proc missing {run entry} {
    set bench [lindex [split [dict get $entry figure] .] 0]
    if {![file isdirectory [file join [dict get $run spec] $bench]]} {
        return "not yet run"
    }
    set name [dict get $entry name]
    if {![dict exists $run rows $name]} {
        return "not in this run"
    }
    dict get $run rows $name Status
}

# Give a row's value at the typical corner
proc typical {run entry unit} {
    if {[dict exists $entry corners] && "typical" ni [dict get $entry corners]} {
        return "held at [join [dict get $entry corners] {, }] only"
    }
    set name [dict get $entry name]
    if {[dict exists $run values $name]} {
        foreach pair [dict get $run values $name] {
            lassign $pair where value
            if {[lindex $where 0] eq "typical" && "sample" ni $where} {
                set text [value_text $value $unit]
                if {[regsub {^typical, } [where_text $where] "" conditions]} {
                    append text " ($conditions)"
                }
                return $text
            }
        }
    }
    missing $run $entry
}

# Give a row's worst value with its corner, over corners or over samples
proc worst {run entry unit over} {
    set samples [dict exists $entry samples]
    if {($over eq "samples") != $samples} {
        return ""
    }
    set name [dict get $entry name]
    if {![dict exists $run rows $name] || [dict get $run rows $name Worst] eq ""} {
        return [missing $run $entry]
    }
    set row [dict get $run rows $name]
    set text "[value_text [dict get $row Worst] $unit], [where_text [dict get $row Where]]"
    if {[string match missed* [dict get $row Status]]} {
        append text " (missed)"
    }
    return $text
}

# Read the gm bench's printed figures at one corner, or say why one is absent
# The plain cascode's flatness is not printed by the bench, so it is read from the sweep.
proc gm_figures {run corner} {
    set folder [file join [dict get $run spec] gm $corner]
    set log [file join $folder post.log]
    set figures [record::figures $log]
    set beyond [regexp {lies beyond the sweep} [record::read_text $log]]
    set table [wrdata::load [file join $folder gm.dat]]
    set f [wrdata::scale $table frequency]
    set plain [wrdata::magnitude $table gm_plain]
    dict set figures plain_4g [expr {[numeric::interpolate $f $plain 4e9 gm_plain] \
        / [numeric::interpolate $f $plain 0.1e9 gm_plain]}]
    lmap {name digits} {ratio_4g 3 plain_4g 3 f3db_peaked_ghz 1 f3db_plain_ghz 1 bw_ratio 2} {
        if {![dict exists $figures $name] && $beyond} {
            set text "beyond the sweep"
        } elseif {![dict exists $figures $name]} {
            set text "not measured"
        } else {
            set text [format %.${digits}f [dict get $figures $name]]
        }
        set text
    }
}

# Read the plain cascode's internal pole at the slow corner from the gm bench's sweep
proc plain_pole {run} {
    set table [wrdata::load [file join [dict get $run spec] gm slow gm.dat]]
    set f [wrdata::scale $table frequency]
    response::pole $f [wrdata::complex $table gm_plain] 0.1e9 20e9 gm_plain
}

# Add up the drawn area of the MIM capacitors and poly resistor bodies of one subcircuit, by instance
# A resistor's heads add about 1 um of length at each end, which is left out.
proc passive_area {path subckt} {
    set rows {}
    dict for {key words} [cells::instances $path $subckt] {
        lassign [cells::parts $words] instance nodes model parameters
        set values [dict create m 1]
        foreach parameter $parameters {
            lassign [split $parameter =] name value
            dict set values [string tolower $name] $value
        }
        if {[string match sky130_fd_pr__cap_mim_* $model]} {
            set kind capacitor
        } elseif {$model eq "poly_resistor"} {
            set kind resistor
        } else {
            continue
        }
        lappend rows [list $instance $kind [expr {[dict get $values w] * [dict get $values l] * [dict get $values m]}]]
    }
    return $rows
}

# Read M2's peaks and the safe input power from one p1db run, or say that the rating was never reached
proc stress_figures {folder} {
    set figures [record::figures [file join $folder post.log]]
    foreach name {vds_vdg_1db_v vds_vdg_top_v op1db_dbm} {
        if {![dict exists $figures $name]} {
            error "$folder: the p1db bench printed no $name"
        }
    }
    set safe [record::safe_input $folder]
    list [format %.2f [dict get $figures op1db_dbm]] [format %.3f [dict get $figures vds_vdg_1db_v]] \
        [format %.3f [dict get $figures vds_vdg_top_v]] $safe
}

if {[catch {
    # Rows of the specification's limits, then the project's own
    set specs [concat [record::entries $limits spec] [record::entries $config spec]]
    set corners [lmap entry [record::entries $limits corner] {dict get $entry name}]

    # Read both runs, the sign-off run with its verdict
    set report [file join $signoff_run report.json]
    if {![file isfile $report]} {
        error "$signoff_run holds no report.json, so it is not a signoff run"
    }
    set verdict [dict get [json::json2dict [record::read_text $report]] verdict]
    set extracted [read_run $signoff_run $specs]
    set schematic [read_run $schematic_run $specs]
    foreach bench $benches {
        if {![file isdirectory [file join $schematic_run spec $bench]]} {
            error "$schematic_run holds no run of $bench"
        }
    }
    puts "datasheet: sign-off run on [dict get $extracted netlist], verdict $verdict"
    puts "datasheet: schematic run on [dict get $schematic netlist]"
    if {[dict get $schematic netlist] ne "the schematic"} {
        error "$schematic_run is on [dict get $schematic netlist], where the schematic is needed"
    }

    # Corners and their conditions, from the sign-off run's decks
    set corner_rows [lmap corner $corners {
        list $corner [record::corner [file join $signoff_run spec sparam $corner]]
    }]

    # One row a limit, in the limits file's order
    set limit_rows {}
    set sample_count 0
    foreach entry $specs {
        set name [dict get $entry name]
        if {[dict exists $entry samples]} {
            set sample_count [llength [lsearch -all -index 0 [dict get $extracted values $name] "* sample *"]]
        }
        if {![dict exists $extracted rows $name]} {
            error "$signoff_run/spec/table.md has no row $name"
        }
        set row [dict get $extracted rows $name]
        set unit [dict get $row Unit]
        set figure "[dict get $row Row] (``$name``)"
        if {[dict exists $entry stretch]} {
            append figure ", stretch"
        }
        lappend limit_rows [list $figure [string trim "[dict get $row Limit] $unit"] \
            [typical $schematic $entry $unit] [worst $schematic $entry $unit corners] \
            [typical $extracted $entry $unit] [worst $extracted $entry $unit corners] \
            [worst $extracted $entry $unit samples] [dict get $row Status]]
    }
    puts "datasheet: [llength $limit_rows] rows of $limits"

    # Peaked against plain Gm at each corner, from both runs
    set peaking_rows {}
    foreach corner $corners {
        foreach {run label} [list $schematic "schematic run" $extracted "sign-off run"] {
            lappend peaking_rows [list $corner $label {*}[gm_figures $run $corner]]
        }
    }

    # Plain cascode's pole at the slow corner, from both runs
    lassign [plain_pole $extracted] pole delay rms
    lassign [plain_pole $schematic] schematic_pole schematic_delay schematic_rms
    puts [format "datasheet: plain cascode pole at slow %.2f GHz extracted, %.2f GHz schematic" \
        [expr {$pole / 1e9}] [expr {$schematic_pole / 1e9}]]

    # Bias point at each corner, from the sign-off run's power bench
    set bias_rows [lmap corner $corners {
        set figures [record::figures [file join $signoff_run spec power $corner run.log]]
        set cells 0.0
        foreach cell {1 2 3 4} {
            set cells [expr {$cells + [dict get $figures cell${cell}_ma]}]
        }
        list $corner [format %.1f $cells] [format %.2f [dict get $figures bias_ma]] \
            [format %.3f [dict get $figures vgb_v]] [format %.3f [dict get $figures vcas_v]] \
            [format %.1f [dict get $figures power_mw]]
    }]

    # Model against transistors at each corner, from both runs' model bench
    set model_rows {}
    foreach corner $corners {
        foreach {run label} [list $schematic_run "schematic run" $signoff_run "sign-off run"] {
            set figures [record::figures [file join $run spec model $corner command.log]]
            set cells {}
            foreach name {s21_model_db s21_transistor_db s21_error_db op1db_model_dbm op1db_transistor_dbm \
                    isat_factor gd_ripple_ps gm_order} {
                if {![dict exists $figures $name]} {
                    error "$run: the model bench at $corner printed no $name"
                }
                lappend cells [record::format_number [dict get $figures $name]]
            }
            lappend model_rows [list $corner $label {*}$cells]
        }
    }

    # What the slicer sees at each corner, from the sign-off run's sparam and model benches
    set slicer_rows {}
    foreach corner $corners {
        set sparam [record::figures [file join $signoff_run spec sparam $corner post.log]]
        set model [record::figures [file join $signoff_run spec model $corner command.log]]
        set lowend [record::figures [file join $signoff_run spec lowend $corner post.log]]
        set cells [list $corner]
        foreach {figures name digits} [list $lowend lift_db 2 $lowend sag_db 2 $sparam flat_db 2 $sparam peak_db 2 \
                $sparam peak_ghz 2 $sparam gd_dev_ps 1 $model s21_error_band_db 2 $model eye_fraction 3 \
                $model eye_long_fraction 3 $model eye_jitter_ps 1] {
            if {![dict exists $figures $name]} {
                error "$signoff_run: $name is missing at $corner"
            }
            lappend cells [format %.${digits}f [dict get $figures $name]]
        }
        lappend slicer_rows $cells
    }

    # M2's peak voltages and the safe input power at both ends of the supply
    set stress_rows {}
    foreach corner $corners {
        lappend stress_rows [list $corner 1.62 {*}[stress_figures \
            [file join $signoff_run spec p1db ${corner}_vdd_1.62]]]
        lappend stress_rows [list $corner 1.98 {*}[stress_figures \
            [file join $stress_run spec p1db ${corner}_vdd_1.98]]]
    }

    # Passives' area, the top's own, the variant's drain line and four cells' peaking
    set area_rows {}
    set total 0.0
    foreach {path subckt copies} [list netlist/reeline.spice reeline_body 1 \
            netlist/reeline_drain_$variant.spice reeline_drain 1 netlist/reeline_peaking.spice reeline_peaking 4] {
        foreach row [passive_area $path $subckt] {
            lassign $row instance kind area
            set area [expr {$area * $copies}]
            set total [expr {$total + $area}]
            lappend area_rows [list "``$instance``[expr {$copies > 1 ? " (x$copies)" : ""}]" $kind \
                [format %.0f $area]]
        }
    }
    lappend area_rows [list total "" [format %.0f $total]]

    # Pending rows with their reasons
    set pending_rows {}
    foreach line [split [record::read_text $pending] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+?)\s*$} $line -> key reason]} {
            error "$pending: cannot read the line '$line'"
        }
        lappend pending_rows [list "``$key``" $reason]
    }
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}

# Compose the parts that the datasheet includes, each between its markers
proc part {name text} {
    return ".. begin $name\n\n$text\n\n.. end $name\n\n"
}

set text [part runs [record::list_table {Run Command {Netlist of the core} Verdict} [list \
    [list "sign-off run" "``signoff run $config -D variant=$variant`` (``make signoff``), whole, in ``$signoff_run``" \
        [dict get $extracted netlist] "SIGNOFF $verdict"] \
    [list "schematic run" "``$schematic_command`` (``make datasheet``), in ``$schematic_run``" \
        [dict get $schematic netlist] "not judged as a whole"]]]]

append text [part corners [record::list_table {Corner Conditions} $corner_rows]]

append text [part bias [record::list_table {Corner {Cell current (mA)} {Bias branches (mA)} {VGB (V)} \
    {VCAS (V)} {Supply power (mW)}} $bias_rows]]

append text [part limits [record::list_table [list Figure Limit \
    "Typical, schematic run" "Worst corner, schematic run" \
    "Typical, sign-off run (extracted)" "Worst corner, sign-off run (extracted)" \
    "Worst of $sample_count mismatch samples, sign-off run (extracted)" \
    "Status in the sign-off run"] $limit_rows]]

append text [part peaking [record::list_table {Corner Run {Peaked Gm at 4 GHz over 100 MHz} \
    {Plain Gm at 4 GHz over 100 MHz} {Peaked Gm edge (GHz)} {Plain Gm edge (GHz)} {Edge ratio}} \
    $peaking_rows]]

append text [part pole [format "At the slow corner the plain cascode's internal pole lies at %.1f GHz on
the extracted core (sign-off run) and at %.1f GHz on the schematic (schematic run). It is read from
the plain cascode's Gm in the gm bench. One pole and a pure delay are fitted to the phase from 0.1
to 20 GHz by least squares, the delay (%.2f ps extracted, %.2f ps schematic) is removed, and the
pole is the frequency at which the rest of the phase reaches -45 degrees. The fit leaves %.3f
degrees rms on the extracted core and %.3f degrees on the schematic." \
    [expr {$pole / 1e9}] [expr {$schematic_pole / 1e9}] [expr {$delay * 1e12}] \
    [expr {$schematic_delay * 1e12}] $rms $schematic_rms]]

append text [part model [record::list_table {Corner Run {Model S21 at 1 GHz (dB)} \
    {Transistors' S21 at 1 GHz (dB)} {Difference (dB)} {Model OP1dB (dBm)} {Transistors' OP1dB (dBm)} \
    {ISAT over drain current} {Delay deviation 0.1-4 GHz (ps)} {Gm order}} $model_rows]]

append text [part slicer [record::list_table {Corner {Lift 1-100 MHz (dB)} {Sag 1-100 MHz (dB)} {S21 spread 0.1-4 GHz (dB)} \
    {Peak over S21 at 1 GHz (dB)} {Peak at (GHz)} {Group delay deviation 0.5-4 GHz (ps)} \
    {Model S21 error 0.1-5 GHz (dB)} {PRBS7 eye (model)} {PRBS15 eye (model)} \
    {PRBS7 eye jitter (ps, model)}} $slicer_rows]]

append text [part stress [record::list_table {Corner {Supply (V)} {OP1dB (dBm)} \
    {Largest M2 Vds or Vdg at the 1 dB step (V)} {At the +6 dBm step (V)} {Safe input power (dBm)}} \
    $stress_rows]]

append text [part area [record::list_table {Part Kind {Area (um2)}} $area_rows]]

append text [part pending [record::list_table {Row Reason} $pending_rows]]

record::write $output "make datasheet (doc/datasheet.tcl)" \
    "$signoff_run, the sign-off run, $schematic_run, the schematic run, and $stress_run, p1db at 1.98 V" \
    [string trimright $text]\n
puts "datasheet: wrote $output"
