# Compression script tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata tone swing
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-p1db-[pid]]
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Figures of p1db.tcl, or its message when it fails
proc p1db {args} {
    set run [report::invoke p1db {*}$args]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

# Supplies of the known steps: 1.5 V on both, VDD delivering 6 mA and the drain 20 mA plus 0.2 mA a dB
# of level above -30 dB, each with a ripple that whole periods of the tone cancel
set supply_v 1.5
set vdd_a 6e-3
proc drain_a {level} {
    expr {20e-3 + 0.2e-3 * ($level + 30)}
}

# Write the transient of one step through y = a1 x - a3 x^3, where x is the available amplitude at the port
proc write_step {path amplitude a1 a3 seed {level 0}} {
    set pi [expr {acos(-1)}]
    expr {srand($seed)}
    set times {0.0}
    set t 0.0
    while {$t < 6e-9} {
        set t [expr {min(6e-9, $t + 20e-12 * (0.3 + 1.4 * rand()))}]
        lappend times $t
    }
    set port [lmap t $times {expr {$amplitude * cos(2 * $pi * 1e9 * $t)}}]
    set drain [drain_a $level]
    wrdata::write $path time $times \
        v(src) [lmap x $port {expr {2 * $x}}] \
        v(p2) [lmap x $port {expr {$a1 * $x - $a3 * $x ** 3}}] \
        v(vdd) [lmap t $times {set ::supply_v}] \
        i(vdd) [lmap t $times {expr {-$::vdd_a * (1 + 0.5 * sin(2 * $pi * 1e9 * $t))}}] \
        v(tee) [lmap t $times {set ::supply_v}] \
        i(vdrain) [lmap t $times {expr {$drain * (1 + 0.3 * cos(4 * $pi * 1e9 * $t))}}]
}

# Write steps in the given order of levels, in dB against a reference amplitude, and their list
proc write_steps {name reference levels a1 a3} {
    file mkdir [file join $::scratch $name]
    set names {}
    set step 0
    foreach level $levels {
        set file [format "%s/step_%02d.dat" $name $step]
        write_step [file join $::scratch $file] [expr {$reference * 10 ** ($level / 20.0)}] $a1 $a3 $step \
            $level
        lappend names [file tail $file]
        incr step
    }
    set list [file join $::scratch $name steps.txt]
    set channel [open $list w]
    puts $channel [join $names \n]
    close $channel
    return $list
}

proc levels {from to step} {
    set result {}
    for {set level $from} {$level <= $to + 1e-9} {set level [expr {$level + $step}]} {
        lappend result $level
    }
    return $result
}

# Available power in dBm of an amplitude at the port
proc dbm {amplitude} {
    expr {10 * log10($amplitude ** 2 / 100.0 / 1e-3)}
}

# Known cubic

test p1db-1.1 {cubic with gain 3: 1 dB point at sqrt(0.145 a1 / a3)} -body {
    set knee [expr {sqrt(0.145 * 3 / 20.0)}]
    set figures [p1db [write_steps gain 0.14748 [levels -30 3 1] 3 20] 1e9 1e-9 5e-9]
    list [near [dict get $figures ip1db_dbm] [dbm $knee] 0.03] \
        [near [dict get $figures op1db_dbm] [expr {[dbm $knee] + 20 * log10(3) - 1}] 0.03] \
        [near [dict get $figures gain_ss_db] [expr {20 * log10(3)}] 0.005]
} -result {ok ok ok}

test p1db-1.2 {cubic with loss: the knee moves with a1 / a3} -body {
    set knee [expr {sqrt(0.145 * 0.5 / 2.0)}]
    set figures [p1db [write_steps loss 0.19 [levels -30 4 0.5] 0.5 2] 1g 1n 5n]
    list [near [dict get $figures ip1db_dbm] [dbm $knee] 0.03] \
        [near [dict get $figures op1db_dbm] [expr {[dbm $knee] + 20 * log10(0.5) - 1}] 0.03] \
        [near [dict get $figures gain_ss_db] [expr {20 * log10(0.5)}] 0.005]
} -result {ok ok ok}

# Output power at the top step and efficiency at the 1 dB point

# Output power in dBm of the fundamental of a1 x - a3 x^3 at port amplitude x
proc cubic_dbm {x a1 a3} {
    dbm [expr {$a1 * $x - 0.75 * $a3 * $x ** 3}]
}

# Power-added efficiency in percent at the 1 dB point of a cubic, whose level is ip1db over the reference
proc cubic_pae {ip1db op1db reference} {
    set level [expr {$ip1db - [dbm $reference]}]
    set supply [expr {$::supply_v * ($::vdd_a + [drain_a $level])}]
    expr {100.0 * (10 ** ($op1db / 10.0) - 10 ** ($ip1db / 10.0)) * 1e-3 / $supply}
}

test p1db-4.1 {top step's output power and the efficiency at the 1 dB point of a known cubic} -body {
    set knee [expr {sqrt(0.145 * 3 / 20.0)}]
    set ip1db [dbm $knee]
    set op1db [expr {$ip1db + 20 * log10(3) - 1}]
    set figures [p1db [write_steps efficiency 0.14748 [levels -30 3 1] 3 20] 1e9 1e-9 5.5e-9]
    list [near [dict get $figures psat_dbm] [cubic_dbm [expr {0.14748 * 10 ** 0.15}] 3 20] 0.02] \
        [near [dict get $figures supply_1db_mw] \
            [expr {1e3 * $::supply_v * ($::vdd_a + [drain_a [expr {$ip1db - [dbm 0.14748]}]])}] 0.05] \
        [near [dict get $figures pae_pct] [cubic_pae $ip1db $op1db 0.14748] 0.02] \
        [format %.1f [dict get $figures pae_pct]]
} -result {ok ok ok 2.8}

test p1db-4.2 {the top step gives the saturated power even where a lower step gave more} -body {
    set figures [p1db [write_steps overdriven 0.14748 [levels -30 7 1] 3 20] 1e9 1e-9 5e-9]
    set peak [cubic_dbm [expr {sqrt(3 / 45.0)}] 3 20]
    set top [cubic_dbm [expr {0.14748 * 10 ** 0.35}] 3 20]
    list [near [dict get $figures psat_dbm] $top 0.02] [expr {$peak - $top > 1}]
} -result {ok 1}

test p1db-4.3 {a larger drain current lowers the efficiency in proportion} -body {
    set list [write_steps heavier 0.14748 [levels -30 3 1] 3 20]
    set light [dict get [p1db $list 1e9 1e-9 5e-9] pae_pct]
    set ::vdd_a 46e-3
    set list [write_steps heavier 0.14748 [levels -30 3 1] 3 20]
    set ::vdd_a 6e-3
    set heavy [dict get [p1db $list 1e9 1e-9 5e-9] pae_pct]
    set knee [expr {sqrt(0.145 * 3 / 20.0)}]
    set drain [drain_a [expr {[dbm $knee] - [dbm 0.14748]}]]
    near [expr {$light / $heavy}] [expr {(46e-3 + $drain) / (6e-3 + $drain)}] 0.005
} -result ok

# Failures

test p1db-2.1 {steps listed in falling power fail} -body {
    p1db [write_steps falling 0.14748 [lreverse [levels -30 3 1]] 3 20] 1e9 1e-9 5e-9
} -match glob -result {failed {p1db: input power does not rise from step to step (-3.6?? then -4.6?? dBm)}}

test p1db-2.2 {a linear circuit never compresses, which fails} -body {
    p1db [write_steps linear 0.14748 [levels -30 3 1] 3 0] 1e9 1e-9 5e-9
} -match glob -result {failed {p1db: gain never falls 1 dB below its small-signal 9.542 dB (last step -3.6?? dBm in, 9.542 dB)}}

test p1db-2.3 {a step file named but missing fails} -body {
    set list [write_steps missing 0.14748 [levels -30 3 1] 3 20]
    file delete [file join [file dirname $list] step_05.dat]
    p1db $list 1e9 1e-9 5e-9
} -result {failed {p1db: missing/step_05.dat: no such file}}

test p1db-2.4 {an empty list fails} -body {
    close [open [file join $scratch empty.txt] w]
    p1db [file join $scratch empty.txt] 1e9 1e-9 5e-9
} -result {failed {p1db: empty.txt names 0 step files where two or more are needed}}

test p1db-2.5 {a missing list fails} -body {
    p1db [file join $scratch absent.txt] 1e9 1e-9 5e-9
} -result {failed {p1db: absent.txt: no such file}}

test p1db-2.6 {a window outside the steps fails} -body {
    p1db [write_steps window 0.14748 [levels -30 3 1] 3 20] 1e9 4e-9 8e-9
} -result {failed {p1db: step_00.dat v(src) window end 8e-09 is outside the data (0 to 6e-09)}}

test p1db-2.7 {a step file without the drain's current fails} -body {
    set list [write_steps no_drain 0.14748 [levels -30 3 1] 3 20]
    set path [file join [file dirname $list] step_04.dat]
    set table [wrdata::load $path]
    wrdata::write $path time [wrdata::scale $table time] \
        {*}[concat {*}[lmap name {v(src) v(p2) v(vdd) i(vdd) v(tee)} {list $name [wrdata::real $table $name]}]]
    p1db $list 1e9 1e-9 5e-9
} -match glob -result {failed {p1db: */step_04.dat: no vector 'i(vdrain)' (it holds v(src), v(p2), v(vdd), i(vdd), v(tee))}}

test p1db-2.8 {a garbled current fails} -body {
    set list [write_steps garbled 0.14748 [levels -30 3 1] 3 20]
    set path [file join [file dirname $list] step_02.dat]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set row [lindex $lines 5]
    lset lines 5 [string replace $row end-16 end " 2.5e-3mA"]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    p1db $list 1e9 1e-9 5e-9
} -match glob -result {failed {p1db: */step_02.dat: line 6 holds '*mA', which is not a number}}

test p1db-2.9 {VDD's current read with its sign swapped fails} -body {
    set ::vdd_a -6e-3
    set list [write_steps swapped 0.14748 [levels -30 3 1] 3 20]
    set ::vdd_a 6e-3
    p1db $list 1e9 1e-9 5e-9
} -match glob -result {failed {p1db: step_00.dat: the VDD supply delivers no power (-0.0089* W from v(vdd) and i(vdd))}}

# Peak voltages across M2

# Write one step whose cells' drains swing by the given amplitudes about 1 V, sources by a fifth
# of that in antiphase about 0.3 V, and gates held at 1.2 V
proc write_swing {path amplitudes {terminals {d xb cg}}} {
    set pi [expr {acos(-1)}]
    set times {}
    for {set i 0} {$i <= 600} {incr i} {
        lappend times [expr {$i * 1e-11}]
    }
    set columns [list v(src) [lmap t $times {expr {0.1 * cos(2 * $pi * 1e9 * $t)}}] \
        v(p2) [lmap t $times {expr {0.3 * cos(2 * $pi * 1e9 * $t)}}]]
    set cell 1
    foreach amplitude $amplitudes {
        foreach terminal $terminals {
            set values [lmap t $times {
                set x [expr {cos(2 * $pi * 1e9 * $t)}]
                switch $terminal {
                    d {expr {1.0 + $amplitude * $x}}
                    xb {expr {0.3 - 0.2 * $amplitude * $x}}
                    cg {expr {1.2}}
                }
            }]
            lappend columns v(xdut.$terminal$cell) $values
        }
        incr cell
    }
    wrdata::write $path time $times {*}$columns
}

test p1db-3.1 {peak Vds and Vdg of two cells, the larger swing in either place} -body {
    write_swing [file join $scratch swing_a.dat] {0.5 0.25}
    write_swing [file join $scratch swing_b.dat] {0.25 0.5}
    set a [swing::peaks [wrdata::load [file join $scratch swing_a.dat]] 1e-9 5e-9]
    set b [swing::peaks [wrdata::load [file join $scratch swing_b.dat]] 1e-9 5e-9]
    list [lmap x [dict get $a 1] {format %.4f $x}] [lmap x [dict get $a 2] {format %.4f $x}] \
        [format %.4f [swing::worst $a]] [format %.4f [swing::worst $b]] [lmap x [dict get $b 2] {format %.4f $x}]
} -result {{1.3000 0.3000} {1.0000 0.0500} 1.3000 1.3000 {1.3000 0.3000}}

test p1db-3.2 {the rating is reached between steps, by linear interpolation} -body {
    format %.4f [swing::safe_input {0 2 4 6} {1.0 1.5 2.0 2.5} 1.95]
} -result 3.8000

test p1db-3.3 {a rating never reached gives no input power} -body {
    swing::safe_input {0 2 4 6} {1.0 1.5 1.6 1.7} 1.95
} -result {}

test p1db-3.4 {a rating passed at the first step fails} -body {
    swing::safe_input {0 2} {2.0 2.5} 1.95
} -returnCodes error -result {M2 passes 1.950 V at the first step already (2.000 V)}

test p1db-3.5 {a cell without its gate vector fails} -body {
    write_swing [file join $scratch swing_c.dat] {0.5} {d xb}
    swing::peaks [wrdata::load [file join $scratch swing_c.dat]] 1e-9 5e-9
} -returnCodes error -result {swing_c.dat: cell 1 has no cg vector}

test p1db-3.6 {a step file with no M2 vectors fails when a rating is given} -body {
    p1db [write_steps bare 0.14748 [levels -30 3 1] 3 20] 1e9 1e-9 5e-9 1.95
} -result {failed {p1db: step_00.dat: holds no M2 drain, source or gate vector}}

file delete -force $scratch
cleanupTests
