# Start-up record

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric wrdata record

if {$argc != 3} {
    puts stderr "usage: tclsh doc/startup.tcl VARIANT RUN_FOLDER OUTPUT"
    exit 1
}
lassign $argv variant folder output
set order {typical slow fast slow_cold fast_hot_low_supply slow_passives_low_cold slow_passives_low_hot
    fast_passives_high_cold fast_passives_high_hot slow_cold_ramp_100ns fast_ramp_100ns
    slow_cold_ramp_1ms fast_ramp_1ms}

# Put the known corners in their order and any other after them
proc ranked {names order} {
    set known [lmap name $order {expr {$name in $names ? $name : [continue]}}]
    concat $known [lsort [lmap name $names {expr {$name in $order ? [continue] : $name}}]]
}

if {[catch {
    set rows {}
    set runs {}

    # Gather the 10 us ramps at every corner and crossing, then the other ramps
    foreach {run bench} {supply_10us startup ramps startup_ramp} {
        set base [file join $folder $run spec $bench]
        if {![file isdirectory $base]} {
            error "$base: no such folder"
        }
        set corners [ranked [lmap path [glob -nocomplain -type d -directory $base *] {file tail $path}] $order]
        if {[llength $corners] == 0} {
            error "$base holds no run"
        }
        foreach corner $corners {
            set path [file join $base $corner]
            lappend runs $path
            set figures [record::figures [file join $path post.log]]
            foreach name {settle_us peak_ratio} {
                if {![dict exists $figures $name]} {
                    error "[file join $path post.log]: no $name"
                }
            }
            if {$bench eq "startup"} {
                set ramp "10 us"
            } elseif {![regexp {\.param ramp=(\S+)} [record::read_text [file join $path run.sp]] -> seconds]} {
                error "[file join $path run.sp]: no ramp parameter"
            } else {
                set ramp [expr {$seconds < 1e-6 ? "[record::format_number [expr {$seconds * 1e9}]] ns"
                    : $seconds < 1e-3 ? "[record::format_number [expr {$seconds * 1e6}]] us"
                    : "[record::format_number [expr {$seconds * 1e3}]] ms"}]
            }
            lappend rows [list $corner [record::corner $path] $ramp \
                [format %.2f [dict get $figures settle_us]] [format %.3f [dict get $figures peak_ratio]] \
                "``signoff sim bench/startup.toml $bench -D variant=$variant --corner $corner``"]
            puts "startup: $bench at $corner read"
        }
    }
    set netlist [record::netlist $runs]
} message]} {
    puts stderr "startup: $message"
    exit 1
}

set text "Start-up
========

The constant-gm core starts from its own start-up branch (XMs1 to XMs3) once the supply is high
enough, and the node start stays high until then. While start is high, XMs4 lifts VCAS toward
VDD - Vth and XMs5 holds the replica node xr at ground, so the replica amplifier drives VCAS up as
soon as the core runs, and VGB never runs ahead of VCAS. The OTA's 40 uA tail then slews VCAS at
up to 0.9 V/us into its 45 pF. The gate line and the 1 nF input block of the bench charge from the
return follower. The cell current peaks at up to 2.2 times its final value after a 10 us ramp,
and higher after a 100 ns ramp at ff, 1.98 V, -40 C with passives high, a case that the table does
not list. It never passed its final value before the follower drove the return. The follower pulls
its output up through a pfet but down only through a sink of about 150 uA, which has to discharge
the gate line and the 1 nF block. That asymmetry is the suspected cause, and the peak stands open in
signoff/pending.

The table gives the time from the start of the supply ramp until the mean cell current stays within
5% of its final value, and the peak cell current over the final value (1 when the current never
passes it), on $netlist. The specification's start-up row holds the 10 us ramp at 20 us. A
1 ms ramp is slow enough for the bias to follow the supply, so the current settles before the ramp
ends. You can repeat every run with ``make startup``.

"
append text [record::list_table {Corner Conditions "Supply ramp" "Settled (us)" "Peak over final" Run} $rows]
append text \n

record::write $output doc/startup.tcl $folder $text
puts "startup: wrote $output"
