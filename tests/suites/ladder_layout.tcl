# Layout of the ladder distributor core (blocks/ladder/layout_ladder.tcl, N=1, cell ladder_n1_core:
# ladders A/B, 16 taps, cascodes, masters): generate from build/ladder/ladder_n1.spice, sign off
# (Magic DRC, KLayout DRC, strict netgen LVS against the core cut out of the schematic + kit
# dummies, structure check of every kit ring and dummy, a planted ring deletion that must be
# caught), area. Then the trim cell's input stage and cascodes (cases inp-*); the DAC units,
# XPD, switches and decoder are not drawn yet (see layout_plan.tcl).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set N 1
set cell ladder_n${N}_core
set dir build/ladder_lay/$cell
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc step {s} {
    global dir cell
    lassign [::t::run tclsh flow/signoff/signoff.tcl $dir $cell -steps $s] rc out
    set line [lindex [split [string trim $out] \n] end]
    return [list [expr {$rc == 0 && [string match "$s *PASS*" $line]}] $line]
}
# the schematic the layout is drawn from (always regenerated: it may have changed)
::t::case schematic {
    lassign [::t::run tclsh blocks/ladder/gen_ladder_netlist.tcl] rc out
    list [expr {$rc == 0 && [file exists build/ladder/ladder_n$N.spice]}] [lindex [split [string trim $out] \n] end]
}
# ---- input stage of the trim cell (layout_ladder.tcl -part inp: XNI/XNO mirror, XNIC/XNOC lvt cascodes,
# pfet lvt cascodes XPDC/XPCA/XPCB;
# the DAC units, XPD, switches and decoder are not drawn yet): generate, DRC, KLayout DRC, strict LVS,
# structure, and a planted reference fault (XNO drawn W=4, reference says W=5) that LVS must catch.
set icell ladder_n${N}_inp
set idir build/ladder_lay/$icell
proc istep {s {d ""} {c ""}} {
    global idir icell
    if {$d eq ""} {set d $idir; set c $icell}
    lassign [::t::run tclsh flow/signoff/signoff.tcl $d $c -steps $s] rc out
    set line [lindex [split [string trim $out] \n] end]
    return [list [expr {$rc == 0 && [string match "$s *PASS*" $line]}] $line]
}
set igen [::t::case inp-generate {
    lassign [::t::run tclsh blocks/ladder/layout_ladder.tcl -N $N -part inp $idir] rc out
    list [expr {$rc == 0 && [file exists $idir/$icell.mag]}] [lindex [split [string trim $out] \n] end]
}]
if {$igen} {
    ::t::case inp-cut {
        set ref [readf $idir/$icell.ref.spice]
        set s [string map {"\n+" " "} [readf build/ladder/ladder_n$N.spice]]
        set miss {}
        foreach d {XNI XNO XNIC XNOC XPDC XPCA XPCB} {
            set l [string trim [lindex [regexp -inline -line "^$d\\s.*$" $s] 0]]
            if {$l eq "" || [string first $l $ref] < 0} {lappend miss $d}
        }
        list [expr {![llength $miss]}] "input devices missing from the reference: [llength $miss] $miss"
    }
    ::t::case inp-drc  {istep drc}
    ::t::case inp-kdrc {istep kdrc}
    ::t::case inp-lvs  {istep lvs}
    ::t::case inp-structure {
        lassign [::t::run tclsh kit/structure.tcl $idir $icell] rc out
        list [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
    }
    ::t::case inp-lvs-fault {
        set fd build/ladder_lay/fault_inp
        file delete -force $fd; file copy $idir $fd
        set r [readf $fd/$icell.ref.spice]
        set r2 [regsub -line {^(XNO\s.*\sW=)4(\s)} $r {\15\2}]
        if {$r2 eq $r} {return [list 0 "could not plant the fault (no XNO W=4 line)"]}
        set fh [open $fd/$icell.ref.spice w]; puts -nonewline $fh $r2; close $fh
        lassign [istep lvs $fd $icell] ok line
        file delete -force $fd
        list [expr {!$ok}] "XNO W=4 -> 5 in the reference: $line"
    }
    ::t::case inp-area {
        set d [readf $idir/${icell}_area.data]
        set f [split [lindex [split $d \n] 0] \t]
        list [expr {[lindex $f 0] eq "area" && [lindex $f 2] > 0}] "[lindex $f 2] mm2 ([string trim [lindex [split $d \n] 1]])"
    }
} else {
    foreach c {inp-cut inp-drc inp-kdrc inp-lvs inp-structure inp-lvs-fault inp-area} {::t::record $c FAIL "no layout (inp generate failed)"}
}
set gen [::t::case generate {
    lassign [::t::run tclsh blocks/ladder/layout_ladder.tcl -N $N $dir] rc out
    list [expr {$rc == 0 && [file exists $dir/$cell.mag]}] [lindex [split [string trim $out] \n] end]
}]
if {!$gen} {
    foreach c {core-cut drc kdrc lvs structure structure-ring-fault area} {::t::record $c FAIL "no layout (generate failed)"}
    return
}
# Every ladder, tap, cascode and master device of the schematic is in the core reference, with
# its nodes and sizes (the resistor model renamed to the width-specific one only).
::t::case core-cut {
    set s [string map {"\n+" " "} [readf build/ladder/ladder_n$N.spice]]
    set ref [readf $dir/$cell.ref.spice]
    set n 0; set miss {}
    foreach l [split $s \n] {
        set l [string trim $l]
        if {![regexp {^(XR[AB]\d+|XMT[AB]\d+|XMC[AB]\d+|XMM[AB])\s} $l]} continue
        incr n
        set l2 [regsub {sky130_fd_pr__res_xhigh_po\s+w=0\.35} $l sky130_fd_pr__res_xhigh_po_0p35]
        if {[string first $l2 $ref] < 0} {lappend miss [lindex $l 0]}
    }
    list [expr {$n >= 48 && ![llength $miss]}] "$n core devices in the schematic, missing from the reference: [llength $miss] [lrange $miss 0 4]"
}
::t::case drc  {step drc}
::t::case kdrc {step kdrc}
::t::case lvs  {step lvs}
::t::case structure {
    lassign [::t::run tclsh kit/structure.tcl $dir $cell] rc out
    set rec [readf $dir/$cell.rec.tcl]
    set nr [regexp -all {name \S+/} [lindex [regexp -inline -line {^rings .*$} $rec] 0]]
    list [expr {$rc == 0 && $nr > 0}] "[lindex [split [string trim $out] \n] end] ($nr rings recorded)"
}
# Planted fault: the ladder cell's guard ring deleted (the kit subcell copy), must be caught.
::t::case structure-ring-fault {
    set r [dict create {*}[regsub -all -line {^#.*$} [readf $dir/$cell.rec.tcl] ""]]
    set lc [lindex [lsearch -inline -index 0 [dict get $r instances] Xlad] 1]
    if {$lc eq ""} {return [list 0 "no instance Xlad in the record"]}
    set fd build/ladder_lay/fault_ring
    lassign [::t::run tclsh kit/structure.tcl -fault ring gr $dir $lc $fd] rc0 o0
    if {$rc0} {return [list 0 "fault helper: $o0"]}
    lassign [::t::run tclsh kit/structure.tcl $fd $cell] rc out
    list [expr {$rc != 0 && [string match "*ring Xlad/gr*" $out]}] "ring Xlad/gr deleted in $lc: [lindex [split [string trim $out] \n] end]"
}
# Area: measured and reported (brief target for the whole distributor at N=1: 0.018 mm2; the
# block limit in spec/spec.tsv is 0.04 mm2 for the whole bias block). Passes when measured.
::t::case area {
    set d [readf $dir/${cell}_area.data]
    set f [split [lindex [split $d \n] 0] \t]
    puts "  [string trim [lindex [split $d \n] 1]]"
    list [expr {[lindex $f 0] eq "area" && [lindex $f 1] eq "layout" && [lindex $f 2] > 0}] "[lindex $f 2] mm2 (core only; target 0.018 mm2 for the whole distributor)"
}
