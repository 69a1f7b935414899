# Ladder distributor (blocks/ladder), schematic view: netlist generator, trim search, the short form
# of every ladder bench (CI corner sets in each bench's '* short:' line), the bench with the real
# reference at tt, the datasheet tables, a short Monte Carlo (5 dies, seed 1) with per-die trim search,
# and the spec checker on the ladder rows.  Output under build/test/ladder/.  Jobs: $NPROC (default nproc).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
source flow/simlib.tcl
set out build/test/ladder
file delete -force $out
file mkdir $out
set jobs [::sim::njobs]
proc rd {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}
proc data {f} {
    set d [dict create]
    foreach line [split [rd $f] \n] {
        if {$line eq ""} continue
        lassign [split $line \t] name cond val
        dict set d $name $cond $val
    }
    return $d
}

::t::case netlist_generate {
    lassign [::t::run tclsh blocks/ladder/gen_ladder_netlist.tcl] rc text
    if {$rc} {return [list 0 $text]}
    foreach N {1 2 3} {
        set t [rd build/ladder/ladder_n$N.spice]
        set nt [regexp -all -line {^XMT[AB][0-7] } $t]
        set nr [regexp -all -line {^XR[AB][0-6] .*res_xhigh_po} $t]
        set nu [regexp -all -line {^XPU[AB][0-9]+ } $t]
        # nothing ideal (flow/noideal.tcl): only X instances of sky130_fd_pr devices in ladder_n$N
        lassign [::t::run tclsh flow/noideal.tcl build/ladder/ladder_n$N.spice ladder_n$N] rc o
        if {$rc} {return [list 0 "ladder_n$N: flow/noideal.tcl exit $rc: $o"]}
        set ideal [regexp -all -line {^noideal FAIL} $o]
        set shortl [regexp -all -line {^XM(N|P)\S+ .* L=0\.([0-4])[0-9]* } $t]
        # input: IIN is the gate of nfets only (current sourced into the pin), no pfet touches IIN
        set pin [regexp -all -line {^X\S+ .*\mIIN\M.* sky130_fd_pr__pfet} $t]
        set nin [regexp -all -line {^XNI ni IIN VSS VSS sky130_fd_pr__nfet_01v8 } $t]
        if {$nt != 16 || $nr != 14 || $nu != 62 || $ideal || $shortl || $pin || $nin != 1} {
            return [list 0 "ladder_n$N: taps $nt (16), segments $nr (14), DAC units $nu (62), ideal elements $ideal (0), digital L<0.5 $shortl (0), pfets on IIN $pin (0), nfet input XNI $nin (1)"]
        }
    }
    list 1 "3 netlists: 16 taps, 14 segments, 2x31 DAC units, nfet input at IIN, no ideal elements"
}
# The no-ideal-element check seen to fail (issue 35): a copy of ladder_n1.spice with one ideal element planted
# (the copy's first lines say it is a deliberate test bug) must fail naming it; a missing netlist and a file
# with no subckt are errors (exit 2), never a pass.
foreach {cname line kind} {
    netlist_noideal_vsource  {Vplant A3 VSS 0.9} {voltage source}
    netlist_noideal_resistor {Rplant A3 A4 1meg} resistor
} {
    ::t::case $cname {
        set src build/ladder/ladder_n1.spice
        set l0 [split [rd $src] \n]
        set i [lsearch -regexp $l0 {^\.subckt ladder_n1\s}]
        if {$i < 0} {error "no .subckt ladder_n1 in $src"}
        set hdr [list "* DELIBERATE TEST BUG (tests/suites/ladder_sch.tcl): a copy of $src with the ideal element" \
                      "* '$line' inserted in subckt ladder_n1; flow/noideal.tcl must fail on it. Not a design netlist." \
                      "* The copied file's own header follows:"]
        set f $out/noideal/$cname.spice
        file mkdir [file dirname $f]
        set fh [open $f w]; puts -nonewline $fh [join [concat $hdr [linsert $l0 [expr {$i + 1}] $line]] \n]; close $fh
        lassign [::t::run tclsh flow/noideal.tcl $f ladder_n1] rc o
        set el [lindex $line 0]
        set named [regexp -line "^noideal FAIL \\S+:\\d+ subckt ladder_n1: $el \\($kind\\)" $o]
        set one [regexp -line {^noideal FAIL \S+: 1 non-device element} $o]
        list [expr {$rc == 1 && $named && $one}] "exit $rc (1), $el named: $named, the only one: $one; $o"
    }
}
::t::case netlist_noideal_unreadable {
    lassign [::t::run tclsh flow/noideal.tcl $out/noideal/none.spice ladder_n1] rc o
    file mkdir $out/noideal
    set fh [open $out/noideal/nosubckt.spice w]; puts $fh "* no subckt in this file (tests/suites/ladder_sch.tcl)\nXNI ni IIN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1"; close $fh
    lassign [::t::run tclsh flow/noideal.tcl $out/noideal/nosubckt.spice] rc2 o2
    list [expr {$rc == 2 && [string match "*no such file*" $o] && $rc2 == 2 && [string match "*no .subckt found*" $o2]}] "missing: exit $rc (2) $o; no subckt: exit $rc2 (2) $o2"
}
::t::case netlist_bad_N {
    lassign [::t::run tclsh blocks/ladder/gen_ladder_netlist.tcl -N 4 -out $out/bad] rc text
    list [expr {$rc != 0 && [string match "*N=4 out of range: legal*" $text] && ![file exists $out/bad/ladder_n4.spice]}] $text
}
::t::case trim_search_finds_optimum {
    source blocks/ladder/trim_search.tcl
    # synthetic die: ratio k error = a_k + 1.0 %/code * (c - 20); best code 20 with a_k in -1.5..+1.5
    proc fake {c} {lmap a {-1.5 0.5 1.5} {expr {2.0 * (1 + (0.01*($a + ($c - 20))))}}}
    set r [::ladtrim::search fake 1]
    set x [::ladtrim::search fake 1 -exhaustive 1]
    set bad [catch {::ladtrim::search fake 4} e]
    list [expr {[dict get $r code] == [dict get $x code] && [dict get $r code] == 20 && $bad && [string match *N=4* $e]}] \
        "descent code [dict get $r code] (worst [format %.2f [dict get $r err]] %, [llength [dict get $r evals]] evals), exhaustive [dict get $x code]; bad N: $e"
}
# The benches and the short Monte Carlo run side by side (background processes), their simulations
# sharing $jobs slots (SIM_SLOTS, flow/simlib.tcl): no core idles while one long corner (bench_iref,
# bench_compliance) runs alone, and no more than $jobs simulations run at once. Each case waits for its
# own process; times are from the common start.
set ::env(SIM_SLOTS) [file normalize $out/slots]:$jobs
array set bg {}
proc bg_start {name cmd} {
    global bg
    set ch [open |[list sh -c "$cmd 2>&1; echo __rc=\$?"] r]
    fconfigure $ch -blocking 0
    set bg($name,out) ""
    fileevent $ch readable [list bg_read $name $ch]
}
proc bg_read {name ch} {
    global bg
    append bg($name,out) [read $ch]
    if {[eof $ch]} {catch {close $ch}; set bg($name,done) 1}
}
# {exit-code output} of a background command, once it has ended
proc bg_wait {name} {
    global bg
    if {![info exists bg($name,done)]} {vwait bg($name,done)}
    set o [string trimright $bg($name,out)]
    set rc 99
    if {[regexp {\n?__rc=(\d+)$} $o all rc]} {set o [string range $o 0 end-[string length $all]]}
    return [list $rc $o]
}
# Trim code window of the two benches that search the best code (bench_taps: ratio_sys per short corner;
# bench_iref: the error at the best code with the real reference): codes 12..22 around the best codes of
# the short corners (tt 17/17/16 since the one-card change; ss_m40_1v62, ff_85_1v98 see blocks/ladder/README.md) instead of all
# 32. A best error over fewer codes can only be larger, so a pass on the window is a pass of the full
# search; when any best code lands on the window edge (the optimum may lie outside) the bench is rerun
# over all 32 codes (make ladder always searches all 32).
set win {12 22}
set winpar "-param code_lo=[lindex $win 0],code_hi=[lindex $win 1]"
# corners whose best code is on the window edge: list of "name=code@corner"
proc on_edge {file} {
    global win
    set e {}
    foreach line [split [rd $file] \n] {
        lassign [split $line \t] k c v
        if {[string match code_* $k] && [string is double -strict $v] && ($v <= [lindex $win 0] || $v >= [lindex $win 1])} {lappend e "$k=[expr {int($v)}]@$c"}
    }
    return $e
}
# {rc text how}: the windowed run, rerun over all codes when a best code is on the edge
proc windowed {b set rc text} {
    global out jobs win
    set how "codes [join $win ..]"
    if {$rc == 0 && [llength [set e [on_edge $out/bench_$b.sch.data.tsv]]]} {
        lassign [::t::run tclsh flow/corners.tcl -bench blocks/ladder/bench_$b.spice -set $set -out $out -jobs $jobs] rc text
        set how "best code on the window edge ([join $e {, }]): rerun over codes 0..31"
    }
    list $rc $text $how
}
set t0 [clock seconds]
# longest simulations first (SIM_PRIO: a lower number takes a free slot first)
bg_start iref "SIM_PRIO=1 tclsh flow/corners.tcl -bench blocks/ladder/bench_iref.spice -set tt_27_1v80 -out $out -jobs $jobs $winpar"
foreach b {taps trim drift line compliance} {
    bg_start $b "SIM_PRIO=[expr {$b eq "taps" ? 1 : 2}] tclsh flow/corners.tcl -bench blocks/ladder/bench_$b.spice -set short -out $out -jobs $jobs [expr {$b eq "taps" ? $winpar : ""}]"
}
bg_start mc "SIM_PRIO=3 tclsh blocks/ladder/mc_trim.tcl -n 5 -seed 1 -jobs $jobs -out $out"
foreach b {taps trim drift line compliance} {
    ::t::case bench_${b}_short [string map [list @B@ $b] {
        lassign [bg_wait @B@] rc text
        set how ""
        if {"@B@" eq "taps"} {lassign [windowed taps short $rc $text] rc text how; set how " ($how)"}
        list [expr {$rc == 0 && [file exists $out/bench_@B@.sch.meas]}] "[lindex [split $text \n] end]$how ([expr {[clock seconds]-$t0}] s)"
    }]
}
# the real reference (blocks/iref/iref.spice) drives IIN directly: the best code must bring every
# adjacent ratio within the ratio_sys limit, and the IIN pin must leave the reference's pfet output
# its head-room (pin at most VDD - 0.4 V); the best code must leave trim head-room on both sides
# (8..23 of 0..31: the reference, its R1 and the ladder segments are on one resistor card, so the
# real reference centres the trim like the benches' ideal input)
::t::case bench_iref_tt {
    lassign [bg_wait iref] rc text
    lassign [windowed iref tt_27_1v80 $rc $text] rc text how
    if {$rc} {return [list 0 [lindex [split $text \n] end]]}
    set d [data $out/bench_iref.sch.data.tsv]
    set ok 1; set msg {}
    foreach N {1 2 3} {
        set e [dict get $d err_n$N tt_27_1v80]; set v [dict get $d viin_n$N tt_27_1v80]; set i [dict get $d iin_n$N tt_27_1v80]
        set c [expr {int([dict get $d code_n$N tt_27_1v80])}]
        if {abs($e) > 1.0 || $v > 1.4 || $i <= 1.0 || $c < 8 || $c > 23} {set ok 0}
        lappend msg [format "n%d: err %+.3f %% at code %d, I_IN %.2f nA, V(IIN) %.3f V, idd %.1f nA (iref %.1f)" $N $e \
            [expr {int([dict get $d code_n$N tt_27_1v80])}] $i $v [dict get $d idd_n$N tt_27_1v80] [dict get $d idd_iref_n$N tt_27_1v80]]
    }
    list $ok "[join $msg {; }] ($how, [expr {[clock seconds]-$t0}] s)"
}
::t::case datasheet_tables {
    lassign [::t::run tclsh blocks/ladder/post.tcl -dir $out] rc text
    if {$rc} {return [list 0 $text]}
    set nt [expr {[llength [split [string trim [rd $out/ladder_taps.tsv]] \n]] - 1}]
    set ns [expr {[llength [split [string trim [rd $out/ladder_span.tsv]] \n]] - 1}]
    # drift short corners x 3 spacings x 16 taps x 3 temperatures; trim short corners x 32 codes
    set cd [llength [dict get [::sim::read_bench blocks/ladder/bench_drift.spice] short]]
    set ct [llength [dict get [::sim::read_bench blocks/ladder/bench_trim.spice] short]]
    list [expr {$nt == $cd*3*16*3 && $ns == $ct*32}] "ladder_taps.tsv $nt rows, ladder_span.tsv $ns rows"
}
::t::case mc_trim_short {
    lassign [bg_wait mc] rc text
    list [expr {$rc == 0 && [file exists $out/ladder_mc.sch.mc.meas] && [file exists $out/ladder_mc_dies.tsv]}] "[join [lsearch -all -inline [split $text \n] *trimmed*] { | }] ([expr {[clock seconds]-$t0}] s)"
}
::t::case checker_ladder_rows {
    set ids trim_range,trim_step,trim_dnl,ratio_sys,ratio_mc_untrimmed,ratio_mc_trimmed,ratio_drift,ratio_line,tap_compliance
    # a figure out of limit passes this case only as an item of the unmet list (spec/unmet.tsv), whose own
    # rules (tests/suites/unmet.tcl) hold that the item is real and still failing
    lassign [::t::run tclsh spec/check.tcl -meas $out -require $ids -unmet spec/unmet.tsv -out $out/spec] rc text
    set fails [lsearch -all -inline -regexp [split $text \n] {^FAIL }]
    set listed [lsearch -all -inline -regexp [split $text \n] {^UNMET }]
    list [expr {$rc == 0}] "exit $rc; [llength $fails] FAIL: [join $fails { | }]; on the unmet list: [join $listed { | }]"
}
# the design's figures of this run, for the unmet list (tests/suites/unmet.tcl)
::t::measured {*}[glob -nocomplain $out/*.meas]
