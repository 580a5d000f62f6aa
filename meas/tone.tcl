# Tone amplitude and compression

namespace eval tone {
    variable z0 50.0
}

# End of the whole periods of the tone that fit in [t0, t1]
proc tone::window_end {frequency t0 t1 what} {
    if {$frequency <= 0.0} {
        error "tone frequency must be positive"
    }
    set periods [expr {floor(($t1 - $t0) * $frequency + 1e-6)}]
    if {$periods < 1} {
        error [format "%s window %g to %g s holds no whole period at %g Hz" $what $t0 $t1 $frequency]
    }
    expr {$t0 + $periods / $frequency}
}

# Take one DFT bin over the whole periods that fit in [t0, t1]
#
# The trapezoid rule runs on the products of the samples with the bin's cosine and sine. It integrates
# the tone's own term exactly on any grid, so nonuniform transient steps need no resampling.
proc tone::phasor {ts xs frequency t0 t1 what} {
    set pi [expr {acos(-1.0)}]
    set end [window_end $frequency $t0 $t1 $what]
    lassign [numeric::segment $ts $xs $t0 $end $what] times values

    set omega [expr {2.0 * $pi * $frequency}]
    set cosine 0.0
    set sine 0.0
    set previous_t ""
    foreach t $times x $values {
        set c [expr {$x * cos($omega * $t)}]
        set s [expr {$x * sin($omega * $t)}]
        if {$previous_t ne ""} {
            set h [expr {0.5 * ($t - $previous_t)}]
            set cosine [expr {$cosine + $h * ($c + $previous_c)}]
            set sine [expr {$sine + $h * ($s + $previous_s)}]
        }
        set previous_t $t
        set previous_c $c
        set previous_s $s
    }
    set span [expr {$end - $t0}]
    list [expr {2.0 * $cosine / $span}] [expr {-2.0 * $sine / $span}]
}

proc tone::amplitude {ts xs frequency t0 t1 what} {
    cx::abs [phasor $ts $xs $frequency $t0 $t1 $what]
}

# Read both tone amplitudes of one transient file
proc tone::amplitudes {table frequency t0 t1} {
    set ts [wrdata::scale $table time]
    set name [file tail [dict get $table path]]
    set source [amplitude $ts [wrdata::real $table v(src)] $frequency $t0 $t1 "$name v(src)"]
    set output [amplitude $ts [wrdata::real $table v(p2)] $frequency $t0 $t1 "$name v(p2)"]
    if {$source == 0.0} {
        error [format "%s: v(src) carries no tone at %g Hz" $name $frequency]
    }
    list $source $output
}

# Average a record over the same whole periods as the tone
proc tone::mean {ts xs frequency t0 t1 what} {
    set end [window_end $frequency $t0 $t1 $what]
    lassign [numeric::segment $ts $xs $t0 $end $what] times values
    expr {[numeric::trapezoid $times $values] / ($end - $t0)}
}

# Supply power of one transient file in W, from VDD and from the drain's feed into OUT
# ngspice gives a source's current into its positive node, so VDD delivers -i(vdd), while
# i(vdrain) is the ammeter's current into OUT. Each must deliver power.
proc tone::supply_power {table frequency t0 t1} {
    set ts [wrdata::scale $table time]
    set name [file tail [dict get $table path]]
    set total 0.0
    foreach {supply voltage current sign} {VDD v(vdd) i(vdd) -1.0 drain v(tee) i(vdrain) 1.0} {
        set products [lmap v [wrdata::real $table $voltage] i [wrdata::real $table $current] {
            expr {$sign * $v * $i}
        }]
        set power [mean $ts $products $frequency $t0 $t1 "$name $current"]
        if {!($power > 0.0)} {
            error [format "%s: the %s supply delivers no power (%g W from %s and %s)" \
                $name $supply $power $voltage $current]
        }
        set total [expr {$total + $power}]
    }
    return $total
}

# Compute the gain from the open-circuit source to the load, which equals |S21| for a linear circuit
proc tone::gain {source output what} {
    numeric::db20 [expr {$output / ($source / 2.0)}] "$what gain"
}

# Convert the amplitudes to available input power and output power in dBm
proc tone::powers {source output what} {
    variable z0
    set available [expr {($source / 2.0) ** 2 / (2.0 * $z0) / 1e-3}]
    set delivered [expr {$output ** 2 / (2.0 * $z0) / 1e-3}]
    list [numeric::db10 $available "$what input power"] [numeric::db10 $delivered "$what output power"]
}

# Read the step files named in a list, each relative to the list's folder
proc tone::step_files {list} {
    if {![file isfile $list]} {
        error "$list: no such file"
    }
    set channel [open $list r]
    set names [lmap line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        file join [file dirname $list] $line
    }]
    close $channel
    if {[llength $names] < 2} {
        error "$list names [llength $names] step files where two or more are needed"
    }
    return $names
}

# Measure input and output power of each step file named in a list
proc tone::steps {list frequency t0 t1} {
    set names [step_files $list]
    set inputs {}
    set outputs {}
    set step 0
    foreach name $names {
        set table [report::load $name]
        lassign [amplitudes $table $frequency $t0 $t1] source output
        lassign [powers $source $output [file tail $name]] input delivered
        report::note [format "step %d in %.2f dBm out %.2f dBm gain %.3f dB" \
            $step $input $delivered [expr {$delivered - $input}]]
        lappend inputs $input
        lappend outputs $delivered
        incr step
    }
    list $inputs $outputs
}

# Read the supply power of each step file named in a list, in W
proc tone::supplies {list frequency t0 t1} {
    set powers {}
    set step 0
    foreach name [step_files $list] {
        set power [supply_power [wrdata::load $name] $frequency $t0 $t1]
        report::note [format "step %d supply %.2f mW" $step [expr {$power * 1e3}]]
        lappend powers $power
        incr step
    }
    return $powers
}

# Find the 1 dB compression point from steps of rising input power
proc tone::compression {inputs outputs} {
    if {[llength $inputs] < 2 || [llength $inputs] != [llength $outputs]} {
        error "compression needs two or more steps, each with an input and an output power"
    }
    set previous ""
    foreach input $inputs {
        if {$previous ne "" && $input <= $previous} {
            error [format "input power does not rise from step to step (%.3f then %.3f dBm)" $previous $input]
        }
        set previous $input
    }

    # Take the small-signal gain from the first step
    set gains [lmap input $inputs output $outputs {expr {$output - $input}}]
    set small [lindex $gains 0]
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set drop [expr {$small - [lindex $gains $i]}]
        if {$drop >= 1.0} {
            set before [expr {$small - [lindex $gains $i-1]}]
            set u [expr {(1.0 - $before) / ($drop - $before)}]
            set input [expr {[lindex $inputs $i-1] + $u * ([lindex $inputs $i] - [lindex $inputs $i-1])}]
            return [list [expr {$input + $small - 1.0}] $input $small]
        }
    }
    error [format "gain never falls 1 dB below its small-signal %.3f dB (last step %.3f dBm in, %.3f dB)" \
        $small [lindex $inputs end] [lindex $gains end]]
}
