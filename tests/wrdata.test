# Reader tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas report.tcl]
report::use numeric wrdata
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-wrdata-[pid]]
file mkdir $scratch

# Write a scratch file from lines of text
proc scratch_file {name args} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join $args \n]
    close $channel
    return $path
}

# Return the reader's message, or what it read when it should have failed
proc refusal {path {least 2}} {
    if {[catch {wrdata::load $path $least} message]} {
        return [string map [list $::scratch/ ""] $message]
    }
    return "read [llength [dict get $message x]] rows"
}

set header " frequency v(p1) v(p1) v(p2) v(p2)"

# Files as ngspice writes them

test wrdata-1.1 {pad sweep reads as two complex vectors} -body {
    set table [wrdata::load [file join $cases pad_fwd.dat]]
    list [dict get $table scale] [llength [dict get $table x]] [wrdata::names $table] \
        [wrdata::is_complex $table v(p1)] [lindex [wrdata::complex $table v(p2)] 0]
} -result {frequency 47 {v(p1) v(p2)} 1 {0.25022242 0.0}}

test wrdata-1.2 {tone transient reads as real vectors} -body {
    set table [wrdata::load [file join $cases pad_tone.dat]]
    list [dict get $table scale] [wrdata::is_complex $table v(src)] [lindex [wrdata::real $table v(p2)] 1]
} -result {time 0 0.000314438684}

test wrdata-1.3 {vector names match without regard to case} -body {
    set table [wrdata::load [file join $cases pad_fwd.dat]]
    lindex [wrdata::complex $table V(P1)] 0
} -result {0.49977758 0.0}

test wrdata-1.4 {a single row is accepted where one is enough} -body {
    set table [wrdata::load [file join $cases noise_load.dat] 1]
    wrdata::real $table inoise_spectrum
} -result 8.94860962e-10

test wrdata-1.5 {magnitude serves real and complex vectors} -body {
    set path [scratch_file mixed.dat " frequency a a b" " 1 3 -4 -2" " 2 0 1 5"]
    set table [wrdata::load $path]
    list [wrdata::magnitude $table a] [wrdata::magnitude $table b]
} -result {{5.0 1.0} {2.0 5.0}}

test wrdata-1.6 {trailing blank lines and carriage returns are accepted} -body {
    set path [scratch_file crlf.dat " time v(a)\r" " 0 1\r" " 1e-9 2\r" "" ""]
    wrdata::real [wrdata::load $path] v(a)
} -result {1.0 2.0}

test wrdata-1.7 {written files read back the same} -body {
    set path [file join $scratch round.dat]
    wrdata::write $path frequency {1e9 2e9} v(p1) {{0.5 -0.25} {0.125 1e-3}} gain {3 4}
    set table [wrdata::load $path]
    list [wrdata::complex $table v(p1)] [wrdata::real $table gain]
} -result {{{0.5 -0.25} {0.125 0.001}} {3.0 4.0}}

# Missing and garbled input

test wrdata-2.1 {a missing file fails} -body {
    refusal [file join $scratch absent.dat]
} -result {absent.dat: no such file}

test wrdata-2.2 {an empty file fails} -body {
    refusal [scratch_file empty.dat ""]
} -result {empty.dat: the file is empty}

test wrdata-2.3 {a header without rows fails} -body {
    refusal [scratch_file header.dat $header ""]
} -result {header.dat: no data rows below the header}

test wrdata-2.4 {too few rows fail} -body {
    refusal [scratch_file short.dat $header " 1e9 0.5 0 0.25 0"]
} -result {short.dat: holds only 1 of the 2 data rows needed}

test wrdata-2.5 {a file without vector names fails} -body {
    refusal [scratch_file bare.dat " 1e9 0.5 0 0.25 0" " 2e9 0.5 0 0.25 0"]
} -result {bare.dat: line 1 is not a header of vector names (set wr_vecnames before wrdata)}

test wrdata-2.6 {a word among the numbers fails} -body {
    refusal [scratch_file word.dat $header " 1e9 0.5 0 0.25 0" " 2e9 0.5 oops 0.25 0"]
} -result {word.dat: line 3 holds 'oops', which is not a number}

