# Run every test suite (tests/suites/*.tcl, or the names given) and print the closing line.
# A suite that exits non-zero or records nothing is itself counted as a failure.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set results [file join build test results.tsv]
file mkdir [file dirname $results]
file delete -force $results
# the design figures the suites record (tests/lib.tcl ::t::measured) are this run's only
file delete -force [file join build test design]
# the layout build cache (flow/buildcache.tcl) lives for one run
file delete -force [file join build cache]
set ctimes [file join build test times.tsv]
file delete -force $ctimes
set suites {}
if {[llength $argv]} {
    foreach pat $argv {
        set m [lsort [glob -nocomplain tests/suites/$pat.tcl]]
        if {![llength $m]} {puts stderr "tests/run.tcl: no suite matches '$pat' (suites: [join [lmap f [glob tests/suites/*.tcl] {file rootname [file tail $f]}] {, }])"; exit 2}
        lappend suites {*}$m
    }
} else {
    set suites [lsort [glob -nocomplain tests/suites/*.tcl]]
}
set times {}
foreach s $suites {
    set name [file rootname [file tail $s]]
    puts "=== suite $name"
    flush stdout
    set before [expr {[file exists $results] ? [file size $results] : 0}]
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh $s >@ stdout 2>@ stderr} err]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend times [list $name $dt]
    set after [expr {[file exists $results] ? [file size $results] : 0}]
    if {$rc || $after == $before} {
        set fh [open $results a]
        puts $fh [join [list $name suite FAIL [string map {\n " | " \t " "} "suite exited abnormally or recorded nothing: [string range $err 0 300]"]] \t]
        close $fh
    }
}
puts "=== suite times (s)"
foreach t [lsort -real -decreasing -index 1 $times] {puts [format "  %-28s %8.1f" {*}$t]}
# the slowest cases (wall time of each ::t::case body, tests/lib.tcl ::t::timed)
if {[file exists $ctimes]} {
    set fh [open $ctimes]; set ct {}
    foreach l [split [read $fh] \n] {if {[llength [split $l \t]] == 3} {lappend ct [split $l \t]}}
    close $fh
    puts "=== slowest cases (s)"
    foreach t [lrange [lsort -real -decreasing -index 2 $ct] 0 14] {puts [format "  %-40s %8.1f" [lindex $t 0]/[lindex $t 1] [lindex $t 2]]}
}
set rc [catch {exec tclsh tests/summary.tcl >@ stdout 2>@ stderr}]
exit $rc
