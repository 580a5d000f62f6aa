# Model parameter tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model cells.tcl]
set cases [file join $root tests cases params]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-params-[pid]]
file mkdir $scratch

# Compare a number with a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "ok" : "$value, not $expected within $tolerance"}
}

# Copy the one-pole run, then swap in or remove files as {name source} pairs (an empty source removes)
proc run_folder {name args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases onepole] $folder
    foreach {file source} $args {
        file delete [file join $folder $file]
        if {$source ne ""} {
            file copy [file join $::cases $source] [file join $folder $file]
        }
    }
    return $folder
}

# Fit a run, or give its message when it fails
proc extract {folder} {
    if {[catch {params::extract $folder} result]} {
        return [list failed [string map [list $::scratch/ ""] $result]]
    }
    return $result
}

# Run params.tcl itself, giving its exit status and output
proc run_params {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root model params.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    list $code $output
}

proc read_lines {path} {
    split [string trimright [record::read_text $path] \n] \n
}

# Read a compression curve of {input output} lines
proc curve {name} {
    lmap line [read_lines [file join $::cases $name]] {list {*}$line}
}

# Known cells of the one-pole run

test params-1.1 {a one-pole Gm of known pole is fitted back within 1%} -body {
    lassign [extract [run_folder onepole]] values
    set result [list [dict get $values GM_ORDER]]
    for {set k 1} {$k <= 4} {incr k} {
        set pole [expr {[dict get $values GM_OMEGA] / [dict get $values CELL${k}_GM_A1] / (2 * acos(-1))}]
        lappend result [near $pole [expr {(18 + 2 * $k) * 1e9}] 0.01] \
            [near [dict get $values CELL${k}_GM_B0] [expr {0.060 + 0.001 * $k}] 0.01]
    }
    return $result
} -result {1 ok ok ok ok ok ok ok ok}

test params-1.2 {the shunts and the bridge of each cell come back within 1%} -body {
    lassign [extract [run_folder onepole]] values
    set result {}
    for {set k 1} {$k <= 4} {incr k} {
        foreach {name expected} [list GIN [expr {1e-5 * $k}] CIN [expr {(0.42 + 0.005 * $k) * 1e-12}] \
                RIN [expr {5.0 + 0.2 * $k}] GOUT [expr {2.5e-4 + 1e-5 * $k}] \
                COUT [expr {(0.18 + 0.002 * $k) * 1e-12}] CGD [expr {(4.0 + 0.1 * $k) * 1e-15}]] {
            set check [near [dict get $values CELL${k}_$name] $expected 0.01]
            if {$check ne "ok"} {
                lappend result "cell $k $name: $check"
            }
        }
    }
    return $result
} -result {}

test params-1.3 {each line element lands in the table with its nodes, halves, coupling and loss} -body {
    lassign [extract [run_folder onepole]] values
    set rows [dict get $values LINE_ROWS]
    set result {}
    foreach {name code nodes fields} {
        Xgate1 4 {1 3 11} {1.21e-9 1.31e-9 0.2 3.1 3.3}
        Xgate2 4 {11 4 12} {1.22e-9 1.32e-9 -0.3 3.2 3.4}
        Xdrain4 4 {20 10 2} {1.28e-9 1.38e-9 -0.5 3.8 4.0}
        XCg4 2 {6 0 0} {0.564e-12}
        XRvgb 1 {16 15 0} {500.0}
        XRtd 1 {17 21 0} {36.0}
    } {
        set row [lsearch -inline -exact -index 0 $rows $name]
        lassign $fields l1 l2 k r1 r2
        if {$code == 4} {
            set fields [list $l1 $l2 [expr {$k * sqrt($l1 * $l2)}] $r1 $r2]
        }
        lappend result [lindex $row 1] [expr {[lindex $row 2] eq $nodes}] \
            {*}[lmap value [lindex $row 3] expected $fields {near $value $expected 1e-6}]
    }
    lappend result [dict get $values LINE_NODES] [dict get $values LINE_ELEMENTS] [dict get $values DRAIN_TERM_ELEMENT]
} -result {4 1 ok ok ok ok ok 4 1 ok ok ok ok ok 4 1 ok ok ok ok ok 2 1 ok 1 1 ok 1 1 ok 21 22 19}

