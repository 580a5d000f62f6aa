# Figures of the last bench runs

if {$argc < 3} {
    puts stderr "usage: tclsh meas/table.tcl RUN CORNER BENCH ..."
    exit 1
}
set benches [lassign $argv run corner]
set header ""
set rows {}

# Name the netlist of each cell that a bench's run simulated, from the header signoff writes
proc netlist {folder bench corner} {
    set matches [glob -nocomplain -directory [file join $folder spec $bench] -- "$corner*/cells.spice"]
    if {[llength $matches] == 0} {
        error "no cells.spice under [file join $folder spec $bench]"
    }
    set names {}
    foreach path [lsort $matches] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\*\s+(\S+),\s+(.+)$} $line -> cell source]} {
                lappend names "$cell $source"
            }
        }
    }
    if {[llength $names] == 0} {
        error "the cells of bench $bench name no netlist"
    }
    join [lsort -unique $names] "; "
}

# Gather each bench's table, one header for all
foreach bench $benches {
    set folder [file join build signoff $run.sim.$bench]
    set path [file join $folder spec table.md]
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
    if {[catch {netlist $folder $bench $corner} source]} {
        puts stderr "table: bench $bench: $source"
        exit 1
    }
    set header [list "[lindex $lines 0] Netlist |" "[lindex $lines 1]---|"]
    foreach line [lrange $lines 2 end] {
        lappend rows "$line $source |"
    }
}

puts "Figures at $corner, each from the netlist that its row names"
puts [join [concat $header $rows] \n]
