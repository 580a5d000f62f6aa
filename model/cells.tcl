# Reeline model benches at one corner

namespace eval cells {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Cells with their peaking and gate resistance, copied into the cell bench
    variable wiring {
        Xpeak1 Xpeak2 Xpeak3 Xpeak4
        XRgate1 XRgate2 XRgate3 XRgate4
        XRcascode1 XRcascode2 XRcascode3 XRcascode4
        Xcore
    }

    # Instances of the top that belong to the cells, and every other one is a line element
    variable cell_parts {
        Xpeak1 Xpeak2 Xpeak3 Xpeak4
        XRgate1 XRgate2 XRgate3 XRgate4
        XRcascode1 XRcascode2 XRcascode3 XRcascode4
        Xcore
    }

    # Subcircuits that a line element may be, by pattern, and what the model makes of each
    variable kinds {
        reeline_return follower
        centre_tapped_coil coupled
        coil coil
        poly_resistor resistor
        sky130_fd_pr__res_generic_* resistor
        sky130_fd_pr__res_high_po* resistor
        sky130_fd_pr__cap_mim_m3_* capacitor
        sky130_fd_pr__cap_mim_m4_* capacitor
    }

    # Subcircuits of the top whose elements the model reads one by one, each from the file that
    # the sign-off header includes for the variant
    variable opened {reeline_drain}
}

proc cells::note {text} {
    puts "cells: $text"
    flush stdout
}

# Read the instance lines of one subcircuit, keyed by lower-case name
proc cells::instances {path subckt} {
    # Join continuation lines and drop comments
    set lines {}
    foreach line [split [record::read_text $path] \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {\s[$;].*$} $line "" line
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $lines] == 0} {
                error "$path: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    # Keep the subcircuit's body
    set inside 0
    set found 0
    set elements [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        if {[dict exists $elements $first]} {
            error "$path: $subckt holds [lindex $words 0] twice"
        }
        dict set elements $first $words
    }
    if {!$found} {
        error "$path: no subcircuit $subckt"
    }
    if {$inside} {
        error "$path: $subckt has no .ends"
    }
    return $elements
}

# Read a subcircuit's ports
proc cells::ports {path subckt} {
    foreach line [split [record::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $subckt]} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                string tolower $word
            }]
        }
    }
    error "$path: no subcircuit $subckt"
}

# Find the file among a header's includes that holds a subcircuit
proc cells::defining {header subckt} {
    set found {}
    foreach line [split [record::read_text $header] \n] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            continue
        }
        if {![file isfile $path]} {
            continue
        }
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+$subckt\\s" [record::read_text $path]]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "$header: [llength $found] included files hold the subcircuit $subckt, where one is expected"
    }
    lindex $found 0
}

# Read reeline_body with each opened subcircuit's instance replaced by that subcircuit's
# elements, given the file of each as a dict from subcircuit to path
# Their ports take the instance's nodes and their own nodes keep their names, which must not be
# the top's.
proc cells::body {top files} {
    variable opened
    set elements [instances $top reeline_body]
    set top_nodes {}
    dict for {key words} $elements {
        lappend top_nodes {*}[lmap node [lindex [parts $words] 1] {string tolower $node}]
    }
    foreach subckt $opened {
        set users [dict keys [dict filter $elements script {key words} {
            string equal -nocase [lindex [parts $words] 2] $subckt
        }]]
        if {[llength $users] != 1} {
            error "$top: reeline_body has [llength $users] instances of $subckt, where one is expected"
        }
        if {![dict exists $files $subckt]} {
            error "no file is given for the subcircuit $subckt"
        }
        set path [dict get $files $subckt]
        set user [lindex $users 0]
        lassign [parts [dict get $elements $user]] instance nodes
        set ports [ports $path $subckt]
        if {[llength $ports] != [llength $nodes]} {
            error "$top: $instance joins [llength $nodes] nodes, where $subckt in $path has [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports node $nodes {
            dict set map $port [string tolower $node]
        }
        dict unset elements $user
        dict for {key words} [instances $path $subckt] {
            if {[dict exists $elements $key]} {
                error "$path: [lindex $words 0] of $subckt is also an instance of reeline_body"
            }
            lassign [parts $words] name inner model parameters
            set mapped {}
            foreach node $inner {
                set node [string tolower $node]
                if {[dict exists $map $node]} {
                    lappend mapped [dict get $map $node]
                } elseif {$node in $top_nodes} {
                    error "$path: the node $node of $subckt is also a node of reeline_body"
                } else {
                    lappend mapped $node
                }
            }
            dict set elements $key [list $name {*}$mapped $model {*}$parameters]
        }
    }
    return $elements
}

