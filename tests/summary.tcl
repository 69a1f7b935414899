# Count the recorded test results and print the closing line "N passed, M failed", with the unmet list
# (flow/unmet.tcl print: every figure not met and every part of the brief not built) just before it.
set root [file normalize [file join [file dirname [info script]] ..]]
set f [file join $root build test results.tsv]
set pass 0; set fail 0; set failed {}
if {[file exists $f]} {
    set fh [open $f]
    foreach line [split [read $fh] \n] {
        if {$line eq ""} continue
        lassign [split $line \t] suite name status msg
        switch -- $status {
            PASS {incr pass}
            FAIL {incr fail; lappend failed "$suite/$name: $msg"}
            default {incr fail; lappend failed "malformed result line: $line"}
        }
    }
    close $fh
}
if {$pass + $fail == 0} {
    puts "no test case was recorded"
    incr fail
}
foreach l $failed {puts "FAILED $l"}
# the unmet list as this run's figures and the record give it (judged by the unmet suite)
set design [file join $root build test design]
set margs [expr {[file isdirectory $design] ? [list -meas $design] : {}}]
if {[catch {exec tclsh [file join $root flow unmet.tcl] print {*}$margs -work [file join $root build test unmet_print] 2>@1} ul]} {
    puts "the unmet list could not be printed: $ul"
    incr fail
} else {
    puts $ul
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
