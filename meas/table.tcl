# Figures of the last bench runs

if {$argc < 2} {
    puts stderr "usage: tclsh meas/table.tcl CORNER BENCH ..."
    exit 1
}
set benches [lassign $argv corner]
set header ""
set rows {}

# Gather each bench's table, one header for all
foreach bench $benches {
    set path [file join build signoff reeline.sim.$bench spec table.md]
    if {![file readable $path]} {
        puts stderr "table: no table from bench $bench ($path)"
        exit 1
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        puts stderr "table: bench $bench judged no row"
        exit 1
    }
    set header [lrange $lines 0 1]
    lappend rows {*}[lrange $lines 2 end]
}

puts "Figures at $corner, from the schematic unless a row says otherwise"
puts [join [concat $header $rows] \n]
