# Layout of the whole ladder distributor (blocks/ladder/layout_ladder.tcl -part full, N=1, cell ladder_n1:
# ladders A/B, 16 taps, cascodes, masters, input stage, trim DAC (units + switches) and the 5-to-31
# decoder): generate from build/ladder/ladder_n1.spice, every schematic device in the LVS reference,
# sign off (Magic DRC, KLayout DRC, strict netgen LVS against the schematic's ladder_n1 subckt + the
# kit dummies, structure check of every ring and dummy), planted faults that LVS (a tap device W) and
# the structure check (the ladder cell's ring deleted) must catch, area.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
source flow/buildcache.tcl
set N 1
set cell ladder_n$N
set dir build/ladder_lay/$cell
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc step {s {d ""}} {
    global dir cell
    if {$d eq ""} {set d $dir}
    lassign [::t::run tclsh flow/signoff/signoff.tcl $d $cell -steps $s] rc out
    set line [lindex [split [string trim $out] \n] end]
    return [list [expr {$rc == 0 && [string match "$s *PASS*" $line]}] $line]
}
# the schematic the layout is drawn from (always regenerated: it may have changed)
::t::case schematic {
    lassign [::t::run tclsh blocks/ladder/gen_ladder_netlist.tcl] rc out
    list [expr {$rc == 0 && [file exists build/ladder/ladder_n$N.spice]}] [lindex [split [string trim $out] \n] end]
}
set gen [::t::case generate {
    # through the build cache (flow/buildcache.tcl): the top assembly builds this same command
    lassign [::bc::build "tclsh blocks/ladder/layout_ladder.tcl -N $N -part full @OUT@" $dir $cell.mag] rc out
    list [expr {$rc == 0 && [file exists $dir/$cell.mag]}] [lindex [split [string trim $out] \n] end]
}]
# The analog core alone (cell ladder_n1_core, the fault runner's ladder base and what the ladder_pex suite
# extracts from build/ladder_lay/ladder_n1_core when it is up to date): through the build cache, so the
# core is drawn once per run.
::t::case core-generate {
    lassign [::bc::build {tclsh blocks/ladder/layout_ladder.tcl -N 1 @OUT@} build/ladder_lay/ladder_n1_core ladder_n1_core.mag] rc out
    list [expr {$rc == 0 && [file exists build/ladder_lay/ladder_n1_core/ladder_n1_core.mag]}] [lindex [split [string trim $out] \n] end]
}
if {!$gen} {
    foreach c {full-cut drc kdrc lvs lvs-fault structure structure-ring-fault area} {::t::record $c FAIL "no layout (generate failed)"}
    return
}
# Every device of the schematic's ladder_n1 is in the reference, with its nodes and sizes (the
# resistor model renamed to the width-specific one only), and the reference subckt has the
# schematic's pins in order.
::t::case full-cut {
    set s [string map {"\n+" " "} [readf build/ladder/ladder_n$N.spice]]
    set ref [readf $dir/$cell.ref.spice]
    set n 0; set miss {}
    set in 0
    foreach l [split $s \n] {
        set l [string trim $l]
        if {[regexp "^\\.subckt $cell\\s" $l]} {set in 1; set spins $l; continue}
        if {$in && [string match .ends* $l]} break
        if {!$in || ![string match X* $l]} continue
        incr n
        set l2 [regsub {sky130_fd_pr__res_xhigh_po\s+w=0\.35} $l sky130_fd_pr__res_xhigh_po_0p35]
        if {[string first $l2 $ref] < 0} {lappend miss [lindex $l 0]}
    }
    set pinok [expr {[string first $spins\n $ref] >= 0}]
    list [expr {$n >= 500 && ![llength $miss] && $pinok}] "$n schematic devices, missing from the reference: [llength $miss] [lrange $miss 0 4]; pins as the schematic: $pinok"
}
::t::case drc  {step drc}
::t::case kdrc {step kdrc}
::t::case lvs  {step lvs}
# LVS alone on damaged copies of the reference (tests/lvs_damage.tcl)
source tests/lvs_damage.tcl
::lvsd::cases $dir $cell
# Planted fault: the reference says tap A3's output device is 1 um wider than drawn; LVS must fail.
::t::case lvs-fault {
    set fd build/ladder_lay/fault_full
    file delete -force $fd; file copy $dir $fd
    set r [readf $fd/$cell.ref.spice]
    set r2 [regsub -line {^(XMTA3\s.*\sW=)([0-9.]+)(\s)} $r "\\1@W@\\3"]
    if {$r2 eq $r || ![regexp -line {^XMTA3\s.*\sW=([0-9.]+)\s} $r - w]} {return [list 0 "could not plant the fault (no XMTA3 W= line)"]}
    set r2 [string map [list @W@ [expr {$w + 1}]] $r2]
    set fh [open $fd/$cell.ref.spice w]; puts -nonewline $fh $r2; close $fh
    lassign [step lvs $fd] ok line
    file delete -force $fd
    list [expr {!$ok}] "XMTA3 W=$w -> [expr {$w + 1}] in the reference: $line"
}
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
    list [expr {[lindex $f 0] eq "area" && [lindex $f 1] eq "layout" && [lindex $f 2] > 0}] "[lindex $f 2] mm2 (whole distributor; brief target 0.018 mm2)"
}
