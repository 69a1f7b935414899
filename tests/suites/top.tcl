# The whole bias block (blocks/bias_top): schematic generator, supply current and tap ratios through
# the real reference on the schematic (short corner sets), layout assembled from the blocks' own
# generators and signed off (Magic DRC, KLayout DRC, strict netgen LVS against the top schematic,
# structure check of every block's rings and dummies), area, R+C extraction and the idd / ratio
# benches on the extracted view at tt_27_1v80.  Budget 12 min on 2 cores.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
source flow/buildcache.tcl
set out build/test/top
file delete -force $out
file mkdir $out
set J [expr {[info exists env(NPROC)] && [string is integer -strict $env(NPROC)] && $env(NPROC) > 0 ? min($env(NPROC), 3) : 2}]
set lay build/bias_top/layout
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc bk_rec {f} {dict create {*}[regsub -all -line {^#.*$} [readf $f] ""]}
# dict condition -> value of spec id ID in a .meas file
proc meas_of {file id} {
    set d {}
    foreach line [split [readf $file] \n] {
        lassign [split $line \t] i c v
        if {$i eq $id} {dict set d $c $v}
    }
    return $d
}
# The benches run as background processes side by side (the two schematic benches while the layout is
# signed off and extracted, the two extracted-view benches together), their simulations sharing $J slots
# (SIM_SLOTS, flow/simlib.tcl): no core idles while a one-corner bench or a single-threaded signoff step
# runs alone. bench_start starts one; the case calling bench waits for it.
set ::env(SIM_SLOTS) [file normalize $out/slots]:$J
array set bg {}
proc bench_start {name set view} {
    global J out bg
    # the ratio bench (the longer one) takes a free slot first
    set cmd [list env SIM_PRIO=[expr {$name eq "bench_top_ratio" ? 1 : 2}] tclsh flow/corners.tcl -bench blocks/bias_top/$name.spice -set $set -view $view -jobs $J -out $out/$view]
    set ch [open |[list sh -c "[join $cmd { }] 2>&1; echo __rc=\$?"] r]
    fconfigure $ch -blocking 0
    set bg($name.$view,out) ""
    fileevent $ch readable [list bench_read $name.$view $ch]
}
proc bench_read {id ch} {
    global bg
    append bg($id,out) [read $ch]
    if {[eof $ch]} {catch {close $ch}; set bg($id,done) 1}
}
proc bench {name set view} {
    global out bg
    set id $name.$view
    if {![info exists bg($id,out)]} {bench_start $name $set $view}
    if {![info exists bg($id,done)]} {vwait bg($id,done)}
    set o [string trimright $bg($id,out)]
    set rc 99
    if {[regexp {\n?__rc=(\d+)$} $o all rc]} {set o [string range $o 0 end-[string length $all]]}
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-400 end]"}
    return $out/$view/$name.$view.meas
}
proc check_idd {f ncorners} {
    set t [meas_of $f idd_typ]; set m [meas_of $f idd_max]
    set ok [expr {[dict size $t] == 1 && [dict exists $t tt_27_1v80] && [dict size $m] == $ncorners}]
    dict for {c v} $t {if {$v <= 0 || $v > 150} {set ok 0}}
    dict for {c v} $m {if {$v <= 0 || $v > 300} {set ok 0}}
    list $ok "idd_typ (<= 150 nA) $t; idd_max (<= 300 nA) $m"
}
proc check_ratio {f ncorners {only *}} {
    # ncorners measured in all; only the corners matching one of the globs in `only` are judged (so a
    # known-open corner can be its own case while the others stay judged)
    set r [meas_of $f ratio_sys]
    set ok [expr {[dict size $r] == $ncorners}]
    set j {}
    dict for {c v} $r {
        set hit 0
        foreach g $only {if {[string match $g $c]} {set hit 1}}
        if {$hit} {dict set j $c $v; if {abs($v) > 1.0} {set ok 0}}
    }
    if {![dict size $j]} {set ok 0}
    list $ok "ratio_sys (|e| <= 1 %) $j"
}
# the schematic tap ratio: ff_85_1v98 is its own case (the corner of the tap junction leakage, issue 5)
proc ratio_sch_cases {} {
    if {[catch {bench bench_top_ratio short sch} f]} {
        foreach c {ratio-sch ratio-sch-ff_85} {::t::record $c FAIL "error: $f"}
        return
    }
    ::t::case ratio-sch       [list check_ratio $f 3 {*:tt_27_1v80 *:ss_m40_1v62}]
    ::t::case ratio-sch-ff_85 [list check_ratio $f 3 {*:ff_85_1v98}]
}

# ---- schematic ------------------------------------------------------------------------------
::t::case netlist {
    lassign [::t::run tclsh blocks/bias_top/gen_top.tcl -N 1 -out build/bias_top] rc o
    if {$rc} {return [list 0 $o]}
    set d [readf build/bias_top/bias_top.spice]
    set pins {VDD VSS D0 D1 D2 D3 D4 WE A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7}
    if {![regexp -line {^\.subckt bias_top (.*)$} $d - p] || [string trim $p] ne $pins} {return [list 0 "subckt bias_top pins '$p', expected '$pins'"]}
    foreach s {iref latch_bank ladder_n1 bias_decap} {
        if {![regexp -line "^\\.subckt $s " $d]} {return [list 0 "no subckt $s"]}
    }
    # nothing ideal inside the block (flow/noideal.tcl): only X instances of sky130_fd_pr devices or of the
    # file's own subckts, in bias_top and every subckt below it
    lassign [::t::run tclsh flow/noideal.tcl build/bias_top/bias_top.spice bias_top] rc o
    if {$rc} {return [list 0 "flow/noideal.tcl exit $rc: $o"]}
    list 1 "bias_top ([llength $pins] pins), blocks iref latch_bank ladder_n1 bias_decap; $o"
}
# The no-ideal-element check seen to fail (issue 35): a copy of the top netlist with one ideal element planted
# in one subckt (the copy's first lines say it is a deliberate test bug) must fail naming the element and its
# subckt; a missing netlist is an error (exit 2), never a pass.
proc plant_ideal {src dst subckt line} {
    set out {}; set done 0
    lappend out "* DELIBERATE TEST BUG (tests/suites/top.tcl): a copy of $src with the ideal element" \
                "* '$line' inserted in subckt $subckt; flow/noideal.tcl must fail on it. Not a design netlist." \
                "* The copied file's own header follows:"
    foreach l [split [readf $src] \n] {
        lappend out $l
        if {!$done && [regexp "^\\.subckt $subckt\\s" $l]} {lappend out $line; set done 1}
    }
    if {!$done} {error "plant_ideal: no .subckt $subckt in $src"}
    file mkdir [file dirname $dst]
    set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
    return $dst
}
foreach {cname subckt line} {
    netlist-noideal-vsource iref       {Vplant IREF VSS 0.5}
    netlist-noideal-resistor latch_bit {Rplant Q QB 1meg}
} {
    ::t::case $cname {
        set f [plant_ideal build/bias_top/bias_top.spice $out/noideal/$cname.spice $subckt $line]
        lassign [::t::run tclsh flow/noideal.tcl $f bias_top] rc o
        set el [lindex $line 0]
        # named with its subckt, and the only element found (the copy is otherwise the netlist that passes above)
        set named [regexp -line "^noideal FAIL \\S+:\\d+ subckt $subckt: $el \\((voltage source|resistor)\\)" $o]
        set one [regexp -line {^noideal FAIL \S+: 1 non-device element} $o]
        list [expr {$rc == 1 && $named && $one}] "exit $rc (1), $el in $subckt named: $named, the only one: $one; $o"
    }
}
::t::case netlist-noideal-missing {
    lassign [::t::run tclsh flow/noideal.tcl $out/noideal/none.spice bias_top] rc o
    list [expr {$rc == 2 && [string match "*no such file*" $o]}] "exit $rc (2): $o"
}
::t::case netlist-bad-input {
    set f build/bias_top/bias_top.spice
    set m0 [file mtime $f]; set s0 [readf $f]
    lassign [::t::run tclsh blocks/bias_top/gen_top.tcl -N 4 -out build/bias_top] rc o
    lassign [::t::run tclsh blocks/bias_top/gen_top.tcl -decap 0x3 -out build/bias_top] rc2 o2
    set ok [expr {$rc != 0 && [string match "*parameter N=4 out of range: legal 1, 2, 3*" $o]
                  && $rc2 != 0 && [string match "*parameter decap=0x3 out of range*" $o2]
                  && [readf $f] eq $s0}]
    list $ok "$o | $o2"
}
# the schematic benches start now and are collected after the layout cases
bench_start bench_top_ratio short sch
bench_start bench_top_idd short sch

# ---- layout ---------------------------------------------------------------------------------
set gen [::t::case layout-generate {
    # through the build cache (flow/buildcache.tcl): the fault runner's base of block top is this same
    # command on the same sources; every check below still runs on this directory
    lassign [::bc::build {tclsh blocks/bias_top/layout_top.tcl @OUT@} $lay bias_top.mag] rc o
    set l [lsearch -inline -all -regexp [split $o \n] {^(layout_top|buildcache):}]
    list [expr {$rc == 0 && [file exists $lay/bias_top.mag]}] [join $l "; "]
}]
if {!$gen} {
    ::t::case idd-sch   {check_idd [bench bench_top_idd short sch] 4}
    ratio_sch_cases
    foreach c {drc kdrc lvs structure area pex idd-pex ratio-pex} {::t::record $c FAIL "no layout (generate failed)"}
    return
}
lassign [::t::run tclsh flow/signoff/signoff.tcl $lay bias_top -steps drc,kdrc,lvs] so_rc so_out
set lvs_ok 0
foreach s {drc kdrc lvs} {
    set r [::t::case $s {
        set l [lsearch -inline -regexp [split $so_out \n] "^$s +(PASS|FAIL) "]
        if {$l eq ""} {return [list 0 "step did not run: [string range $so_out 0 200]"]}
        if {$s eq "lvs"} {
            # the reference must hold the schematic's bias_top subckt unchanged
            regexp {\.subckt bias_top .*?\n\.ends bias_top} [readf build/bias_top/bias_top.spice] body
            if {[string first $body [readf $lay/bias_top.ref.spice]] < 0} {return [list 0 "LVS reference does not hold the schematic's subckt bias_top"]}
        }
        list [string match "* PASS *" $l] $l
    }]
    if {$s eq "lvs"} {set lvs_ok $r}
}
# LVS alone on damaged copies of the reference (tests/lvs_damage.tcl)
source tests/lvs_damage.tcl
::lvsd::cases $lay bias_top
::t::case structure {
    lassign [::t::run tclsh kit/structure.tcl $lay bias_top] rc o
    set r [bk_rec $lay/bias_top.rec.tcl]
    list [expr {$rc == 0 && [llength [dict get $r rings]] > 1}] [lindex [split [string trim $o] \n] end]
}
::t::case area {
    # the bounding box measured as the spec row area (condition layout, the layout's view pex); the unmet
    # list judges it against the limit (tests/suites/unmet.tcl): out of limit it must be an item there
    set d [readf $lay/bias_top_area.data]
    set f [split [lindex [split $d \n] 0] \t]
    set a [lindex $f 2]
    file mkdir $out/layout
    set fh [open $out/layout/bias_top_area.pex.meas w]; puts $fh [join [list area layout $a pex] \t]; close $fh
    ::t::measured $out/layout/bias_top_area.pex.meas
    lassign [::t::run tclsh spec/check.tcl -meas $out/layout -require area -unmet spec/unmet.tsv -out $out/layout/spec] crc ctext
    list [expr {[lindex $f 0] eq "area" && $a > 0 && $crc == 0}] "$a mm2: [lindex [regexp -all -inline -line {^(?:UNMET|FAIL|check.tcl).*$} $ctext] 0]; [string trim [lindex [split $d \n] 1]]"
}
set pex [::t::case pex {
    # the extracted view stands for the block only when the layout is the schematic (LVS)
    lassign [::t::run tclsh blocks/bias_top/layout_pex.tcl $lay build/bias_top/bias_top.spice] rc o
    set m [lindex [split [string trim $o] \n] end]
    if {!$lvs_ok} {set m "LVS fails, the extraction is not the block: $m"}
    list [expr {$lvs_ok && $rc == 0 && [regexp -all -line {^R} [readf $lay/bias_top_rcx.spice]] > 0}] $m
}]
if {$pex} {
    bench_start bench_top_ratio tt_27_1v80 pex
    bench_start bench_top_idd tt_27_1v80 pex
}
::t::case idd-sch   {check_idd [bench bench_top_idd short sch] 4}
ratio_sch_cases
if {$pex} {
    ::t::case idd-pex   {check_idd [bench bench_top_idd tt_27_1v80 pex] 1}
    ::t::case ratio-pex {check_ratio [bench bench_top_ratio tt_27_1v80 pex] 1}
} else {
    foreach c {idd-pex ratio-pex} {::t::record $c FAIL "no valid extracted view (see the pex case)"}
}
# the design's figures of this run, for the unmet list (tests/suites/unmet.tcl)
::t::measured {*}[glob -nocomplain $out/sch/*.meas $out/pex/*.meas]
