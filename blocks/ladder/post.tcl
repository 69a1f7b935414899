# Datasheet tables of the ladder distributor from the DATA lines of its benches.
#   tclsh blocks/ladder/post.tcl ?-dir build/sim? ?-view sch?
# Reads DIR/bench_drift.<view>.data.tsv and DIR/bench_trim.<view>.data.tsv (written by flow/corners.tcl)
# and writes (tab-separated, one header line each):
#   DIR/ladder_taps.tsv  corner spacing ladder tap temp_C current_nA   (every tap, N = 1, 2, 3, -40/27/85 C)
#   DIR/ladder_span.tsv  corner code span_a_V span_b_V rel_a_pct rel_b_pct   (rel = span / span(code 16) - 1)
# A missing input file or a missing value is an error naming it; outputs are written to a temporary
# name and renamed, so a failure leaves no half-written table.
set o [dict create -dir build/sim -view sch]
foreach {k v} $argv {
    if {![dict exists $o $k]} {puts stderr "ladder post: unknown option $k: legal [dict keys $o]"; exit 2}
    dict set o $k $v
}
set dir [dict get $o -dir]; set view [dict get $o -view]
if {$view ni {sch pex}} {puts stderr "ladder post: parameter -view=$view out of range: legal sch, pex"; exit 2}
proc load {f} {
    if {![file readable $f]} {puts stderr "ladder post: input $f not found (run its bench first)"; exit 1}
    set fh [open $f]; set t [read $fh]; close $fh
    set d [dict create]
    foreach line [split $t \n] {
        if {$line eq ""} continue
        lassign [split $line \t] name cond val
        dict set d $cond $name $val
    }
    return $d
}
proc wr {f lines} {
    set fh [open $f.tmp w]; foreach l $lines {puts $fh [join $l \t]}; close $fh
    file rename -force $f.tmp $f
    puts "ladder post: wrote $f ([expr {[llength $lines] - 1}] rows)"
}
proc need {d cond name} {
    if {![dict exists $d $cond $name]} {puts stderr "ladder post: no DATA $name at $cond"; exit 1}
    dict get $d $cond $name
}
set d [load [file join $dir bench_drift.$view.data.tsv]]
set rows [list {corner spacing ladder tap temp_C current_nA}]
foreach cond [lsort [dict keys $d]] {
    if {![regexp {^[a-z]+(-[a-z]+)?_m?[0-9]+_[0-9]v[0-9]+$} $cond]} continue ;# MEAS rows (n<N>:corner, code0), not DATA
    foreach N {1 2 3} {foreach l {a b} {for {set k 0} {$k < 8} {incr k} {foreach T {-40 27 85} {
        lappend rows [list $cond n$N $l $k $T [need $d $cond itap_n$N$l${k}_t$T]]
    }}}}
}
set taps $rows
set d [load [file join $dir bench_trim.$view.data.tsv]]
set rows [list {corner code span_a_V span_b_V rel_a_pct rel_b_pct}]
foreach cond [lsort [dict keys $d]] {
    if {![regexp {^[a-z]+(-[a-z]+)?_m?[0-9]+_[0-9]v[0-9]+$} $cond]} continue ;# MEAS rows (n<N>:corner, code0), not DATA
    set a16 [need $d $cond span_a_16]; set b16 [need $d $cond span_b_16]
    for {set c 0} {$c < 32} {incr c} {
        set a [need $d $cond span_a_$c]; set b [need $d $cond span_b_$c]
        lappend rows [list $cond $c $a $b [format %.4f [expr {100.0*($a/$a16 - 1)}]] [format %.4f [expr {100.0*($b/$b16 - 1)}]]]
    }
}
wr [file join $dir ladder_taps.tsv] $taps
wr [file join $dir ladder_span.tsv] $rows
