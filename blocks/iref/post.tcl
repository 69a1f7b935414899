# Post-step of bench_op: turn the per-corner I_REF of bench_op into the spec figures.
#   tclsh blocks/iref/post.tcl ?-dir build/sim? ?-view sch|pex?
# Reads DIR/bench_op.<view>.data.tsv (written by flow/corners.tcl from the simulation logs) and rewrites
# DIR/bench_op.<view>.meas with
#   iref_typ      at tt_27_1v80 only (nA)
#   iref_process  (I_REF(corner) / I_REF(tt_27_1v80) - 1) * 100 % for every corner at 27 C, 1.80 V
#                 (the process corners; tt_27_1v80 itself gives 0)
# Errors (exit 1, nothing written) if the data file or the tt_27_1v80 value is missing.
set o [dict create dir build/sim view sch]
if {[llength $argv] % 2} {puts stderr "usage: tclsh blocks/iref/post.tcl ?-dir DIR? ?-view sch|pex?"; exit 2}
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $o $k]} {puts stderr "post.tcl: unknown option -$k (legal: -dir -view)"; exit 2}
    dict set o $k $v
}
dict with o {}
if {$view ni {sch pex}} {puts stderr "post.tcl: -view '$view' out of range: legal sch|pex"; exit 2}
set data [file join $dir bench_op.$view.data.tsv]
if {![file readable $data]} {puts stderr "post.tcl: $data not found (run flow/corners.tcl -bench blocks/iref/bench_op.spice first)"; exit 1}
set fh [open $data]; set lines [split [read $fh] \n]; close $fh
set iref [dict create]
foreach l $lines {
    lassign [split $l \t] id cond val
    if {$id eq "iref"} {dict set iref $cond $val}
}
if {![dict exists $iref tt_27_1v80]} {puts stderr "post.tcl: no iref at tt_27_1v80 in $data"; exit 1}
set t [dict get $iref tt_27_1v80]
if {![string is double -strict $t] || $t <= 0} {puts stderr "post.tcl: iref at tt_27_1v80 = '$t' is not a positive number"; exit 1}
set out [list [list iref_typ tt_27_1v80 $t $view]]
set n 0
foreach cond [lsort [dict keys $iref]] {
    if {![regexp {^[a-z]+(-[a-z]+)?_27_1v80$} $cond]} continue
    set v [dict get $iref $cond]
    lappend out [list iref_process $cond [format %.4f [expr {($v / $t - 1.0) * 100.0}]] $view]
    incr n
}
set meas [file join $dir bench_op.$view.meas]
set fh [open $meas.tmp w]
foreach l $out {puts $fh [join $l \t]}
close $fh
file rename -force $meas.tmp $meas
puts "post.tcl: wrote iref_typ ($t nA) and $n iref_process figures to $meas"
