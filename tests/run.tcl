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
# No test may change a tracked file. The state of the tracked files (git status --porcelain of tracked files,
# with the content hash of each file it lists, so a file already edited before the run is caught changing
# again) is taken before the first suite and after each one; every change is named with the suite that made
# it, in the case run/tracked_files_unchanged (recorded after the last suite, in ::t::record's format).
# Outside a git checkout (or without git) the case fails: CI always runs in a clone.
proc tracked_state {} {
    global root
    if {[catch {exec git -C $root rev-parse --show-toplevel} top]} {error "not a git checkout: git -C $root rev-parse failed: [lindex [split $top \n] 0]"}
    if {[file normalize $top] ne $root} {error "not the top of a git checkout: git says $top, the tests run from $root"}
    set st [exec -ignorestderr git -C $root status --porcelain -z --untracked-files=no]
    set paths {}; set codes {}
    set items [split [string trimright $st \0] \0]
    for {set i 0} {$i < [llength $items]} {incr i} {
        set it [lindex $items $i]
        if {$it eq ""} continue
        set code [string range $it 0 1]; set path [string range $it 3 end]
        # a rename or copy is followed by its original path
        if {[string match {*[RC]*} $code]} {incr i}
        lappend paths $path; lappend codes $code
    }
    set state {}
    foreach path $paths code $codes {
        set h deleted
        if {[file isfile [file join $root $path]]} {set h [exec -ignorestderr git -C $root hash-object -- $path]}
        dict set state $path [list $code $h]
    }
    return $state
}
proc tracked_diff {a b} {
    set ch {}
    foreach p [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $p] ? [dict get $a $p] : "unchanged"}]
        set y [expr {[dict exists $b $p] ? [dict get $b $p] : "unchanged"}]
        if {$x ne $y} {lappend ch $p}
    }
    return $ch
}
set tracked_err ""
if {[catch {tracked_state} tracked_prev]} {set tracked_err $tracked_prev}
set tracked_changed {}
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
    if {$tracked_err eq ""} {
        if {[catch {tracked_state} now]} {
            set tracked_err "after suite $name: $now"
        } else {
            foreach p [tracked_diff $tracked_prev $now] {lappend tracked_changed "$p (suite $name)"}
            set tracked_prev $now
        }
    }
}
if {$tracked_err ne ""} {
    set tracked [list FAIL "tracked files not checked: $tracked_err (CI runs in a clone)"]
} elseif {[llength $tracked_changed]} {
    set tracked [list FAIL "tracked file(s) changed by the suites (no test may change a tracked file): [join $tracked_changed {, }]"]
} else {
    set tracked [list PASS "git status of tracked files the same before and after [llength $suites] suite(s)"]
}
set msg [string map {\n " | " \t " "} [lindex $tracked 1]]
if {[string length $msg] > 400} {set msg "[string range $msg 0 396]..."}
set fh [open $results a]
puts $fh [join [list run tracked_files_unchanged [lindex $tracked 0] $msg] \t]
close $fh
puts [format "%-4s %s/%s  %s" [lindex $tracked 0] run tracked_files_unchanged $msg]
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