test params-1.7 {the bias at VGB is a resistor to ground at the node that XRvgb reaches} -body {
    lassign [extract [run_folder onepole]] values
    lassign [lindex [dict get $values LINE_ROWS] end] name code nodes fields
    list $name $code $nodes [near [lindex $fields 0] 200.0 1e-3]
} -result {bias 1 {16 0 0} ok}

# Write a passives table of one centre-tapped coil from its impedance matrix
proc coupled_table {name z11 z12 z21 z22} {
    set determinant [cx::sub [cx::mul $z11 $z22] [cx::mul $z12 $z21]]
    set y11 [cx::div $z22 $determinant]
    set y22 [cx::div $z11 $determinant]
    set y12 [cx::div [cx::scale $z12 -1.0] $determinant]
    set y21 [cx::div [cx::scale $z21 -1.0] $determinant]
    set path [file join $::scratch $name.dat]
    wrdata::write $path frequency {1e9} i(vx_1a) [list [cx::scale $y11 -1.0]] i(vx_1b) [list $y21] \
        i(vx_2a) [list $y12] i(vx_2b) [list [cx::scale $y22 -1.0]]
    wrdata::load $path 1
}

test params-1.8 {a coupled coil of known halves reads back, in either sign of coupling} -body {
    set omega [expr {2.0 * acos(-1.0) * 1e9}]
    lmap m {0.4e-9 -0.4e-9} {
        set z12 [list 0.0 [expr {$omega * $m}]]
        set values [params::coupled [coupled_table known [list 2.0 [expr {$omega * 1e-9}]] $z12 $z12 \
            [list 3.0 [expr {$omega * 2e-9}]]] x $omega X]
        list [near [dict get $values l1] 1e-9 1e-9] [near [dict get $values l2] 2e-9 1e-9] \
            [near [dict get $values m] $m 1e-9] [near [dict get $values r1] 2.0 1e-9] [near [dict get $values r2] 3.0 1e-9]
    }
} -result {{ok ok ok ok ok} {ok ok ok ok ok}}

test params-1.9 {a mutual impedance with a real part fails} -body {
    set omega [expr {2.0 * acos(-1.0) * 1e9}]
    set z12 [list 1.0 [expr {$omega * 0.4e-9}]]
    params::coupled [coupled_table lossy [list 2.0 [expr {$omega * 1e-9}]] $z12 $z12 \
        [list 3.0 [expr {$omega * 2e-9}]]] x $omega X
} -returnCodes error -match glob -result {X does not read as a coupled coil, its mutual impedance is 1+2.51327j and 1+2.51327j ohm}

test params-1.10 {a coupling of 1 or more fails} -body {
    set omega [expr {2.0 * acos(-1.0) * 1e9}]
    set z12 [list 0.0 [expr {$omega * 1.5e-9}]]
    params::coupled [coupled_table tight [list 2.0 [expr {$omega * 1e-9}]] $z12 $z12 \
        [list 3.0 [expr {$omega * 2e-9}]]] x $omega X
} -returnCodes error -match glob -result {X reads as a coupling of 1.06066, which is not below 1}

test params-1.11 {a missing drive of a coupled coil fails} -body {
    set path [file join $scratch half.dat]
    wrdata::write $path frequency {1e9} i(vx_1a) {{1.0 0.0}} i(vx_1b) {{0.0 0.0}}
    params::coupled [wrdata::load $path 1] x 1.0 X
} -returnCodes error -match glob -result {*i(vx_2a)*}

# Drain line's DC drops

test params-1.12 {each drain's drop per ampere of each cell follows the halves' resistance} -body {
    set lines {{Xd1 coupled drain_end d1 m1} {Xd2 coupled m1 d2 m2} {Xd3 coupled m2 d3 m3} {Xd4 coupled m3 d4 out}
        {Xt resistor drain_end back_end} {Xc capacitor back_end vss}}
    set values [dict create Xt {r 35.0} Xc {c 1e-10}]
    foreach {name r1 r2} {Xd1 1.0 2.0 Xd2 3.0 4.0 Xd3 5.0 6.0 Xd4 7.0 8.0} {
        dict set values $name [dict create r1 $r1 r2 $r2]
    }
    set drops [params::drain_drops $lines $values]
    lmap {k j expected} {4 4 8.0 4 1 8.0 3 3 21.0 3 4 8.0 1 1 35.0 1 2 30.0 2 1 30.0} {
        near [lindex $drops $k-1 $j-1] $expected 1e-9
    }
} -result {ok ok ok ok ok ok ok}

