# Script entry and figure output

namespace eval report {
    variable folder [file dirname [file normalize [info script]]]
    variable script ""
}

# Load measurement libraries from this folder
proc report::use {args} {
    variable folder
    foreach library $args {
        uplevel #0 [list source [file join $folder $library.tcl]]
    }
}

# Run a script body, print its figures, and exit non-zero on any error
proc report::main {name body} {
    variable script $name
    if {[catch {uplevel #0 $body} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    foreach {figure value} $figures {
        if {![numeric::finite $value]} {
            puts stderr "$name: $figure came out as '$value'"
            exit 1
        }
    }
    foreach {figure value} $figures {
        puts [format "%s = %.6g" $figure $value]
    }
    exit 0
}

# Check the argument count against a usage line
proc report::arguments {usage least {most ""}} {
    variable script
    if {$most eq ""} {
        set most $least
    }
    if {$::argc < $least || ($most ne "any" && $::argc > $most)} {
        error "usage: tclsh meas/$script.tcl $usage"
    }
    return $::argv
}

# Print a progress line, worded so that it never reads as a figure
proc report::note {text} {
    variable script
    puts "$script: $text"
    flush stdout
}

# Read a wrdata file and say what it holds
proc report::load {path {least 2}} {
    set table [wrdata::load $path $least]
    set xs [dict get $table x]
    note [format "%s holds %d %s of %s from %g to %g" [file tail $path] [llength $xs] \
        [expr {[llength $xs] == 1 ? "row" : "rows"}] [dict get $table scale] [lindex $xs 0] [lindex $xs end]]
    return $table
}

# Run another measurement script and gather its exit status, figures and messages
proc report::invoke {name args} {
    variable folder
    set channel [file tempfile errors]
    close $channel
    set command [list [info nameofexecutable] [file join $folder $name.tcl] {*}$args]
    set code [catch {exec {*}$command 2> $errors} output options]
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] class pid status
        if {$class ne "CHILDSTATUS"} {
            file delete $errors
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set channel [open $errors r]
    set messages [string trim [read $channel]]
    close $channel
    file delete $errors

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    dict create status $status figures $figures output $output errors $messages
}
