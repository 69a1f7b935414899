# The unmet list (spec/unmet.tsv, flow/unmet.tcl; issue 14). First its rules on the hand-written world of
# tests/cases/unmet/ (each case folder overrides the world's list.tsv, record.tsv and adds fresh meas/; its
# 'expect' holds "mode M", "rc N" and "match REGEXP" lines), then the checker's -unmet option, then the live
# judgement: the project's own list held against this run's design figures (build/test/design, written by the
# suites through ::t::measured) and the record of the main job (spec/measured.tsv). The live case runs only
# when every other suite ran in this test run (tests/run.tcl without a suite list: what CI runs); the suites
# sort before this one, so their results are in build/test/results.tsv by now.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set C tests/cases/unmet
set W $C/world
set out build/test/unmet
file delete -force $out
file mkdir $out
interp alias {} slurp {} ::t::readfile
proc world_args {dir} {
    global W
    set a [list -spec $W/spec.tsv -brief $W/brief.tsv -next $W/next.tsv -cover $W/coverage.tsv -doc $W/doc.md \
        -cells $W/cells.spice -results $W/results.tsv]
    foreach {k f} {list list.tsv record record.tsv} {
        lappend a -$k [expr {[file exists $dir/$f] ? "$dir/$f" : "$W/$f"}]
    }
    if {[file isdirectory $dir/meas]} {lappend a -meas $dir/meas}
    return $a
}
foreach dir [lsort [glob -type d $C/*]] {
    set name [file tail $dir]
    if {$name eq "world"} continue
    ::t::case $name {
        set exp [slurp $dir/expect]
        set mode judge
        regexp -line {^mode\s+(\S+)} $exp -> mode
        lassign [::t::run tclsh flow/unmet.tcl $mode {*}[world_args $dir] -work $out/$name] rc text
        set ok 1; set why ""
        foreach line [split $exp \n] {
            if {[regexp {^rc\s+(\d+)} $line -> want] && $rc != $want} {set ok 0; append why "exit $rc, expected $want; "}
            if {[regexp {^match\s+(.*)$} $line -> re] && ![regexp -line -- $re $text]} {set ok 0; append why "no output line matches /$re/; "}
        }
        if {!$ok} {append why "output: [string range $text 0 900]"}
        list $ok [expr {$ok ? "exit $rc as expected: [lindex [regexp -all -inline -line {^(?:UNMET-RULE|unmet rules|release refused).*$} $text] 0]" : $why}]
    }
}
::t::case release_empty_list_allowed {
    set f $out/empty.tsv
    set fh [open $f w]; puts $fh "id\tissue\tproof\tgap"; close $fh
    lassign [::t::run tclsh flow/unmet.tcl release {*}[world_args $C/none] -list $f -work $out/rel] rc text
    list [expr {$rc == 0 && [regexp -line {^unmet: 0$} $text]}] "exit $rc: [lindex [split [string trim $text] \n] end]"
}
::t::case set_names_corners {
    lassign [::t::run tclsh flow/unmet.tcl set proc27] rc text
    lassign [::t::run tclsh flow/unmet.tcl set nokit] rc2 text2
    list [expr {$rc == 0 && [llength [split $text ,]] == 7 && [string match tt_27_1v80,* $text]
                && $rc2 == 2 && [string match "*parameter set=nokit out of range: legal *proc27*" $text2]}] "$text | $text2"
}

# ---- the record: the main job's .meas files folded in with their source, Monte Carlo dies and seed, and commit
::t::case record_folds_sources {
    set d $out/rec/sim
    file mkdir $d/ladder
    set fh [open $d/bench_line.sch.meas w]; puts $fh "iref_line\ttt_27_1v80\t0.5\tsch"; close $fh
    set fh [open $d/ladder/bench_line.sch.meas w]; puts $fh "ratio_line\tn1:tt_27_1v80\t0.1\tsch"; close $fh
    set fh [open $d/bench_mc.sch.mc.meas w]; puts $fh "# mc dies=200 seed=1 corner=tt_27_1v80\niref_mc\tmc\t2.3\tsch"; close $fh
    set r $out/rec/measured.tsv
    lassign [::t::run tclsh flow/unmet.tcl record -from $d -targets iref -record $r] rc text
    # a second fold of one file replaces that file's lines only
    set fh [open $d/bench_line.sch.meas w]; puts $fh "iref_line\ttt_27_1v80\t0.7\tsch"; close $fh
    file mkdir $out/rec/sim2; file rename $d/bench_line.sch.meas $out/rec/sim2/bench_line.sch.meas
    lassign [::t::run tclsh flow/unmet.tcl record -from $out/rec/sim2 -targets latch -record $r] rc2 text2
    set t [slurp $r]
    list [expr {$rc == 0 && $rc2 == 0 && [regexp -line {^iref_mc\tmc\t2.3\tsch\tbench_mc.sch.mc.meas\t200\t1\t\S+$} $t]
                && [regexp -line {^ratio_line\tn1:tt_27_1v80\t0.1\tsch\tladder/bench_line.sch.meas\t-\t-\t} $t]
                && [regexp -line {^iref_line\ttt_27_1v80\t0.7\tsch\tbench_line.sch.meas\t} $t] && ![regexp {\t0.5\t} $t]
                && [regexp -line {^# targets: iref latch$} $t] && [regexp -line {^# clean: 0$} $t]}] "$text | $text2"
}
::t::case record_bad_input_named_nothing_written {
    set r $out/rec/bad.tsv
    lassign [::t::run tclsh flow/unmet.tcl record -from $out/rec/sim -targets nokit -record $r] rc text
    lassign [::t::run tclsh flow/unmet.tcl record -from $out/rec/nosuch -targets iref -record $r] rc2 text2
    lassign [::t::run tclsh flow/unmet.tcl record -from $out/rec/sim -targets iref -clean 2 -record $r] rc3 text3
    list [expr {$rc == 2 && [string match "*parameter -targets=nokit out of range: legal kit, demo, iref*" $text]
                && $rc2 == 2 && [string match "*parameter -from=*out of range*" $text2]
                && $rc3 == 2 && [string match "*parameter -clean=2 out of range: legal 0 or 1*" $text3] && ![file exists $r]}] "$text | $text2 | $text3"
}

# ---- the checker's -unmet option on the same world: a failing figure on the list does not set the exit
# status (it is still printed FAIL), one not on it does; -require measured needs the list
proc check {args} {
    global W out
    ::t::run tclsh spec/check.tcl -spec $W/spec.tsv -brief $W/brief.tsv -doc $W/doc.md -cover $W/coverage.tsv -out $out/check {*}$args
}
set m $out/m
file mkdir $m
set fh [open $m/a.sch.meas w]; puts $fh "r_a\ttt_27_1v80\t12\tsch"; close $fh
::t::case checker_listed_fail_exit0 {
    lassign [check -meas $m -require r_a -unmet $W/list.tsv] rc text
    list [expr {$rc == 0 && [regexp -line {^r_a .*sch\s+FAIL unmet r_a/sch} $text] && [regexp -line {^UNMET r_a at tt_27_1v80 \(sch\): 12 nA outside <= 10 \(unmet r_a/sch, issue 1\)} $text]}] "exit $rc: [string trim $text]"
}
::t::case checker_unlisted_fail_exit1 {
    lassign [check -meas $m -require r_a -unmet $C/unlisted_fail/list.tsv] rc text
    list [expr {$rc == 1 && [regexp -line {^FAIL r_a at tt_27_1v80 \(sch\): 12 nA outside <= 10$} $text]}] "exit $rc: [string trim $text]"
}
::t::case checker_measured_needs_list {
    lassign [check -meas $m -require measured] rc text
    list [expr {$rc == 2 && [string match "*-require measured needs -unmet FILE*" $text]}] $text
}
::t::case checker_unmeasured_unlisted_fails {
    # r_b/sch and r_mc/sch are not measured and not on the list; r_b/pex is (r_b/pex/n1)
    lassign [check -meas $m -require measured -unmet $W/list.tsv] rc text
    list [expr {$rc == 1 && [regexp -line {^FAIL r_b \(sch\): not measured, and not on the unmet list$} $text]
                && [regexp -line {^FAIL r_mc \(sch\): not measured, and not on the unmet list$} $text]
                && [regexp -line {^UNMET r_b \(pex\): not measured \(unmet r_b/pex/n1, issue 2\)$} $text]}] "exit $rc: [string trim $text]"
}
::t::case checker_require_none_is_a_lint {
    lassign [check -require none] rc text
    lassign [check -require none -meas $m] rc2 text2
    list [expr {$rc == 0 && [string match "*tables consistent*" $text] && $rc2 == 2 && [string match "*takes no -meas*" $text2]}] "$text | $text2"
}

# ---- no other way for a check to quietly not happen: no Makefile recipe line whose error is ignored ('-'
# prefix, '|| true'), no checker run that lists unmeasured rows without the unmet list
::t::case no_ignored_errors {
    set bad {}
    set n 0
    foreach l [split [slurp Makefile] \n] {
        incr n
        if {[regexp {^\t[@+]*-} $l] || [regexp {\|\|\s*(true|:)\s*$} $l]} {lappend bad "Makefile:$n: $l"}
    }
    foreach f [concat Makefile [glob tests/suites/*.tcl flow/*.tcl blocks/*/*.tcl]] {
        set ln 0
        foreach l [split [slurp $f] \n] {
            incr ln
            if {[string match "*-require measured*" $l] && ![string match "*-unmet*" $l] && ![regexp {^\s*#} $l] && ![string match "*needs -unmet*" $l] && $f ne "tests/suites/unmet.tcl"} {lappend bad "$f:$ln: -require measured without -unmet"}
        }
    }
    list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad { | }] : "no ignored recipe error, every -require measured with -unmet"}]
}

# ---- the live list
set others [lsort [lmap f [glob tests/suites/*.tcl] {set n [file rootname [file tail $f]]; if {$n eq "unmet"} continue; set n}]]
set ran {}
if {[file exists build/test/results.tsv]} {
    foreach l [split [slurp build/test/results.tsv] \n] {if {$l ne ""} {dict set ran [lindex [split $l \t] 0] 1}}
}
set missing [lmap s $others {if {[dict exists $ran $s]} continue; set s}]
if {[llength $missing]} {
    puts "unmet: the project's list is not judged in this run: suites [join $missing {, }] did not run (make test runs them all)"
} else {
    ::t::case live_list_holds {
        lassign [::t::run tclsh flow/unmet.tcl judge -meas build/test/design -results build/test/results.tsv -work $out/live -out $out/live.txt] rc text
        set broken [regexp -all -inline -line {^UNMET-RULE .*$} $text]
        list [expr {$rc == 0}] "[lindex [regexp -inline -line {^unmet rules: .*$} $text] 0][expr {[llength $broken] ? ": [join $broken { | }]" : ""}]"
    }
}
