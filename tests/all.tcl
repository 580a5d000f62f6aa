# Measurement test runner

set here [file dirname [file normalize [info script]]]

# Tests known to fail, kept in the suite and reported by name
set listed_misses {}

set passed 0
set failed 0
set misses {}
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    puts "== $name"
    flush stdout

    # Feed each file to its own tclsh with stdout line-buffered, so that progress shows as tests finish
    set bootstrap [join [list \
        "fconfigure stdout -buffering line" \
        [list set argv0 $path] \
        "set argv {}" \
        "set argc 0" \
        [list source $path]] \n]
    set channel [open |[list [info nameofexecutable] << $bootstrap 2>@1] r]
    set total ""
    set failures {}
    set passes {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failures $test
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            lappend passes $test
        }
        regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line \
            -> total file_passed file_skipped file_failed
    }
    if {[catch {close $channel} message] || $total eq ""} {
        puts "$name did not finish"
        incr failed
        continue
    }

    # Count a skipped test as failed, because a check that cannot run never passes
    incr passed $file_passed
    incr failed $file_skipped
    incr failed $file_failed
    foreach test $failures {
        if {$test in $listed_misses} {
            puts "listed miss: $test"
            lappend misses $test
            incr failed -1
        }
    }
    foreach test $passes {
        if {$test in $listed_misses} {
            puts "listed miss $test now passes"
        }
    }
}

if {[llength $misses] > 0} {
    puts "[llength $misses] listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