test params-1.14 {a follower beside the drain line leaves its drops alone} -body {
    set lines {{Xd1 coil d1 d2} {Xd2 coil d2 d3} {Xd3 coil d3 d4} {Xd4 coil d4 out}
        {Xreturn follower sense return} {Xs resistor return vss}}
    set values [dict create Xs {r 30.0}]
    foreach name {Xd1 Xd2 Xd3 Xd4} {
        dict set values $name {l 1e-9 r 2.0}
    }
    set drops [params::drain_drops $lines $values]
    near [lindex $drops 0 0] 8.0 1e-9
} -result ok

test params-1.13 {a drain line with a DC path to ground fails} -body {
    set lines {{Xd1 coil d1 d2} {Xd2 coil d2 d3} {Xd3 coil d3 d4} {Xd4 coil d4 out} {Xleak resistor d2 vss}}
    set values [dict create Xleak {r 1e3}]
    foreach name {Xd1 Xd2 Xd3 Xd4} {
        dict set values $name {l 1e-9 r 1.0}
    }
    params::drain_drops $lines $values
} -returnCodes error -result {the drain line reaches ground at DC from OUT}

test params-1.4 {each cell's reference ISAT is its drain current in amperes} -body {
    lassign [extract [run_folder onepole]] values
    lmap k {1 2 3 4} {near [dict get $values CELL${k}_ISAT] [expr {7.20e-3 + 0.01e-3 * $k}] 1e-9}
} -result {ok ok ok ok}

