# The LVS step of flow/signoff/signoff.tcl on inputs that can't be read, and its finger check on small
# hand-written netlists (issue 35). A kit mirror is generated and signed off; then each tool is replaced, for
# one run, by a wrapper first on PATH (written here under build/, its first lines saying it is a deliberate
# test bug) that damages what the step reads: the verdict must be FAIL naming the problem, never a pass.
# The damaged copies of the blocks' and primitives' references are in the block suites (tests/lvs_damage.tcl).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set base [file normalize build/test/signoff_lvs]
file delete -force $base
file mkdir $base
set cell sl_mir
set dir $base/$cell
proc so {d args} {
    lassign [::t::run tclsh flow/signoff/signoff.tcl $d $::cell {*}$args] rc out
    set line [lindex [lsearch -inline -all -regexp [split $out \n] {^lvs\s+(PASS|FAIL)}] end]
    return [list $rc $line $out]
}
set gen [::t::case generate {
    lassign [::t::run tclsh kit/generate.tcl mirror $cell $dir dev nfet w 2 l 4 nf 1 mult 1,4 diode 1] rc o
    list [expr {$rc == 0 && [file exists $dir/$cell.mag]}] [lindex [split [string trim $o] \n] end]
}]
if {!$gen} {return}
set ok [::t::case lvs-pass {
    lassign [so $dir -steps lvs] rc line
    list [expr {$rc == 0 && [string match "lvs *PASS*" $line]}] $line
}]

