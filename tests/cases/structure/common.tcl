# Helpers of the planted structure cases (tests/cases/structure/*.tcl); sourced by each of them inside
# magic, on a copy, by `tclsh kit/structure.tcl -fault edit` (kit_structure suite). Holds no damage itself.
# Every helper works in internal units (the edit runs with `snap internal`); ::fault holds ipu.
namespace eval st {}
proc st::i {um} {expr {int(round($um * [dict get $::fault ipu]))}}
proc st::um {v} {format %.3f [expr {double($v) / [dict get $::fault ipu]}]}
proc st::arg {key} {
    if {![dict exists $::fault $key]} {error "planted case: parameter $key missing (given: [dict keys $::fault])"}
    return [dict get $::fault $key]
}
# The record item of kind rings|dummies named NAME.
proc st::item {kind name} {
    foreach it [dict get $::fault rec $kind] {if {[dict get $it name] eq $name} {return $it}}
    error "planted case: no [string trimright $kind s] $name in the record of [dict get $::fault cell]"
}
# Layers of the edit cell's own paint inside box {x1 y1 x2 y2} (internal units) among LAYERS.
proc st::paint_in {b layers} {
    set found {}
    foreach l $layers {
        box values {*}$b
        select clear
        select area $l
        if {[llength [lindex [what -list] 0]]} {lappend found $l}
        select clear
    }
    return $found
}
# Bounding box of the edit cell's own paint of LAYER inside box B, or {} when there is none.
proc st::bbox_in {b layer} {
    box values {*}$b
    select clear
    select area $layer
    set r {}
    if {[llength [lindex [what -list] 0]]} {set r [select bbox]}
    select clear
    return $r
}
proc st::erase_in {b layers} {
    foreach l $layers {box values {*}$b; erase $l}
    set left [st::paint_in $b $layers]
    if {[llength $left]} {error "planted case: [join $left ,] still painted in [st::fmt $b] after erasing"}
}
proc st::fmt {b} {
    lassign $b x1 y1 x2 y2
    return "x=[st::um $x1]..[st::um $x2] y=[st::um $y1]..[st::um $y2] um"
}
# Layers a ring of KIND is painted with (kit/gen_guardring.tcl: tap diffusion, tap contact, li, mcon, m1,
# and for nwell the n-well band).
proc st::ring_layers {kind} {
    if {$kind eq "psub"} {return {psd psc li mcon m1}}
    return {nwell nsd nsc li mcon m1}
}
# Band of one side of ring R (outer to inner edge, along the whole side), internal units.
proc st::side_band {r side} {
    lassign [lmap v [dict get $r bbox] {st::i $v}] ox1 oy1 ox2 oy2
    lassign [lmap v [dict get $r inner] {st::i $v}] ix1 iy1 ix2 iy2
    switch $side {
        bottom {return [list $ox1 $oy1 $ox2 $iy1]}
        top    {return [list $ox1 $iy2 $ox2 $oy2]}
        left   {return [list $ox1 $oy1 $ix1 $oy2]}
        right  {return [list $ix2 $oy1 $ox2 $oy2]}
    }
    error "planted case: side=$side: legal bottom|top|left|right"
}
