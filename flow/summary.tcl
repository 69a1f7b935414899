# The closing lines of `make`: the checker report's count of conditions not PASS (by row/view) and the
# run time of the whole job.
#   tclsh flow/summary.tcl ?-report build/spec/report.tsv? ?-start EPOCH_SECONDS?
# -start is the time `make` began (the Makefile passes it); without it no run time is printed.
# Exit status 0 (the checker's own exit status is what judges the figures; this only summarises).
set o [dict create -report build/spec/report.tsv -start ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} {puts stderr "summary.tcl: unknown option $k: legal [join [dict keys $o] {, }]"; exit 2}
    dict set o $k $v
}
set rep [dict get $o -report]
set start [dict get $o -start]
if {$start ne "" && ![string is wide -strict $start]} {
    puts stderr "summary.tcl: parameter -start='$start' is not a time in seconds since the epoch"; exit 2
}
if {![file exists $rep]} {
    puts "make: $rep missing: the checker did not run"
} else {
    set fh [open $rep]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set n 0; set bad {}
    foreach l [lrange $lines 1 end] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        if {[llength $f] < 9} {puts stderr "summary.tcl: $rep: malformed line '$l'"; exit 2}
        incr n
        if {[lindex $f 8] ne "PASS"} {lappend bad "[lindex $f 0]/[lindex $f 7]"}
    }
    set rows [lsort -unique $bad]
    puts [format "make: %s: %d conditions, %d not PASS%s" $rep $n [llength $bad] \
        [expr {[llength $bad] ? ": rows [join $rows { }]" : ""}]]
    puts "make: rows not measured: see docs/datasheet.md (Summary line)"
}
if {$start ne ""} {
    set s [expr {[clock seconds] - $start}]
    puts [format "make: run time %d:%02d:%02d (%d s)" [expr {$s / 3600}] [expr {$s / 60 % 60}] [expr {$s % 60}] $s]
}
