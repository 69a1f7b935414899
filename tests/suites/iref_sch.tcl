# iref schematic: the short corner set of every blocks/iref bench through the harness, a 20-die
# Monte Carlo (seed 1), the bench_op post-step, then the spec checker on the iref rows.
# Output under build/test/iref_sch/.  Each bench case passes when the runner exits 0 and writes its
# measurement file; the checker case must pass (exit 0) on iref_typ, iref_process, iref_mc, iref_drift,
# iref_line, startup.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set out build/test/iref_sch
file delete -force $out
file mkdir $out
foreach b {op temp line startup} {
    ::t::case bench_$b [format {
        lassign [::t::run tclsh flow/corners.tcl -bench blocks/iref/bench_%1$s.spice -set short -out %2$s] rc text
        set ok [expr {$rc == 0 && [file exists %2$s/bench_%1$s.sch.meas]}]
        list $ok [lindex [split [string trim $text] \n] end]
    } $b $out]
}
::t::case bench_op_post [format {
    lassign [::t::run tclsh blocks/iref/post.tcl -dir %1$s] rc text
    list [expr {$rc == 0}] [string trim $text]
} $out]
::t::case bench_mc [format {
    lassign [::t::run tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 20 -seed 1 -out %1$s] rc text
    list [expr {$rc == 0 && [file exists %1$s/bench_mc.sch.mc.meas]}] [lindex [split [string trim $text] \n] end]
} $out]
::t::case check [format {
    lassign [::t::run tclsh spec/check.tcl -meas %1$s -out %1$s/spec -require iref_typ,iref_process,iref_mc,iref_drift,iref_line,startup -unmet spec/unmet.tsv] rc text
    set fails [lsearch -all -inline [split $text \n] *FAIL*]
    list [expr {$rc == 0}] "exit $rc; [llength $fails] FAIL lines: [join [lrange $fails 0 3] { | }]"
} $out]
# the design's figures of this run, for the unmet list (tests/suites/unmet.tcl)
::t::measured {*}[glob -nocomplain $out/*.meas]