test wrdata-2.7 {a malformed number fails} -body {
    refusal [scratch_file malformed.dat $header " 1e9 0.5 0 0.25 0" " 2e9 0.5 0 0.2.5 0"]
} -result {malformed.dat: line 3 holds '0.2.5', which is not a number}

test wrdata-2.8 {nan fails} -body {
    refusal [scratch_file nan.dat $header " 1e9 0.5 0 nan 0" " 2e9 0.5 0 0.25 0"]
} -result {nan.dat: line 2 holds 'nan', which is not a number}

test wrdata-2.9 {an overflowing number fails} -body {
    refusal [scratch_file huge.dat $header " 1e9 0.5 0 0.25 0" " 2e9 0.5 0 1e999 0"]
} -result {huge.dat: line 3 holds '1e999', which is not a number}

test wrdata-2.10 {a number with a leading zero fails rather than reading as octal} -body {
    refusal [scratch_file octal.dat $header " 1e9 0.5 0 0.25 0" " 2e9 010 0 0.25 0"]
} -result {octal.dat: line 3 holds '010', which is not a number}

test wrdata-2.11 {a short row fails} -body {
    refusal [scratch_file narrow.dat $header " 1e9 0.5 0 0.25 0" " 2e9 0.5 0 0.25"]
} -result {narrow.dat: line 3 has 4 fields where the header has 5}

test wrdata-2.12 {a long row fails} -body {
    refusal [scratch_file wide.dat $header " 1e9 0.5 0 0.25 0 7" " 2e9 0.5 0 0.25 0"]
} -result {wide.dat: line 2 has 6 fields where the header has 5}

test wrdata-2.13 {a scale that does not rise fails} -body {
    refusal [scratch_file restart.dat $header " 1e9 0.5 0 0.25 0" " 2e9 0.5 0 0.25 0" " 1e9 0.5 0 0.25 0"]
} -result {restart.dat: frequency does not rise at data row 3 (2000000000.0 then 1000000000.0)}

test wrdata-2.16 {a repeated scale value keeps the last of its rows} -body {
    set table [wrdata::load [scratch_file repeat.dat $header " 1e9 0.5 0 0.25 0" " 2e9 0.5 0 0.25 0" " 2e9 0.6 0 0.3 0" " 3e9 0.7 0 0.35 0"]]
    list [dict get $table x] [lmap z [wrdata::complex $table v(p1)] {lindex $z 0}]
} -result {{1000000000.0 2000000000.0 3000000000.0} {0.5 0.6 0.7}}

test wrdata-2.14 {a name given three times fails} -body {
    refusal [scratch_file thrice.dat " time a a a" " 0 1 2 3" " 1 1 2 3"]
} -result {thrice.dat: the header names 'a' more than once or apart}

test wrdata-2.15 {a name given apart fails} -body {
    refusal [scratch_file apart.dat " time a b a" " 0 1 2 3" " 1 1 2 3"]
} -result {apart.dat: the header names 'a' more than once or apart}

# Vector look-up

test wrdata-3.1 {a missing vector fails and lists what is there} -body {
    set table [wrdata::load [file join $cases pad_fwd.dat]]
    catch {wrdata::complex $table v(p3)} message
    file tail $message
} -result {pad_fwd.dat: no vector 'v(p3)' (it holds v(p1), v(p2))}

test wrdata-3.2 {a real vector asked for as complex fails} -body {
    set table [wrdata::load [file join $cases pad_tone.dat]]
    catch {wrdata::complex $table v(p2)} message
    file tail $message
} -result {pad_tone.dat: 'v(p2)' is real where a complex vector is needed}

test wrdata-3.3 {a complex vector asked for as real fails} -body {
    set table [wrdata::load [file join $cases pad_fwd.dat]]
    catch {wrdata::real $table v(p2)} message
    file tail $message
} -result {pad_fwd.dat: 'v(p2)' is complex where a real vector is needed}

test wrdata-3.4 {the wrong kind of sweep fails} -body {
    set table [wrdata::load [file join $cases pad_tone.dat]]
    catch {wrdata::scale $table frequency} message
    file tail $message
} -result {pad_tone.dat: the scale is 'time' where 'frequency' is needed}

file delete -force $scratch
cleanupTests
