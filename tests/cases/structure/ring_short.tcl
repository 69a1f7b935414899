# DELIBERATE TEST BUG: a planted structure fault, applied only to a copy under build/ by
#   tclsh kit/structure.tcl -fault edit tests/cases/structure/ring_short.tcl CELLDIR CELL OUTDIR \
#       ring NAME side bottom|top|left|right end low|high pitch UM
# It shortens one side of the recorded guard ring NAME by PITCH um (one contact pitch; the kit_structure
# suite reads it at test time: contact size from kit/gen_guardring.tcl, cut spacing from the kit's Magic
# tech file) at one end, so the ring no longer closes: over PITCH um of that side, starting at the inner
# edge of the neighbouring side (low = the left / bottom end), every layer the ring is painted with (tap
# diffusion, tap contact, li, mcon, m1; for an nwell ring also the n-well band) is erased across the whole
# band. Nothing else is touched. The structure check must then fail naming the ring.
source [file join [file dirname [info script]] common.tcl]
set r [st::item rings [st::arg ring]]
set side [st::arg side]; set end [st::arg end]
set p [st::i [st::arg pitch]]
if {$p <= 0} {error "planted case: pitch=[st::arg pitch]: legal > 0 um"}
if {$end ni {low high}} {error "planted case: end=$end: legal low|high"}
lassign [st::side_band $r $side] x1 y1 x2 y2
lassign [lmap v [dict get $r inner] {st::i $v}] ix1 iy1 ix2 iy2
if {$side in {bottom top}} {
    set b [expr {$end eq "low" ? [list $ix1 $y1 [expr {$ix1 + $p}] $y2] : [list [expr {$ix2 - $p}] $y1 $ix2 $y2]}]
} else {
    set b [expr {$end eq "low" ? [list $x1 $iy1 $x2 [expr {$iy1 + $p}]] : [list $x1 [expr {$iy2 - $p}] $x2 $iy2]}]
}
set layers [st::ring_layers [dict get $r kind]]
# the ring must be there to be shortened: every one of its layers painted in that stretch
set have [st::paint_in $b $layers]
if {[llength $have] != [llength $layers]} {error "planted case: ring [st::arg ring] has only [join $have ,] of [join $layers ,] in [st::fmt $b]: not a ring side there"}
st::erase_in $b $layers
puts "EDIT ring [dict get $r name] ([dict get $r kind], net [dict get $r net]): $side side shortened at its $end end by [st::um $p] um: [join $layers ,] erased over [st::fmt $b]"