test params-1.5 {the package names its generator and run, and holds every parameter once} -body {
    set folder [run_folder package]
    set output [file join $scratch package.sv]
    lassign [run_params $folder $output] code text
    set lines [read_lines $output]
    set names [lmap line $lines {
        if {![regexp {^  localparam (\S+)\s+(\S+)\s+= (.*);$} $line -> type name value]} continue
        set name
    }]
    list $code [lindex $lines 0] [string match "// Generated by tclsh model/params.tcl $folder $output from the run in $folder" \
        [lindex $lines 1]] [lindex $lines 2] [lindex $lines end] [llength $names] [llength [lsort -unique $names]] \
        [lsearch -inline -glob $lines "*GM_ORDER*"] [lsearch -inline -glob $lines "*CELL3_GM_B2 *"] \
        [lsearch -inline -glob $lines "*CORNER *"] [regexp -line {^gm_order = 1$} $text]
} -result [list 0 {// Reeline model parameters at the typical corner} 1 {package reeline_params;} endpackage \
    67 67 {  localparam int    GM_ORDER         = 1;} {  localparam real   CELL3_GM_B2      = 0.000000000e+00;} \
    {  localparam string CORNER           = "typical";} 1]

test params-1.6 {a factor on ISAT scales every cell's soft limit} -body {
    set folder [run_folder scaled]
    set output [file join $scratch scaled.sv]
    lassign [run_params $folder $output 1.5] code
    list $code {*}[lmap k {1 4} {lsearch -inline -glob [read_lines $output] "*CELL${k}_ISAT*"}]
} -result {0 {  localparam real   CELL1_ISAT       = 1.081500000e-02;} {  localparam real   CELL4_ISAT       = 1.086000000e-02;}}

# Missing and garbled bench outputs

test params-2.1 {a missing cell sweep fails} -body {
    extract [run_folder missing cell3_drain.dat ""]
} -result {failed {missing/cell3_drain.dat: no such file}}

test params-2.2 {a garbled cell sweep fails} -body {
    extract [run_folder garbled cell2_drain.dat garbled_cell2_drain.dat]
} -result {failed {garbled/cell2_drain.dat: line 11 holds '-2.700x000000e-04', which is not a number}}

test params-2.3 {drains that still move by 1 mV fail} -body {
    extract [run_folder unsettled cells_bias.dat unsettled_bias.dat]
} -result {failed {the drain voltages still moved 1.400 mV after 21 passes}}

test params-2.4 {a run without its corner fails} -body {
    extract [run_folder cornerless corner.txt ""]
} -result {failed {cornerless/corner.txt: no such file}}

test params-2.5 {params.tcl exits non-zero on a missing run folder} -body {
    lassign [run_params [file join $scratch absent] [file join $scratch absent.sv]] code text
    list $code [string map [list $scratch/ ""] $text] [file exists [file join $scratch absent.sv]]
} -result {1 {params: absent: no such run folder} 0}

# Gm order across the cells

test params-3.1 {a second-order cell 1 raises every cell to order 2} -body {
    lassign [extract [run_folder first cell1_gate.dat two_pole_cell1_gate.dat]] values report
    list [dict get $values GM_ORDER] {*}[lmap k {1 2 3 4} {
        expr {abs([dict get $report cell${k}_gm_magnitude_pct]) < 0.01 && abs([dict get $report cell${k}_gm_phase_deg]) < 0.01
            && [params::stable [lmap p {1 2 3} {dict get $values CELL${k}_GM_A$p}]]}
    }] [expr {[dict get $values CELL1_GM_A2] > 0.0}]
} -result {2 1 1 1 1 1}

test params-3.2 {a second-order cell 4 raises every cell to order 2} -body {
    lassign [extract [run_folder last cell4_gate.dat two_pole_cell4_gate.dat]] values report
    list [dict get $values GM_ORDER] {*}[lmap k {1 2 3 4} {
        expr {abs([dict get $report cell${k}_gm_magnitude_pct]) < 0.01 && abs([dict get $report cell${k}_gm_phase_deg]) < 0.01
            && [params::stable [lmap p {1 2 3} {dict get $values CELL${k}_GM_A$p}]]}
    }] [expr {[dict get $values CELL4_GM_A2] > 0.0}]
} -result {2 1 1 1 1 1}

test params-3.3 {a one-pole cell fitted at order 2 keeps its pole in the left half-plane} -body {
    lassign [extract [run_folder padded cell4_gate.dat two_pole_cell4_gate.dat]] values
    set a1 [dict get $values CELL1_GM_A1]
    set a2 [dict get $values CELL1_GM_A2]
    list [expr {$a1 > 0 && $a2 >= 0}] [near [expr {[dict get $values GM_OMEGA] / $a1 / (2 * acos(-1))}] 20e9 0.01]
} -result {1 ok}

test params-3.4 {a rippled Gm that order 3 cannot hold fails loudly} -body {
    extract [run_folder rippled cell2_gate.dat rippled_cell2_gate.dat]
} -match glob -result {failed {cell 2 Gm does not hold at order 3 (order 3, worst *% and * deg*)}}

test params-3.5 {the worst error is the largest magnitude, in either order and sign} -body {
    list [params::worst {0.2 -1.5 0.7}] [params::worst {-0.7 1.5 0.2}] [params::worst {1.5 -0.2}] [params::worst {-0.2 1.5}]
} -result {-1.5 1.5 1.5 1.5}

test params-3.6 {the worst admittance error is found at either end of the band} -body {
    set f {1e9 2e9 3e9}
    set data {{1.0 0.0} {1.0 0.0} {1.0 0.0}}
    list [params::admittance_error $f $data {{1.1 0.0} {1.0 0.0} {1.02 0.0}}] \
        [params::admittance_error $f $data {{1.02 0.0} {1.0 0.0} {1.0 0.1}}]
} -match glob -result {{10.00000000000000? 1e9} {10.0* 3e9}}

# Soft limit

test params-4.1 {the ISAT factor of a known shift comes back within 0.5%} -body {
    near [params::isat_factor [curve compression_transistor.txt] [curve compression_model.txt]] 1.37 0.005
} -result ok

test params-4.2 {model steps that stop short of the best shift fail} -body {
    params::isat_factor [curve compression_transistor.txt] [lrange [curve compression_model.txt] 6 end]
} -returnCodes error -match glob -result {the best shift of * dB lies at the edge of what the model's steps cover (-18.000 to 0.000 dB)}

test params-4.5 {model steps that cannot cover the transistors' steps at any shift fail} -body {
    params::isat_factor [curve compression_transistor.txt] [lrange [curve compression_model.txt] 6 20]
} -returnCodes error -result {the model's steps (-24.00 to -10.00 dBm) are too few to cover the transistors' -24.00 to -6.00 dBm}

test params-4.3 {transistor steps with too little compression fail} -body {
    params::isat_factor [lrange [curve compression_transistor.txt] 0 3] [curve compression_model.txt]
} -returnCodes error -result {the transistors have 1 steps with 0.1 to 3 dB of compression, where two or more are needed}

test params-4.4 {steps whose input power falls fail} -body {
    set steps [curve compression_transistor.txt]
    params::isat_factor [lreplace $steps 3 4 [lindex $steps 4] [lindex $steps 3]] [curve compression_model.txt]
} -returnCodes error -result {transistor input power does not rise (-16.000 then -18.000 dBm)}

# Netlist reading of the runner

# The uniform drain line, which the model reads element by element in place of Xdrain
set drain_files [dict create reeline_drain [file join $root netlist reeline_drain_uniform.spice]]

test params-5.1 {every passive of the top netlist sits between its probes and ground, sizes untouched} -body {
    set path [file join $root netlist reeline.spice]
    set elements [cells::body $path $::drain_files]
    set lines [cells::line_elements $elements $path]
    lassign [cells::passive_lines $elements $lines $path] deck probes
    set coil [join [lrange [dict get $elements xdrain4] 5 end]]
    set bypass [join [lrange [dict get $elements xcb] 3 end]]
    list [llength $lines] [llength [split $deck \n]] [llength $probes] \
        [string equal [lsearch -inline -glob [split $deck \n] "XCb *"] "XCb xcb 0 $bypass"] \
        [string equal [lsearch -inline -glob [split $deck \n] "Xdrain4_2 *"] \
            "Xdrain4_2 xdrain4_2a 0 xdrain4_2b centre_tapped_coil $coil"] \
        [lsearch -inline -index 0 $lines Xdrain4]
} -result {26 82 49 1 1 {Xdrain4 coupled drain_mid3 d4 out}}

test params-5.2 {the cell wiring joins the core's continued line and leaves VGB to the bias} -body {
    set path [file join $root netlist reeline.spice]
    set lines [split [cells::wiring_lines [cells::body $path $::drain_files] $path] \n]
    list [llength $lines] [lsearch -inline -glob $lines "XRvgb *"] \
        [lrange [regexp -all -inline {\S+} [lsearch -inline -glob $lines "Xcore *"]] end-6 end]
} -result {15 {} {vgb vcas xr sense vdd vss reeline_core}}

test params-5.3 {a continued instance line with a comment reads as one} -body {
    set path [file join $cases top_without_termination.spice]
    dict get [cells::instances $path reeline_body] xgate1
} -result {Xgate1 g1 g2 coil l=2.5n}

# Copy the top netlist with one more line in reeline_body
proc top_with {name line} {
    set text [record::read_text [file join $::root netlist reeline.spice]]
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list "\n.ends reeline_body" "\n$line\n.ends reeline_body"] $text]
    close $channel
    return $path
}

