# Count the recorded test results and print the closing line "N passed, M failed"
# (OPEN cases, see tests/lib.tcl ::t::known_open, are listed above it and counted in neither).
set root [file normalize [file join [file dirname [info script]] ..]]
set f [file join $root build test results.tsv]
set pass 0; set fail 0; set failed {}; set open {}
if {[file exists $f]} {
    set fh [open $f]
    foreach line [split [read $fh] \n] {
        if {$line eq ""} continue
        lassign [split $line \t] suite name status msg
        switch -- $status {
            PASS {incr pass}
            FAIL {incr fail; lappend failed "$suite/$name: $msg"}
            OPEN {lappend open "$suite/$name: $msg"}
            default {incr fail; lappend failed "malformed result line: $line"}
        }
    }
    close $fh
}
if {$pass + $fail == 0} {
    puts "no test case was recorded"
    incr fail
}
foreach l $open {puts "OPEN   $l"}
foreach l $failed {puts "FAILED $l"}
if {[llength $open]} {puts "[llength $open] known open (tests/cases/known_open.tsv), not counted as passed"}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