# Split an instance line into its name, nodes, subcircuit and parameters
proc cells::parts {words} {
    set model -1
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] < 0} {
            set model $i
        }
    }
    if {$model < 2} {
        error "instance [lindex $words 0] names no nodes and subcircuit: [join $words]"
    }
    list [lindex $words 0] [lrange $words 1 $model-1] [lindex $words $model] [lrange $words $model+1 end]
}

proc cells::element {elements name path} {
    set key [string tolower $name]
    if {![dict exists $elements $key]} {
        error "$path: no instance $name in reeline_body"
    }
    dict get $elements $key
}

# Classify every line element of the top, refusing any that the model does not know
proc cells::line_elements {elements path} {
    variable cell_parts
    variable kinds
    set parts [lmap name $cell_parts {string tolower $name}]
    foreach name $cell_parts {
        element $elements $name $path
    }
    set lines {}
    dict for {key words} $elements {
        if {$key in $parts} {
            continue
        }
        if {[string index $key 0] ne "x"} {
            error "$path: [lindex $words 0] is a primitive element, which the model does not know (use a coil or a kit device)"
        }
        lassign [parts $words] instance nodes model parameters
        set kind ""
        dict for {pattern known} $kinds {
            if {[string match -nocase $pattern $model]} {
                set kind $known
                break
            }
        }
        if {$kind eq ""} {
            error "$path: $instance is a $model, which the model does not know as a line element"
        }
        set count [expr {$kind eq "coupled" ? 3 : $kind eq "follower" ? 5 : 2}]
        if {[llength $nodes] != $count} {
            error "$path: $instance joins [llength $nodes] nodes, where a $kind has $count"
        }

        # A follower is an element from in to out, its vgb, vdd and vss being bias
        if {$kind eq "follower"} {
            set nodes [lrange $nodes 0 1]
        }
        lappend lines [list $instance $kind {*}[lmap node $nodes {string tolower $node}]]
    }
    return $lines
}

# Put each passive between probe nodes and ground
# A coupled coil is placed twice with its tap grounded, driven once from each end, so that the
# bench reads its whole impedance matrix.
proc cells::passive_lines {elements lines path} {
    set deck {}
    set probes {}
    foreach line $lines {
        lassign $line name kind
        if {$kind eq "follower"} {
            continue
        }
        lassign [parts [element $elements $name $path]] instance nodes model parameters
        set probe [string tolower $name]
        if {$kind eq "coupled"} {
            foreach drive {1 2} {
                set a ${probe}_${drive}a
                set b ${probe}_${drive}b
                lappend deck "V$a $a 0 dc 0 ac [expr {$drive == 1 ? 1 : 0}]"
                lappend deck "V$b $b 0 dc 0 ac [expr {$drive == 2 ? 1 : 0}]"
                lappend deck [join [list ${instance}_$drive $a 0 $b $model {*}$parameters]]
                lappend probes "i(v$a)" "i(v$b)"
            }
            continue
        }
        set grounded [lrepeat [expr {[llength $nodes] - 1}] 0]
        lappend deck "V$probe $probe 0 dc 0 ac 1"
        lappend deck [join [list $instance $probe {*}$grounded $model {*}$parameters]]
        lappend probes "i(v$probe)"
    }
    list [join $deck \n] [join $probes]
}

