# Model testbench run

source [file join [file dirname [file dirname [file normalize [info script]]]] meas report.tcl]
report::use numeric record

namespace eval testbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compile the testbench against a parameter package, run it in a folder and read its figures
# It passes only if it reached its summary, counted no failure and exited cleanly.
proc testbench::run {folder package tag args} {
    variable root
    set folder [file normalize $folder]
    set package [file normalize $package]
    set image [file join $folder model_$tag.vvp]
    set log [file join $folder model_$tag.log]
    set sources [list $package [file join $root model reeline_model.sv] [file join $root model reeline_model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    set failed [catch {exec sh -c "cd '$folder' && exec vvp -n '$image' $args > '$log' 2>&1"} message]
    set text [record::read_text $log]
    set summaries [regexp -all -line -inline {^(\d+) passed, (\d+) failed$} $text]
    if {[llength $summaries] == 0} {
        error "the model's testbench did not finish, see $log"
    }
    lassign [lrange $summaries end-2 end] line passed count
    if {$failed || $count != 0} {
        error "the model's testbench failed $count checks, see $log"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set figures $name [numeric::number $value "$name in $log"]
    }
    list $passed $figures $log
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh model/testbench.tcl PACKAGE FOLDER"
        exit 1
    }
    lassign $argv package folder
    file mkdir $folder
    puts "model testbench with $package"
    set code [catch {testbench::run $folder $package test} result]
    set log [file join $folder model_test.log]
    if {[file isfile $log]} {
        puts -nonewline [record::read_text $log]
    }
    if {$code} {
        puts "model testbench: $result"
        exit 1
    }
}
