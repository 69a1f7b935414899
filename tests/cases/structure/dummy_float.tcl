# DELIBERATE TEST BUG: a planted structure fault, applied only to a copy under build/ by
#   tclsh kit/structure.tcl -fault edit tests/cases/structure/dummy_float.tcl CELLDIR CELL OUTDIR \
#       dummy NAME ?side inner|outer|left|right? ?cut UM?
# It leaves one source/drain terminal of the recorded dummy NAME floating: the metal1 strap that ties that
# terminal to the dummy's rail (drawn in the cell itself by the mirror, pair and fetrows generators: a
# metal1 strip from the finger's diffusion edge to a via1 on the rail track) is cut over CUT um (default
# 0.2) right where it leaves the recorded dummy bbox. The device, its gate tie and its other terminal stay
# as drawn. side: the terminal on the left or right of the finger, or the one toward (inner, the default)
# or away from (outer) the middle of the cell. The structure check must then fail naming the dummy.
source [file join [file dirname [info script]] common.tcl]
set d [st::item dummies [st::arg dummy]]
set side [expr {[dict exists $::fault side] ? [dict get $::fault side] : "inner"}]
set cut [st::i [expr {[dict exists $::fault cut] ? [dict get $::fault cut] : 0.2}]]
lassign [lmap v [dict get $d bbox] {st::i $v}] bx1 by1 bx2 by2
if {$side in {inner outer}} {
    select top cell
    lassign [box values] cx1 - cx2 -
    select clear
    set leftof [expr {($bx1 + $bx2) < ($cx1 + $cx2)}]
    set side [expr {($side eq "inner") == $leftof ? "right" : "left"}]
}
if {$side ni {left right}} {error "planted case: side=$side: legal inner|outer|left|right"}
# the strap column: the generators draw it 0.03..0.26 um inside the dummy bbox edge
set w [st::i 0.3]
set xs [expr {$side eq "left" ? [list $bx1 [expr {$bx1 + $w}]] : [list [expr {$bx2 - $w}] $bx2]}]
set hits {}
foreach b [list [list [lindex $xs 0] [expr {$by1 - $cut}] [lindex $xs 1] $by1] [list [lindex $xs 0] $by2 [lindex $xs 1] [expr {$by2 + $cut}]]] {
    if {[llength [st::paint_in $b m1]]} {lappend hits $b}
}
if {[llength $hits] != 1} {error "planted case: dummy [st::arg dummy] $side terminal: [llength $hits] metal1 straps leave its bbox (expected one)"}
set b [lindex $hits 0]
set sb [st::bbox_in $b m1]
st::erase_in $b m1
puts "EDIT dummy [dict get $d name] (tied [dict get $d tied]): $side terminal's metal1 strap cut over [st::um $cut] um ([st::fmt $sb]); the device and its other ties stay in place"