test params-5.4 {an end capacitor added to the netlist becomes a line element} -body {
    set path [top_with end_capacitor "XCend gate_end vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]
    lsearch -inline -index 0 [cells::line_elements [cells::body $path $::drain_files] $path] XCend
} -result {XCend capacitor gate_end vss}

test params-5.5 {a line element of a subcircuit the model does not know fails} -body {
    set path [top_with unknown "Xshunt gate_end vss series_lc l=1n c=1p"]
    cells::line_elements [cells::body $path $::drain_files] $path
} -returnCodes error -match glob -result {*unknown.spice: Xshunt is a series_lc, which the model does not know as a line element}

test params-5.6 {a primitive element in the lines fails} -body {
    set path [top_with primitive "Cend gate_end vss 1p"]
    cells::line_elements [cells::body $path $::drain_files] $path
} -returnCodes error -match glob -result {*primitive.spice: Cend is a primitive element, which the model does not know (use a coil or a kit device)}

test params-5.7 {a top netlist without the cells' parts fails} -body {
    set path [file join $cases top_without_termination.spice]
    cells::line_elements [cells::instances $path reeline_body] $path
} -returnCodes error -match glob -result {*top_without_termination.spice: no instance Xpeak1 in reeline_body}

test params-5.8 {a drain line's node that is also a node of the top fails} -body {
    set text [record::read_text [file join $::root netlist reeline_drain_uniform.spice]]
    set path [file join $::scratch drain_clash.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map {drain_mid2 gate_mid2} $text]
    close $channel
    cells::body [file join $root netlist reeline.spice] [dict create reeline_drain $path]
} -returnCodes error -match glob -result {*drain_clash.spice: the node gate_mid2 of reeline_drain is also a node of reeline_body}

test params-5.9 {the drain line's file is the one among the header's includes that holds it} -body {
    set path [file join $::scratch header.spice]
    set channel [open $path w]
    puts $channel "* corner\n.include [file join $root netlist coil.spice]\n.include \"[dict get $::drain_files reeline_drain]\""
    close $channel
    string equal [cells::defining $path reeline_drain] [dict get $::drain_files reeline_drain]
} -result 1

test params-5.10 {a header that includes no drain line fails} -body {
    set path [file join $::scratch header_without.spice]
    set channel [open $path w]
    puts $channel "* corner\n.include [file join $root netlist coil.spice]"
    close $channel
    cells::defining $path reeline_drain
} -returnCodes error -match glob -result {*header_without.spice: 0 included files hold the subcircuit reeline_drain, where one is expected}

# Followers

# Top netlist with a follower driving the gate termination's return, its input held at VGB
# through a resistor and fed from OUT through a capacitor
proc top_with_follower {name input_part} {
    set text [record::read_text [file join $::cases top_without_follower.spice]]
    set lines [join [list "Xreturn return_in vgb_bypass vgb vdd vss reeline_return" \
        "XRreturn return_in vgb poly_resistor w=1 l=40 contacts=2" \
        "XCreturn return_in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10" $input_part] \n]
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list "\n.ends reeline_body" "\n$lines\n.ends reeline_body"] $text]
    close $channel
    return $path
}

