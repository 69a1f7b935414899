# Planted faults (issue 7): flow/faults.tcl runs every tests/faults/*.fault once on a fresh copy
# (layout generated into build/faults/_base/), one case per fault file: pass = CAUGHT, i.e. the
# named check(s) went red with the expected message. The self-test faults
# (tests/faults/selftest/) must not pass: an edit naming a missing net/device, a red unfaulted run,
# the retired key `partial` and a check whose tool cannot run on the copy (lvs_not_run: its `lvs FAIL
# ... error:` line matches the loose regexp, yet it is no catch) are ERRORs, an empty edit is MISSED
# (table selfwant below).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set out build/faults
set faults [lsort [glob -nocomplain tests/faults/*.fault]]
set self [lsort [glob -nocomplain tests/faults/selftest/*.fault]]
# the ladder faults edit the generated distributor netlist (build/ladder/ladder_all.spice)
exec tclsh blocks/ladder/gen_ladder_netlist.tcl
# and the top faults the generated top netlist (build/bias_top/bias_top.spice)
exec tclsh blocks/bias_top/gen_top.tcl
::t::case runner-has-faults {
    list [expr {[llength $faults] > 0 && [llength $self] > 0}] "[llength $faults] faults, [llength $self] self-test faults"
}
set t0 [clock milliseconds]
# ngspice concurrency of the run: a wrapper first on PATH counts the ngspice processes alive at once (under
# flock) around the real one; the runner must never have more than its -jobs (NPROC) running, whatever
# each task's corner runner would start on its own
source flow/simlib.tcl
set jobs [::sim::njobs]
set wrap [file normalize build/test/faults_ngspice]
file delete -force $wrap
file mkdir $wrap/bin
set real [lindex [auto_execok ngspice] 0]
if {$real eq ""} {error "ngspice not on PATH"}
foreach {f v} {n 0 max 0 starts 0} {set fh [open $wrap/$f w]; puts $fh $v; close $fh}
set fh [open $wrap/bin/ngspice w]
puts $fh "#!/bin/sh
d='$wrap'
( flock 9; n=\$((\$(cat \$d/n)+1)); echo \$n > \$d/n; echo \$((\$(cat \$d/starts)+1)) > \$d/starts
  \[ \$n -gt \$(cat \$d/max) \] && echo \$n > \$d/max ) 9>\$d/lock
'$real' \"\$@\"; rc=\$?
( flock 9; echo \$((\$(cat \$d/n)-1)) > \$d/n ) 9>\$d/lock
exit \$rc"
close $fh
file attributes $wrap/bin/ngspice -permissions 0755
set path0 $::env(PATH)
set ::env(PATH) $wrap/bin:$path0
# one run (one layout base, one baseline per check) for the faults and the self-test faults
lassign [::t::run tclsh flow/faults.tcl -out $out -jobs $jobs {*}$faults {*}$self] rc log
set ::env(PATH) $path0
puts $log
set logs $log; set rcs $rc
puts [format "  faults: %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
proc results {file} {
    set r {}
    if {![file exists $file]} {return $r}
    set fh [open $file]; set d [read $fh]; close $fh
    foreach line [split [string trim $d] \n] {
        lassign [split $line \t] name status check msg
        dict set r $name [list $status $check $msg]
    }
    return $r
}
set res [results $out/results.tsv]
foreach f $faults {
    set name [file rootname [file tail $f]]
    ::t::case $name {
        if {![dict exists $res $name]} {error "no result from flow/faults.tcl: [lindex [split [string trim $log] \n] end]"}
        lassign [dict get $res $name] status check msg
        list [expr {$status eq "CAUGHT"}] "$status $check: $msg"
    }
}
set sres $res
# each self-test fault: the status it must get and the runner's message it must carry
set selfwant {
    empty_edit      {MISSED {}}
    no_such_device  {ERROR {no device}}
    no_such_net     {ERROR {NO_SUCH_NET}}
    red_baseline    {ERROR {already fails on the unfaulted copy}}
    partial_key     {ERROR {unknown key 'partial'}}
    lvs_not_run     {ERROR {did not run to a verdict*no reference netlist}}
}
foreach f $self {
    set name [file rootname [file tail $f]]
    ::t::case selftest/$name {
        if {![dict exists $selfwant $name]} {error "self-test fault $name has no expected status in tests/suites/faults.tcl"}
        if {![dict exists $sres $name]} {error "no result from flow/faults.tcl: [lindex [split [string trim $logs] \n] end]"}
        lassign [dict get $sres $name] status check msg
        lassign [dict get $selfwant $name] want re
        list [expr {$status eq $want && [string match *$re* $msg] && $rcs != 0}] "expected $want ($re), got $status: $msg"
    }
}
::t::case ngspice_at_most_jobs {
    # the counts of the wrapper above: at most -jobs ngspice alive at once over every task of the run
    set max [string trim [::t::readfile $wrap/max]]; set starts [string trim [::t::readfile $wrap/starts]]
    list [expr {$starts > 0 && $max >= 1 && $max <= $jobs}] "$starts ngspice runs, at most $max at once, -jobs $jobs"
}
::t::case layout_checks_own_folder {
    # every layout check of an unfaulted base ran in a folder of its own (_base/<block>_<check>/), and the
    # base itself, which every task copies, holds no check's output
    set bad {}; set seen 0
    foreach blk [glob -nocomplain -types d -tails -directory $out/_base *] {
        if {$blk eq "memo"} continue
        foreach g {*.lvs.txt *.ext *_rcx.spice *.lyrdb} {
            foreach x [glob -nocomplain -directory $out/_base/$blk $g] {
                if {[regexp {^[a-z]+$} $blk]} {lappend bad "base $blk holds [file tail $x]"}
            }
        }
        if {[regexp {^[a-z]+_lvs$} $blk]} {incr seen; if {![llength [glob -nocomplain -directory $out/_base/$blk *.lvs.txt]]} {lappend bad "$blk has no LVS report"}}
    }
    if {!$seen} {lappend bad "no per-check baseline folder (_base/<block>_lvs) found"}
    list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "$seen LVS baseline(s) in their own folders, bases untouched"}]
}
