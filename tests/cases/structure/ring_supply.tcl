# DELIBERATE TEST BUG: a planted structure fault, applied only to a copy under build/ by
#   tclsh kit/structure.tcl -fault edit tests/cases/structure/ring_supply.tcl CELLDIR CELL OUTDIR \
#       ring NAME to OTHER ?tie move|keep? ?label keep|move?
# It puts the recorded guard ring NAME on the supply of the recorded ring OTHER (another net of the cell,
# e.g. a psub ring on VSS onto the VDD of the nwell ring of the next fetrows row). The ring itself stays
# complete (every layer closed on all four sides):
#   tie move   (default) the via1 ties from the ring's metal1 to its own net's track are erased (the ring's
#              metal1 under them painted back) and a 0.6 um metal1 strap joins the ring to OTHER across
#              the space between the two rings (the two must face each other there, the space empty);
#   label keep (default) the ring's own net label stays on it; label move renames it to OTHER's net.
# tie keep + label move is a ring drawn on its net but labelled with the other supply (a generator
# asked for the wrong net). The structure check must then fail naming the ring.
source [file join [file dirname [info script]] common.tcl]
set r [st::item rings [st::arg ring]]
set o [st::item rings [st::arg to]]
set tie [expr {[dict exists $::fault tie] ? [dict get $::fault tie] : "move"}]
set lab [expr {[dict exists $::fault label] ? [dict get $::fault label] : "keep"}]
if {$tie ni {move keep}} {error "planted case: tie=$tie: legal move|keep"}
if {$lab ni {keep move}} {error "planted case: label=$lab: legal keep|move"}
set net [dict get $r net]; set onet [dict get $o net]
if {$net eq $onet} {error "planted case: rings [dict get $r name] and [dict get $o name] are both on $net"}
set done {}
if {$tie eq "move"} {
    # 1. cut the ring's via1 ties (its metal1 painted back where each via was)
    set cut 0
    foreach s {bottom top left right} {
        set band [st::side_band $r $s]
        set vb [st::bbox_in $band via1]
        if {$vb eq ""} continue
        st::erase_in $band via1
        box values {*}$vb
        paint m1
        incr cut
    }
    if {!$cut} {error "planted case: ring [dict get $r name] has no via1 tie on any side"}
    lappend done "its via1 ties to $net cut on $cut side(s)"
    # 2. join it on metal1 to OTHER across the space between them
    lassign [lmap v [dict get $r bbox] {st::i $v}] ax1 ay1 ax2 ay2
    lassign [lmap v [dict get $o bbox] {st::i $v}] bx1 by1 bx2 by2
    set band [st::i [dict get $r band]]; set oband [st::i [dict get $o band]]
    set hw [st::i 0.3]
    if {$by1 >= $ay2 || $ay1 >= $by2} {
        set x [expr {(max($ax1,$bx1) + min($ax2,$bx2)) / 2}]
        if {$x - $hw < max($ax1,$bx1) + $band || $x + $hw > min($ax2,$bx2) - $band} {error "planted case: rings do not face each other"}
        if {$by1 >= $ay2} {set sp [list [expr {$x-$hw}] $ay2 [expr {$x+$hw}] $by1]; set j [list [expr {$x-$hw}] [expr {$ay2-$band/2}] [expr {$x+$hw}] [expr {$by1+$oband/2}]]} \
        else {set sp [list [expr {$x-$hw}] $by2 [expr {$x+$hw}] $ay1]; set j [list [expr {$x-$hw}] [expr {$by2-$oband/2}] [expr {$x+$hw}] [expr {$ay1+$band/2}]]}
    } else {
        set y [expr {(max($ay1,$by1) + min($ay2,$by2)) / 2}]
        if {$y - $hw < max($ay1,$by1) + $band || $y + $hw > min($ay2,$by2) - $band} {error "planted case: rings do not face each other"}
        if {$bx1 >= $ax2} {set sp [list $ax2 [expr {$y-$hw}] $bx1 [expr {$y+$hw}]]; set j [list [expr {$ax2-$band/2}] [expr {$y-$hw}] [expr {$bx1+$oband/2}] [expr {$y+$hw}]]} \
        elseif {$ax1 >= $bx2} {set sp [list $bx2 [expr {$y-$hw}] $ax1 [expr {$y+$hw}]]; set j [list [expr {$bx2-$oband/2}] [expr {$y-$hw}] [expr {$ax1+$band/2}] [expr {$y+$hw}]]} \
        else {error "planted case: rings [dict get $r name] and [dict get $o name] overlap"}
    }
    set busy [st::paint_in $sp {m1 li via1 mcon}]
    if {[llength $busy]} {error "planted case: the space between the rings holds [join $busy ,] ([st::fmt $sp]): a strap there would join more than the two rings"}
    box values {*}$j
    paint m1
    lappend done "joined on metal1 to ring [dict get $o name] ($onet) over [st::fmt $j]"
}
if {$lab eq "move"} {
    # the ring's own label: a label $net on the ring's metal1 (kit/gen_guardring.tcl puts it in the
    # bottom-left corner of the band)
    lassign [lmap v [dict get $r bbox] {st::i $v}] ax1 ay1
    lassign [lmap v [dict get $r inner] {st::i $v}] ix1 iy1
    box values $ax1 $ay1 $ix1 $iy1
    select clear
    select area labels
    set texts [lindex [what -list] 1]
    select clear
    set mine [lsearch -all -inline -index 0 $texts $net]
    if {![llength $mine]} {error "planted case: no label $net in the bottom-left corner of ring [dict get $r name] ([st::fmt [list $ax1 $ay1 $ix1 $iy1]]; labels there: $texts)"}
    box values $ax1 $ay1 $ix1 $iy1
    erase labels
    set cx [expr {($ax1 + $ix1) / 2}]; set cy [expr {($ay1 + $iy1) / 2}]
    box values [expr {$cx - 20}] [expr {$cy - 20}] [expr {$cx + 20}] [expr {$cy + 20}]
    label $onet c metal1
    lappend done "its label $net renamed $onet"
}
if {![llength $done]} {error "planted case: tie keep and label keep change nothing"}
puts "EDIT ring [dict get $r name] (recorded [dict get $r kind] on $net) put on $onet: [join $done {; }]"