test params-6.1 {a follower becomes an element from its input to its output, its bias left out} -body {
    set path [top_with_follower follower "XCshunt return_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5"]
    set elements [cells::instances $path reeline_body]
    set lines [cells::line_elements $elements $path]
    lassign [cells::passive_lines $elements $lines $path] deck probes
    list [lsearch -inline -index 0 $lines Xreturn] [llength $lines] [llength $probes]
} -result {{Xreturn follower return_in vgb_bypass} 25 48}

test params-6.2 {the follower bench places two copies, each input held by its own passives} -body {
    set path [top_with_follower follower "XCshunt return_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5"]
    set elements [cells::instances $path reeline_body]
    set deck [split [cells::follower_lines $elements [cells::line_elements $elements $path] Xreturn $path] \n]
    list [lsearch -inline -glob $deck "Xreturn_gain *"] [lsearch -inline -glob $deck "XRreturn_gain *"] \
        [lsearch -inline -glob $deck "XCreturn_zout *"] [lsearch -inline -glob $deck "XCshunt_zout *"]
} -result {{Xreturn_gain gain_in gain_out vgb vdd 0 reeline_return} {XRreturn_gain gain_in vgb poly_resistor w=1 l=40 contacts=2} {XCreturn_zout zout_in quiet sky130_fd_pr__cap_mim_m3_1 w=10 l=10} {XCshunt_zout zout_in 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5}}

test params-6.3 {a coil at the follower's input fails} -body {
    set path [top_with_follower coil_input "Xchoke return_in vss coil l=1n"]
    set elements [cells::instances $path reeline_body]
    cells::follower_lines $elements [cells::line_elements $elements $path] Xreturn $path
} -returnCodes error -match glob -result {*Xchoke reaches the input of Xreturn and is a coil*}

