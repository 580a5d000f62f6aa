# Low-end tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-lowend-[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected within $tolerance"}
}

# Shelf of gain 4 with a zero at one corner and a pole at the other, in MHz
proc shelf {zero pole f} {
    cx::div [list 4.0 [expr {4.0 * $f / $zero}]] [list 1.0 [expr {$f / $pole}]]
}

# Level in dB of the same shelf, worked by hand
proc shelf_db {zero pole f} {
    expr {20 * log10(4.0) + 10 * log10(1 + ($f / $zero) ** 2) - 10 * log10(1 + ($f / $pole) ** 2)}
}

# Write the load's voltage, S21 / 2, over a log sweep from 100 kHz to 2 GHz
proc write_sweep {name network {probe v(p2)} {from 1e5}} {
    set frequencies {}
    set values {}
    for {set i 0} {$from * 10 ** ($i / 50.0) <= 2e9 * 1.0001} {incr i} {
        set f [expr {$from * 10 ** ($i / 50.0)}]
        lappend frequencies $f
        lappend values [cx::scale [{*}$network [expr {$f / 1e6}]] 0.5]
    }
    set path [file join $::scratch $name.dat]
    wrdata::write $path frequency $frequencies $probe $values
    return $path
}

# Figures of lowend.tcl, or its message when it fails
proc lowend {path} {
    set run [report::invoke lowend $path]
    if {[dict get $run status] != 0} {
        return [list failed [string map [list $::scratch/ ""] [dict get $run errors]]]
    }
    dict get $run figures
}

puts "lowend tests: falling shelf"
test lowend-1.1 {a shelf falling from 1 MHz gives its lift at 1 MHz} -body {
    set figures [lowend [write_sweep falling {shelf 10.0 5.0}]]
    set lift [expr {[shelf_db 10.0 5.0 1.0] - [shelf_db 10.0 5.0 100.0]}]
    list [near [dict get $figures lift_db] $lift 0.01] [near [dict get $figures lift_mhz] 1.0 1e-6] \
        [near [dict get $figures s21_1m_db] [shelf_db 10.0 5.0 1.0] 0.01] \
        [near [dict get $figures s21_100m_db] [shelf_db 10.0 5.0 100.0] 0.01] \
        [near [dict get $figures sag_db] 0.0 1e-9]
} -result {ok ok ok ok ok}

puts "lowend tests: rising shelf"
test lowend-1.2 {the same shelf turned round has no lift and sags to its 1 MHz value} -body {
    set figures [lowend [write_sweep rising {shelf 5.0 10.0}]]
    set sag [expr {[shelf_db 5.0 10.0 100.0] - [shelf_db 5.0 10.0 1.0]}]
    list [near [dict get $figures lift_db] 0.0 1e-9] [near [dict get $figures lift_mhz] 100.0 1e-6] \
        [near [dict get $figures s21_1m_db] [shelf_db 5.0 10.0 1.0] 0.01] \
        [near [dict get $figures sag_db] $sag 0.01] [near [dict get $figures sag_mhz] 1.0 1e-6]
} -result {ok ok ok ok ok}

puts "lowend tests: inputs that must fail"
test lowend-2.1 {a missing sweep fails} -body {
    lowend [file join $scratch absent.dat]
} -result {failed {lowend: absent.dat: no such file}}

test lowend-2.2 {a sweep of the input port instead of the load fails} -body {
    lassign [lowend [write_sweep input {shelf 10.0 5.0} v(p1)]] status
    set status
} -result failed

test lowend-2.3 {a sweep that starts above 1 MHz fails} -body {
    lassign [lowend [write_sweep late {shelf 10.0 5.0} v(p2) 2e6]] status
    set status
} -result failed

test lowend-2.4 {a sweep written from its top frequency down fails} -body {
    set path [write_sweep reversed {shelf 10.0 5.0}]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel [join [lreverse [lrange $lines 1 end]] \n]
    close $channel
    lassign [lowend $path] status
    set status
} -result failed

file delete -force $scratch
cleanupTests