# A copy of the signed-off cell folder for one damaged run.
proc copy {name} {
    global dir base
    set d $base/$name
    file delete -force $d
    file copy $dir $d
    return $d
}
# A wrapper NAME for TOOL in its own bin folder: runs BODY (sh) with REAL = the real tool.
proc wrapper {name tool body} {
    global base
    set bin $base/bin_$name
    file mkdir $bin
    set real [lindex [auto_execok $tool] 0]
    if {$real eq ""} {error "$tool not on PATH"}
    set fh [open $bin/$tool w]
    puts $fh "#!/bin/sh\n# DELIBERATE TEST BUG (tests/suites/signoff_lvs.tcl, $name): a $tool that damages what the LVS step reads.\nREAL='$real'\n$body"
    close $fh
    file attributes $bin/$tool -permissions 0755
    return $bin
}
proc with_path {bin d} {
    global env
    set old $env(PATH)
    set env(PATH) "$bin:$old"
    set r [so $d -steps lvs]
    set env(PATH) $old
    return $r
}
# netgen is called as: netgen -batch lvs "A cell" "B cell" SETUP OUT
set cases {
    netgen-no-final-line
        {"$REAL" "$@"; rc=$?; out=$6; grep -v 'Final result' "$out" > "$out.x"; mv "$out.x" "$out"; exit $rc}
        {netgen report without a Final result line}
    netgen-truncated
        {"$REAL" "$@"; rc=$?; out=$6; n=$(wc -c < "$out"); head -c $((n / 3)) "$out" > "$out.x"; mv "$out.x" "$out"; exit $rc}
        {netgen report without a Final result line}
    netgen-empty-report
        {"$REAL" "$@"; : > "$6"; exit 0}
        {netgen report without a Final result line \(0 bytes}
    netgen-no-report
        {exit 0}
        {error: netgen wrote no report}
    netgen-exit-1-stale-report
        {"$REAL" "$@"; exit 1}
        {error: netgen exited abnormally \(exit 1}
}
foreach {name body expect} $cases {
    ::t::case $name {
        set d [copy $name]
        set bin [wrapper $name netgen $body]
        lassign [with_path $bin $d] rc line
        list [expr {$rc != 0 && [string match "lvs *FAIL*" $line] && [regexp -- $expect $line]}] "exit $rc: $line"
    }
}
# magic: the extraction written empty, and magic exiting non-zero after a complete extraction
set mcases {
    extraction-empty
        {"$REAL" "$@"; rc=$?; for f in *.lvs.spice; do [ -f "$f" ] && : > "$f"; done; exit $rc}
        {error: no .subckt sl_mir in sl_mir.lvs.spice \(empty or broken netlist, 0 bytes\)}
    magic-exit-1
        {"$REAL" "$@"; exit 1}
        {error: magic \(ext\) exited abnormally \(exit 1}
}
foreach {name body expect} $mcases {
    ::t::case $name {
        set d [copy $name]
        set bin [wrapper $name magic "cd '$d' && $body"]
        lassign [with_path $bin $d] rc line
        list [expr {$rc != 0 && [string match "lvs *FAIL*" $line] && [regexp -- $expect $line]}] "exit $rc: $line"
    }
}
::t::case reference-missing {
    set d [copy reference-missing]
    file delete $d/$cell.ref.spice
    lassign [so $d -steps lvs] rc line
    list [expr {$rc != 0 && [regexp {FAIL.*error: no reference netlist} $line]}] "exit $rc: $line"
}
::t::case reused-netlist-empty {
    set d [copy reused-netlist-empty]
    set fh [open $d/empty.spice w]; close $fh
    lassign [so $d -steps lvs -netlist $d/empty.spice] rc line
    list [expr {$rc != 0 && [regexp {FAIL.*error: no .subckt sl_mir in empty.spice} $line]}] "exit $rc: $line"
}
::t::case reused-netlist-refused {
    lassign [so $dir -steps lvs -netlist $base/none.spice] rc line out
    lassign [so $dir -steps drc,lvs -netlist $dir/$cell.lvs.spice] rc2 line2 out2
    list [expr {$rc == 2 && [string match "*parameter -netlist=*out of range*" $out] && $rc2 == 2 && [string match "*-netlist needs -steps lvs alone*" $out2]}] "[string trim $out] | [string trim $out2]"
}
# the undamaged copy passes through the same reuse path (the runs above fail for their damage alone)
::t::case reused-netlist-pass {
    set d [copy reused-netlist-pass]
    lassign [so $d -steps lvs -netlist $dir/$cell.lvs.spice] rc line
    list [expr {$rc == 0 && [string match "lvs *PASS*" $line]}] $line
}

# ---- the finger check (flow/signoff/fingers.tcl) on hand-written netlists ----
source flow/signoff/fingers.tcl
proc fcheck {text} {
    global base
    set f $base/fingers_[incr ::fn].spice
    set fh [open $f w]; puts $fh $text; close $fh
    return [lindex [::fingers::check $f top] 1]
}
set ::fn 0
set hdr ".subckt top a b g vss\n"
# four parallel fingers (one gencell subckt each, as the extraction writes them)
set fet {.subckt fA d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=8
.ends
.subckt fB d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2.04 l=8
.ends
}
::t::case fingers-identical-pass {
    set p [fcheck "$fet$hdr X1 a g vss vss fA\nX2 a g vss vss fA\nX3 vss g a vss fA\nX4 a g vss vss fA\n.ends"]
    list [expr {![llength $p]}] "4 fingers W 2: [llength $p] problem(s) $p"
}
# the odd finger first and last (the group's common size must not depend on the order)
foreach {name order} {fingers-odd-last {fA fA fA fB} fingers-odd-first {fB fA fA fA}} {
    ::t::case $name {
        set t "$fet$hdr"
        set i 0
        foreach c $order {append t "X[incr i] a g vss vss $c\n"}
        append t ".ends"
        set p [fcheck $t]
        list [expr {[llength $p] == 1 && [regexp {most W L 2\.0000 8\.0000, odd: X\d/X0 \(W L 2\.0400 8\.0000\)} [lindex $p 0]]}] "[join $order ,]: $p"
    }
}
::t::case fingers-other-L-not-merged {
    # a finger of another L is not merged by netgen (L critical): its own group, no finger problem here (netgen
    # itself then counts a device more)
    set p [fcheck ".subckt fC d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=8.1\n.ends\n$fet$hdr X1 a g vss vss fA\nX2 a g vss vss fC\n.ends"]
    list [expr {![llength $p]}] "$p"
}
::t::case fingers-drain-eq-source-left-out {
    set p [fcheck "$fet$hdr X1 vss vss vss vss fA\nX2 vss vss vss vss fB\n.ends"]
    list [expr {![llength $p]}] "two dummies (d = s) of different W: $p"
}
set res {.subckt top a b vss
XR1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XR3 n2 b vss sky130_fd_pr__res_xhigh_po_0p35 l=@L@
.ends}
::t::case fingers-series-units-identical {
    set p [fcheck [string map {@L@ 100} $res]]
    list [expr {![llength $p]}] "$p"
}
::t::case fingers-series-unit-odd {
    set p [fcheck [string map {@L@ 102} $res]]
    list [expr {[llength $p] == 1 && [regexp {res-series .*chain of 3 units.*odd: XR3 \(W L - 102\.0000\)} [lindex $p 0]]}] "$p"
}
::t::case fingers-series-tap-splits-chain {
    # a node that is a pin (a tap) ends a chain: the units either side are separate devices for netgen
    set t [string map {@L@ 102 "subckt top a b vss" "subckt top a b n2 vss"} $res]
    set p [fcheck $t]
    list [expr {![llength $p]}] "$p"
}
::t::case fingers-unreadable {
    set r1 [catch {::fingers::check $base/none.spice top} e1]
    set f $base/fingers_nosub.spice
    set fh [open $f w]; puts $fh "* nothing"; close $fh
    set r2 [catch {::fingers::check $f top} e2]
    list [expr {$r1 && $r2 && [string match "*no netlist*" $e1] && [string match "*no .subckt top*" $e2]}] "$e1 | $e2"
}