# Write a follower bench's sweep: gain g0 (1 + s / zero) / (1 + s / pole) over a second pole, and
# an output impedance r + s l beside c
proc follower_table {name g0 pole zero second r l c} {
    set pi [expr {acos(-1.0)}]
    set f {}
    set inputs {}
    set outputs {}
    set impedances {}
    for {set i 0} {$i <= 100} {incr i} {
        set x [expr {1e5 * 10 ** ($i / 20.0)}]
        set input [list 1000.0 [expr {-1e3 * $x / 1e9}]]
        set gain [cx::div [list $g0 [expr {$g0 * $x / $zero}]] [list 1.0 [expr {$x / $pole}]]]
        set gain [cx::div $gain [list 1.0 [expr {$x / $second}]]]
        set w [expr {2.0 * $pi * $x}]
        lappend f $x
        lappend inputs $input
        lappend outputs [cx::mul $gain $input]
        lappend impedances [cx::div {1.0 0.0} [cx::add [cx::div {1.0 0.0} [list $r [expr {$w * $l}]]] [list 0.0 [expr {$w * $c}]]]]
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path frequency $f gain_in $inputs gain_out $outputs zout_out $impedances
    wrdata::load $path
}

test params-6.4 {a follower of known gain, pole, zero and output impedance reads back within 0.1%} -body {
    set pi [expr {acos(-1.0)}]
    set values [params::follower [follower_table known 0.85 20e6 120e6 1e15 12.0 200e-9 0.0] Xreturn]
    list [near [dict get $values g0] 0.85 1e-3] [near [dict get $values a1] [expr {1.0 / (2 * $pi * 20e6)}] 1e-3] \
        [near [dict get $values g1] [expr {0.85 / (2 * $pi * 120e6)}] 1e-3] [near [dict get $values r] 12.0 1e-3] \
        [near [dict get $values l] 200e-9 1e-3] [dict exists $values c]
} -result {ok ok ok ok ok 0}

test params-6.7 {a follower output that R + sL misses by more than 2% fails} -body {
    params::follower [follower_table loaded 0.85 20e6 120e6 1e15 60.0 300e-9 20e-12] Xreturn
} -returnCodes error -match glob -result {Xreturn output impedance fits as * where 2% is allowed}

test params-6.8 {a follower becomes one row of the line table, from its input to its output} -body {
    set path [top_with_follower follower "XCshunt return_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5"]
    set lines [cells::line_elements [cells::instances $path reeline_body] $path]
    set values [dict create]
    foreach line $lines {
        lassign $line name kind
        dict set values $name [dict get {
            resistor {r 50.0} capacitor {c 1e-12} coupled {l1 1e-9 l2 1e-9 m 0.1e-9 r1 1.0 r2 1.0}
            follower {g0 0.9 g1 0.0 a1 1e-10 r 20.0 l 1e-9}
        } $kind]
    }
    lassign [params::line_table $lines $values 200.0] count rows
    list [lrange [lsearch -inline -index 0 $rows Xreturn] 1 3] [llength [lsearch -all -index 0 $rows "Xreturn*"]]
} -result {{5 {22 15 0} {0.9 0.0 1e-10 20.0 1e-9}} 1}

test params-6.5 {a follower gain with a second pole below the fit's top fails} -body {
    params::follower [follower_table second 0.85 5e6 120e6 12e6 12.0 0.6e-9 0.0] Xreturn
} -returnCodes error -match glob -result {Xreturn gain does not hold at first order*}

test params-6.9 {a follower's peaking far above the fit's top is left out of its gain} -body {
    set pi [expr {acos(-1.0)}]
    set values [params::follower [follower_table peaking 0.85 20e6 120e6 30e9 12.0 0.6e-9 0.0] Xreturn]
    list [near [dict get $values g0] 0.85 1e-2] [near [dict get $values a1] [expr {1.0 / (2 * $pi * 20e6)}] 1e-2]
} -result {ok ok}

test params-6.6 {a follower sweep without its output impedance fails} -body {
    set table [follower_table known 0.85 2e9 12e9 1e15 12.0 0.6e-9 0.0]
    set path [file join $scratch cut.dat]
    wrdata::write $path frequency [wrdata::scale $table frequency] gain_in [wrdata::complex $table gain_in] \
        gain_out [wrdata::complex $table gain_out]
    params::follower [wrdata::load $path] Xreturn
} -returnCodes error -match glob -result {*zout_out*}

file delete -force $scratch
cleanupTests
