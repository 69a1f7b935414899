# Planted faults (issue 7): flow/faults.tcl runs every tests/faults/*.fault once on a fresh copy
# (layout generated into build/faults/_base/), one case per fault file: pass = CAUGHT, i.e. the
# named check(s) went red with the expected message. The self-test faults
# (tests/faults/selftest/) must not pass: an edit naming a missing net/device is an ERROR, an
# empty edit is MISSED.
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
# one run (one layout base, one baseline per check) for the faults and the self-test faults
lassign [::t::run tclsh flow/faults.tcl -out $out {*}$faults {*}$self] rc log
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
foreach f $self {
    set name [file rootname [file tail $f]]
    ::t::case selftest/$name {
        if {![dict exists $sres $name]} {error "no result from flow/faults.tcl: [lindex [split [string trim $logs] \n] end]"}
        lassign [dict get $sres $name] status check msg
        set want [expr {[string match no_such* $name] ? "ERROR" : "MISSED"}]
        list [expr {$status eq $want && $rcs != 0}] "expected $want, got $status: $msg"
    }
}
