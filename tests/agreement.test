# Model agreement tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric agreement

# Sweep 0.05 to 8 GHz, 50 points a decade, of a level that falls 1 dB a GHz
proc sweep {{offset 0.0}} {
    set fs {}
    set values {}
    for {set i 0} {$i <= 110} {incr i} {
        set f [expr {0.05e9 * 10 ** ($i / 50.0)}]
        lappend fs $f
        lappend values [expr {14.0 - $f / 1e9 + $offset}]
    }
    list $fs $values
}

test agreement-1.1 {a model 0.25 dB above the reference reads 0.25 dB, not more or less} -body {
    lassign [sweep] fs values
    lassign [sweep 0.25] model_fs model_values
    lassign [agreement::band $fs $values $model_fs $model_values 0.1e9 5e9] difference
    format %.6f $difference
} -result 0.250000

test agreement-1.2 {the sign follows the model, and the worst is found at either end of the band} -body {
    lassign [sweep] fs values
    set low [lmap f $fs value $values {expr {$f < 0.2e9 ? $value - 0.4 : $value - 0.1}}]
    set high [lmap f $fs value $values {expr {$f > 4e9 && $f <= 5e9 ? $value + 0.4 : $value + 0.1}}]
    set first [agreement::band $fs $values $fs $low 0.1e9 5e9]
    set second [agreement::band $fs $values $fs $high 0.1e9 5e9]
    list [format %.3f [lindex $first 0]] [expr {[lindex $first 1] < 0.2e9}] \
        [format %.3f [lindex $second 0]] [expr {[lindex $second 1] > 4e9}]
} -result {-0.400 1 0.400 1}

test agreement-1.3 {a difference beyond the band is not counted} -body {
    lassign [sweep] fs values
    set model [lmap f $fs value $values {expr {$f > 6e9 ? $value + 3.0 : $value}}]
    format %.6f [lindex [agreement::band $fs $values $fs $model 0.1e9 5e9] 0]
} -result 0.000000

test agreement-2.1 {a model sweep short of the band fails} -body {
    lassign [sweep] fs values
    agreement::band $fs $values [lrange $fs 0 80] [lrange $values 0 80] 0.1e9 5e9
} -returnCodes error -match glob -result {the model sweep covers 0.05 to * GHz, short of 0.1 to 5 GHz}

test agreement-2.2 {a garbled value fails} -body {
    lassign [sweep] fs values
    agreement::band $fs [lreplace $values 40 40 1.2x3] $fs $values 0.1e9 5e9
} -returnCodes error -match glob -result {the reference sweep holds '1.2x3' dB at '*' Hz}

test agreement-2.3 {an empty sweep fails} -body {
    lassign [sweep] fs values
    agreement::band {} {} $fs $values 0.1e9 5e9
} -returnCodes error -result {the reference sweep holds 0 frequencies and 0 values}

cleanupTests
