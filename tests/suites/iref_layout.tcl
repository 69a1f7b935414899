# Layout of the current reference (blocks/iref/layout_iref.tcl): generate, sign off (Magic DRC,
# KLayout DRC, strict netgen LVS against blocks/iref/iref.spice + kit dummies, structure check of
# every kit ring and dummy in the top cell, and planted ring / dummy deletions that must be
# caught), extract (C and R+C, subckt iref with the schematic's pins), area, picture.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set dir build/iref
set sch blocks/iref/iref.spice
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc step {s} {
    global dir
    lassign [::t::run tclsh flow/signoff/signoff.tcl $dir iref -steps $s] rc out
    set line [lindex [split [string trim $out] \n] end]
    return [list [expr {$rc == 0 && [string match "$s *PASS*" $line]}] $line]
}
set gen [::t::case generate {
    lassign [::t::run tclsh blocks/iref/layout_iref.tcl $dir] rc out
    list [expr {$rc == 0 && [file exists $dir/iref.mag]}] [lindex [split [string trim $out] \n] end]
}]
if {!$gen} {
    foreach c {drc kdrc lvs structure structure-ring-fault structure-dummy-fault pex area picture} {::t::record $c FAIL "no layout (generate failed)"}
    return
}
::t::case drc  {step drc}
::t::case kdrc {step kdrc}
::t::case lvs  {
    # the LVS reference must be the schematic's subckt iref plus only dummy lines
    set ref [readf $dir/iref.ref.spice]
    set s [readf $sch]
    regexp -nocase {\.subckt\s+iref\s.*?\n\.ends} $s body
    foreach l [split $body \n] {
        if {[string trim $l] eq "" || [string match {\**} [string trim $l]]} continue
        if {[string first [string trim $l] $ref] < 0} {return [list 0 "schematic line missing from the LVS reference: $l"]}
    }
    step lvs
}
# LVS alone on damaged copies of the reference (tests/lvs_damage.tcl: sizes just past / inside netgen's
# tolerance, merged fingers, ports swapped)
source tests/lvs_damage.tcl
::lvsd::cases $dir iref
::t::case structure {
    lassign [::t::run tclsh kit/structure.tcl $dir iref] rc out
    set rec [readf $dir/iref.rec.tcl]
    set nr [regexp -all {name \S+/} [lindex [regexp -inline -line {^rings .*$} $rec] 0]]
    list [expr {$rc == 0 && $nr > 0}] "[lindex [split [string trim $out] \n] end] ($nr rings recorded)"
}
# Planted faults: a ring / a dummy deleted from one kit subcell of the top layout.
::t::case structure-ring-fault {
    set r [dict create {*}[regsub -all -line {^#.*$} [readf $dir/iref.rec.tcl] ""]]
    set g [lindex [dict get $r rings] 0]
    lassign [split [dict get $g name] /] inst ring
    set cell [lindex [lsearch -inline -index 0 [dict get $r instances] $inst] 1]
    lassign [::t::run tclsh kit/structure.tcl -fault ring $ring $dir $cell build/iref_fault/ring] rc0 o0
    if {$rc0} {return [list 0 "fault helper: $o0"]}
    lassign [::t::run tclsh kit/structure.tcl build/iref_fault/ring iref] rc out
    list [expr {$rc != 0 && [string match "*ring $inst/$ring*" $out]}] "ring $inst/$ring deleted in $cell: [lindex [split [string trim $out] \n] end]"
}
::t::case structure-dummy-fault {
    set r [dict create {*}[regsub -all -line {^#.*$} [readf $dir/iref.rec.tcl] ""]]
    set g [lindex [dict get $r dummies] 0]
    lassign [split [dict get $g name] /] inst dm
    set cell [lindex [lsearch -inline -index 0 [dict get $r instances] $inst] 1]
    lassign [::t::run tclsh kit/structure.tcl -fault dummy $dm $dir $cell build/iref_fault/dummy] rc0 o0
    if {$rc0} {return [list 0 "fault helper: $o0"]}
    lassign [::t::run tclsh kit/structure.tcl build/iref_fault/dummy iref] rc out
    list [expr {$rc != 0 && [string match "*dummy $inst/$dm*" $out]}] "dummy $inst/$dm deleted in $cell: [lindex [split [string trim $out] \n] end]"
}
::t::case pex {
    lassign [::t::run tclsh blocks/iref/layout_pex.tcl $dir $sch] rc out
    if {$rc} {return [list 0 $out]}
    set d [string map {"\n+" " "} [readf $dir/iref_rcx.spice]]
    regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $d - name lp
    regexp -line -nocase {^\.subckt\s+iref\s+(.*)$} [string map {"\n+" " "} [readf $sch]] - sp
    set sp [regsub -all {\s+\S+=\S+} $sp ""]
    list [expr {$name eq "iref" && $lp eq [string trim $sp] && [regexp -all -line {^R} $d] > 0}] [lindex [split [string trim $out] \n] end]
}
::t::case area {
    set d [readf $dir/iref_area.data]
    set f [split [lindex [split $d \n] 0] \t]
    puts "  [string trim [lindex [split $d \n] 1]]"
    list [expr {[lindex $f 0] eq "area" && [lindex $f 1] eq "layout" && [lindex $f 2] > 0}] "[lindex $f 2] mm2 (build/iref/iref_area.data)"
}
::t::case picture {
    lassign [::t::run tclsh flow/signoff/picture.tcl $dir iref $dir/iref_layout.png 1200] rc out
    list [expr {$rc == 0 && [file size $dir/iref_layout.png] > 1000}] "$dir/iref_layout.png (copy to docs/iref_layout.png when the layout changes)"
}