# Place a follower twice, once driven at its input with its output open and once driven at its
# output, each copy's input held by the kit passives that reach it in the top netlist
# Their far ends are AC ground: vss at 0, vdd and vgb on their own supplies, and every other node on
# quiet, which the deck holds at VGB, the gate line's own DC level.
proc cells::follower_lines {elements lines name path} {
    lassign [parts [element $elements $name $path]] instance nodes model parameters
    lassign $nodes input output
    set deck {}
    foreach copy {gain zout} {
        set map [list [string tolower $input] ${copy}_in [string tolower $output] ${copy}_out vss 0 vdd vdd vgb vgb]
        set mapped [lmap node $nodes {
            set node [string tolower $node]
            expr {[dict exists $map $node] ? [dict get $map $node] : "quiet"}
        }]
        lappend deck "* $instance with its input's passives, [expr {$copy eq "gain" ? "driven at its input" : "driven at its output"}]"
        lappend deck [join [list ${instance}_$copy {*}$mapped $model {*}$parameters]]
        set held 0
        foreach line $lines {
            lassign $line other kind
            if {$kind eq "follower" || [string tolower $input] ni [lrange $line 2 end]} {
                continue
            }
            if {$kind ni {resistor capacitor}} {
                error "$path: $other reaches the input of $instance and is a $kind, where the follower bench takes kit resistors and capacitors"
            }
            lassign [parts [element $elements $other $path]] element_name element_nodes element_model element_parameters
            set mapped [lmap node $element_nodes {
                set node [string tolower $node]
                expr {[dict exists $map $node] ? [dict get $map $node] : "quiet"}
            }]
            lappend deck [join [list ${element_name}_$copy {*}$mapped $element_model {*}$element_parameters]]
            incr held
        }
        if {$held == 0} {
            error "$path: no kit passive reaches the input of $instance, so nothing holds it"
        }
    }
    join $deck \n
}

# Wrap the cells' lines in a subcircuit, with a probe port beside the bias at VGB
proc cells::wiring_lines {elements path} {
    variable wiring
    set lines [list ".subckt reeline_cells g1 d1 g2 d2 g3 d3 g4 d4 vgb vgb_load vdd vss xr sense"]
    foreach name $wiring {
        lassign [parts [element $elements $name $path]] instance nodes model parameters
        lappend lines [join [list $instance {*}$nodes $model {*}$parameters]]
    }
    lappend lines ".ends reeline_cells"
    join $lines \n
}

# Fill a bench deck's placeholders and write it into the run folder
proc cells::complete {template target substitutions} {
    set text [string map $substitutions [record::read_text $template]]
    if {[regexp {\$[A-Z_]+} $text left]} {
        error "[file tail $template]: placeholder $left is not filled"
    }
    write $target $text
}

proc cells::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    if {[string index $text end] ne "\n"} {
        puts $channel ""
    }
    close $channel
}

