# Case data from ngspice

# This script generated every .dat file in this folder from the decks beside it. It runs ngspice in a
# scratch folder, so that nothing but the data lands here.
set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reeline-cases-[pid]]
file mkdir $scratch
cd $scratch

# Run each deck and stop on any error in its log
foreach deck [lsort [glob -directory $here *.cir]] {
    set name [file tail $deck]
    puts "running $name"
    file copy -force $deck $name
    set log [file rootname $name].log
    set failed [catch {exec ngspice -b $name > $log 2>@1}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed || [regexp -line {^\s*(Error|ERROR|Fatal).*$} $text problem]} {
        puts stderr "ngspice failed on $name\n$text"
        exit 1
    }
}

# Copy the data back
foreach data [lsort [glob *.dat]] {
    file copy -force $data $here
    puts "wrote $data"
}
cd $here
file delete -force $scratch
