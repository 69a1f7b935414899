# The spec checker on hand-written cases (tests/cases/spec/*): each case holds brief.tsv, spec.tsv,
# doc.md and .meas files, and an 'expect' file: "rc N" (exit status) and "match REGEXP" lines that
# must appear in the checker's output.  Then the checker on the project's own table and brief.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
foreach dir [lsort [glob -type d tests/cases/spec/*]] {
    set name [file tail $dir]
    ::t::case $name {
        set fh [open $dir/expect]; set exp [read $fh]; close $fh
        set out [file join build test spec $name]
        lassign [::t::run tclsh spec/check.tcl -spec $dir/spec.tsv -brief $dir/brief.tsv -doc $dir/doc.md \
            -meas $dir -out $out] rc text
        set ok 1; set why ""
        foreach line [split $exp \n] {
            if {[regexp {^rc\s+(\d+)} $line -> want] && $rc != $want} {set ok 0; append why "exit $rc, expected $want; "}
            if {[regexp {^match\s+(.*)$} $line -> re] && ![regexp -- $re $text]} {set ok 0; append why "no output matches /$re/; "}
        }
        if {!$ok} {append why "output: [string range $text 0 600]"}
        list $ok [expr {$ok ? "exit $rc as expected" : $why}]
    }
}
# The report files are written and carry the brief beside the limit.
::t::case report_written {
    set f build/test/spec/good/report.tsv
    set fh [open $f]; set t [read $fh]; close $fh
    list [expr {[regexp {r_a\ttt_27_1v80\t9..11\t9..11\t10.1\t} $t] && [file exists build/test/spec/good/report.md]}] $f
}
# The project's own table: every brief row present, every changed limit with a reason that points
# into the hand analysis and within a factor of 2 of the brief (a lint of the tables: -require none).
::t::case project_spec_table {
    lassign [::t::run tclsh spec/check.tcl -require none -out build/test/spec/project] rc text
    list [expr {$rc == 0}] [lindex [split [string trim $text] \n] end]
}