# Run one deck in batch and check its log and outputs
proc cells::simulate {folder deck outputs} {
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    set log [file rootname $deck].log
    set start [clock milliseconds]
    set failed [catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"} message]
    set text [record::read_text [file join $folder $log]]
    if {$failed} {
        error "ngspice failed on $deck ($message), see [file join $folder $log]"
    }
    if {[regexp -line -nocase {^.*\y(error|fatal|aborted|singular matrix|timestep too small)\y.*$} $text problem]} {
        error "ngspice reported a problem in $deck: [string trim $problem]"
    }
    foreach output $outputs {
        set path [file join $folder $output]
        if {![file isfile $path] || [file size $path] == 0} {
            error "$deck left no $output, see [file join $folder $log]"
        }
    }
    note [format "%s ran in %.1f s" $deck [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc cells::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this must run as a signoff command bench"
    }
    return $::env($name)
}

proc cells::main {} {
    variable root
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set temperature [environment SIGNOFF_TEMP]
    set top [file join $root netlist reeline.spice]
    variable opened
    set files [dict create]
    foreach subckt $opened {
        dict set files $subckt [defining $header $subckt]
        note "$subckt from [dict get $files $subckt]"
    }
    set elements [body $top $files]

    # Start ngspice as signoff does, on one thread
    write [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    write [file join $folder corner.txt] "corner $corner\ntemperature $temperature\n"

    # Measure the passives
    set lines [line_elements $elements $top]
    write [file join $folder lines.txt] "[join [lmap line $lines {join $line}] \n]\n"
    lassign [passive_lines $elements $lines $top] deck probes
    write [file join $folder passives_elements.spice] "* Line passives from netlist/reeline.spice\n$deck\n"
    complete [file join $root bench passives.sp] [file join $folder passives.sp] [list \
        \$SIGNOFF_HEADER $header \$ROOT $root \$PASSIVE_PROBES $probes]
    simulate $folder passives.sp passives.dat

    # Give the cell bench each drain's DC drop per ampere of each cell
    set values [params::passives [wrdata::load [file join $folder passives.dat] 1] $lines]
    set drops [params::drain_drops $lines $values]
    set deck {}
    for {set k 1} {$k <= 4} {incr k} {
        for {set j 1} {$j <= 4} {incr j} {
            lappend deck [format ".csparam drain_r%d%d = %.9e" $k $j [lindex $drops $k-1 $j-1]]
        }
    }
    write [file join $folder drain_line.spice] "* Drain line's DC resistance from OUT at the corner\n[join $deck \n]\n"

    # Measure the cells
    write [file join $folder cells_wiring.spice] \
        "* Cells as wired in netlist/reeline.spice\n[wiring_lines $elements $top]\n"
    complete [file join $root bench cells.sp] [file join $folder cells.sp] [list \
        \$SIGNOFF_HEADER $header \$SIGNOFF_NETLIST $netlist \$ROOT $root]
    set outputs {cells_bias.dat vgb_feed.dat}
    for {set k 1} {$k <= 4} {incr k} {
        lappend outputs cell${k}_gate.dat cell${k}_drain.dat
    }
    simulate $folder cells.sp $outputs

    # Measure each follower at the bias's VGB
    set followers [lsearch -all -inline -exact -index 1 $lines follower]
    if {[llength $followers] > 0} {
        top $folder
        set vgb [lindex [wrdata::real [wrdata::load [file join $folder cells_bias.dat] 1] vgb_v] 0]
    }
    foreach line $followers {
        set probe [string tolower [lindex $line 0]]
        write [file join $folder follower_$probe.spice] \
            "* [lindex $line 0] from netlist/reeline.spice\n[follower_lines $elements $lines [lindex $line 0] $top]\n"
        complete [file join $root bench follower.sp] [file join $folder follower_$probe.sp] [list \
            \$SIGNOFF_HEADER $header \$SIGNOFF_NETLIST $netlist \$TOP [file join $folder reeline_top.spice] \
            \$FOLLOWER_ELEMENTS follower_$probe.spice \$FOLLOWER_OUTPUT follower_$probe.dat \
            \$VGB [format %.6f $vgb]]
        simulate $folder follower_$probe.sp [list follower_$probe.dat]
    }

    # Fit the model's parameters, naming the run from the project's root
    cd $root
    set run [relative $folder]
    set output [file join $run reeline_params.sv]
    file delete $output
    if {[catch {exec [info nameofexecutable] model/params.tcl $run $output 2>@1} text]} {
        error "params.tcl failed: $text"
    }
    puts $text
    if {![file isfile $output]} {
        error "params.tcl wrote no $output"
    }
}

# Copy the top netlist into the run folder without its core, which comes from the sign-off netlist
proc cells::top {folder} {
    variable root
    set lines {}
    set dropped 0
    foreach line [split [record::read_text [file join $root netlist reeline.spice]] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            if {[file tail $name] eq "reeline_core.spice"} {
                lappend lines "* reeline_core comes from the sign-off netlist"
                incr dropped
                continue
            }
            if {[file pathtype $name] eq "relative"} {
                set line ".include [file join $root netlist $name]"
            }
        }
        lappend lines $line
    }
    if {$dropped != 1} {
        error "netlist/reeline.spice includes reeline_core.spice $dropped times, where once is expected"
    }
    write [file join $folder reeline_top.spice] [join $lines \n]
}

proc cells::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

source [file join $cells::root model params.tcl]

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch cells::main message]} {
        puts stderr "cells: $message"
        exit 1
    }
}
