# Guard rings (kit generator contract, docs/conventions.md).
#   bk::guardring CELL|-box {x1 y1 x2 y2} kind psub|nwell net NET ?double 0|1? ?gap none|left|right|top|bottom?
#                 ?gapw UM? ?space UM? ?name N? ?port 0|1?
# paints a ring into the current edit cell around the box (or CELL's bbox), enlarged by `space`.
#   psub : p+ tap (psd) with psc / li / mcon / m1 stacked on its centre line.
#   nwell: n-well band with n+ tap (nsd) and nsc / li / mcon / m1.
#   double 1: a second concentric ring of the same kind and net outside the first, joined on m1.
#   gap SIDE: the middle of that side is left open over gapw um on every ring layer (diffusion,
#   li, m1, and the n-well band), so a route can cross on metal2 or above.
# Each ring is appended to the cell record (rings list, bbox = outer edge, um).
#
#   bk::ring CELL ?key value ...?  standalone cell with a ring only (for the sweep).

namespace eval bk {
    variable guardring_defaults [dict create kind psub net VSUB double 0 gap none gapw 2.0 \
        space 0.3 name gr port 1]
    variable ring_defaults [dict create kind psub net VSUB double 0 gap none gapw 2.0 \
        w 3.0 h 3.0 space 0.3]
    # Geometry (um) of one ring; tap band = diffusion width.
    variable gr_geo [dict create tap 0.5 cont 0.17 li 0.33 m1 0.35 nwenc 0.18 sep 0.4]
}

# Width of the band a ring occupies (outer - inner on one side).
proc bk::_gr_band {kind} {
    variable gr_geo
    set t [dict get $gr_geo tap]
    if {$kind eq "nwell"} {return [expr {$t + 2 * [dict get $gr_geo nwenc]}]}
    return $t
}

# Paint a rectangular frame of LAYER, band width W centred on the rectangle (cx1 cy1 cx2 cy2)
# (the centre line), leaving out the gap interval on side GSIDE: {lo hi} along that side.
proc bk::_gr_frame {layer w c gside gint} {
    lassign $c x1 y1 x2 y2
    set h [expr {$w / 2.0}]
    set sides [dict create \
        bottom [list [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}]] \
        top    [list [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}]] \
        left   [list [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}]] \
        right  [list [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]]]
    dict for {s r} $sides {
        lassign $r a b cc d
        if {$s eq $gside} {
            lassign $gint lo hi
            if {$s in {bottom top}} {
                bk::rect $layer $a $b $lo $d
                bk::rect $layer $hi $b $cc $d
            } else {
                bk::rect $layer $a $b $cc $lo
                bk::rect $layer $a $hi $cc $d
            }
        } else {
            bk::rect $layer $a $b $cc $d
        }
    }
}

# Draw one ring whose inner edge is the rectangle IN (um). Returns its outer bbox.
proc bk::_gr_one {kind in gap gapw} {
    variable gr_geo
    set t [dict get $gr_geo tap]
    set band [bk::_gr_band $kind]
    set off [expr {($band) / 2.0}]
    lassign $in x1 y1 x2 y2
    set c [list [expr {$x1-$off}] [expr {$y1-$off}] [expr {$x2+$off}] [expr {$y2+$off}]]
    set c [lmap v $c {bk::gsnap $v}]
    set gint {}
    if {$gap ne "none"} {
        lassign $c cx1 cy1 cx2 cy2
        if {$gap in {bottom top}} {set m [expr {($cx1+$cx2)/2.0}]} else {set m [expr {($cy1+$cy2)/2.0}]}
        set gint [list [bk::gsnap [expr {$m - $gapw/2.0}]] [bk::gsnap [expr {$m + $gapw/2.0}]]]
    }
    if {$kind eq "psub"} {
        set tapl psd; set cont psc
    } else {
        set tapl nsd; set cont nsc
        # The n-well also encloses the tap by nwenc at the gap ends.
        set nint $gint
        if {$gap ne "none"} {
            set e [dict get $gr_geo nwenc]
            set nint [list [expr {[lindex $gint 0]+$e}] [expr {[lindex $gint 1]-$e}]]
        }
        bk::_gr_frame nwell $band $c $gap $nint
    }
    bk::_gr_frame $tapl $t $c $gap $gint
    bk::_gr_frame li [dict get $gr_geo li] $c $gap $gint
    bk::_gr_frame m1 [dict get $gr_geo m1] $c $gap $gint
    # Contacts stop short of the gap ends so the diffusion / li / m1 enclosures hold there.
    set cint $gint
    if {$gap ne "none"} {
        set e 0.2
        set cint [list [expr {[lindex $gint 0]-$e}] [expr {[lindex $gint 1]+$e}]]
    }
    bk::_gr_frame $cont [dict get $gr_geo cont] $c $gap $cint
    bk::_gr_frame mcon [dict get $gr_geo cont] $c $gap $cint
    return [lmap v [list [expr {$x1-$band}] [expr {$y1-$band}] [expr {$x2+$band}] [expr {$y2+$band}]] {bk::gsnap $v}]
}

proc bk::guardring {args} {
    variable guardring_defaults
    variable gr_geo
    set gen guardring
    if {![llength $args]} {error "bk::guardring: usage: bk::guardring CELL|-box {x1 y1 x2 y2} kind psub|nwell net NET ..."}
    set box {}
    if {[lindex $args 0] eq "-box"} {
        set box [lindex $args 1]
        set args [lrange $args 2 end]
        if {[llength $box] != 4} {error "bk::guardring: parameter box=$box out of range: legal {x1 y1 x2 y2} (um)"}
        foreach v $box {bk::check_range $gen box $v -10000 10000}
        lassign $box a b c d
        if {$c <= $a || $d <= $b} {error "bk::guardring: parameter box=$box out of range: legal x2>x1, y2>y1"}
    } else {
        set target [lindex $args 0]
        set args [lrange $args 1 end]
        if {$target ne [cellname list self]} {load $target -silent}
    }
    set p [bk::params $guardring_defaults $args $gen]
    dict with p {}
    bk::check_enum $gen kind $kind {psub nwell}
    if {![regexp {^[A-Za-z_][A-Za-z0-9_!]*$} $net]} {error "bk::guardring: parameter net=$net out of range: legal a net name \[A-Za-z_\]\[A-Za-z0-9_!\]*"}
    bk::check_enum $gen double $double {0 1}
    bk::check_enum $gen gap $gap {none left right top bottom}
    bk::check_enum $gen port $port {0 1}
    bk::check_range $gen space $space 0 100
    bk::check_grid $gen space $space
    set gmin [expr {$kind eq "nwell" ? 1.7 : 0.6}]
    if {$gap ne "none"} {
        bk::check_range $gen gapw $gapw $gmin 1000
        bk::check_grid $gen gapw $gapw
    }
    if {![llength $box]} {
        set box [bk::cell_bbox]
        lassign $box a b c d
        if {$c <= $a || $d <= $b} {error "bk::guardring: cell [cellname list self] is empty: give -box"}
    }
    lassign $box a b c d
    set in [list [expr {$a-$space}] [expr {$b-$space}] [expr {$c+$space}] [expr {$d+$space}]]
    set in [lmap v $in {bk::gsnap $v}]
    # The gap must leave at least 1 um of ring on either side of it on that side.
    if {$gap ne "none"} {
        lassign $in x1 y1 x2 y2
        set L [expr {$gap in {bottom top} ? $x2-$x1 : $y2-$y1}]
        set gmax [expr {$L - 2.0}]
        if {$gapw > $gmax} {error "bk::guardring: parameter gapw=$gapw out of range: legal $gmin..[format %.3f $gmax] for this box"}
    }
    snap internal
    set out [bk::_gr_one $kind $in $gap $gapw]
    set rings [list [list name $name net $net kind $kind bbox $out inner $in band [bk::_gr_band $kind] gap $gap gapw $gapw]]
    if {$double} {
        set sep [dict get $gr_geo sep]
        if {$kind eq "nwell"} {set sep 0}
        set in2 [lmap v [list [expr {[lindex $out 0]-$sep}] [expr {[lindex $out 1]-$sep}] [expr {[lindex $out 2]+$sep}] [expr {[lindex $out 3]+$sep}]] {bk::gsnap $v}]
        set out2 [bk::_gr_one $kind $in2 $gap $gapw]
        # Join the two rings on m1 across the separation on every side not gapped (middle).
        set m1w 0.6
        lassign $out ox1 oy1 ox2 oy2
        lassign $in x1 y1 x2 y2
        set band [bk::_gr_band $kind]
        set mx [bk::gsnap [expr {($x1+$x2)/2.0}]]; set my [bk::gsnap [expr {($y1+$y2)/2.0}]]
        set h [expr {$band/2.0}]
        foreach s {bottom top left right} {
            set pos $mx
            if {$s eq $gap} {continue}
            switch $s {
                bottom {bk::rect m1 [expr {$mx-$m1w/2}] [expr {$oy1-$sep-$h}] [expr {$mx+$m1w/2}] [expr {$oy1+$h}]}
                top    {bk::rect m1 [expr {$mx-$m1w/2}] [expr {$oy2-$h}] [expr {$mx+$m1w/2}] [expr {$oy2+$sep+$h}]}
                left   {bk::rect m1 [expr {$ox1-$sep-$h}] [expr {$my-$m1w/2}] [expr {$ox1+$h}] [expr {$my+$m1w/2}]}
                right  {bk::rect m1 [expr {$ox2-$h}] [expr {$my-$m1w/2}] [expr {$ox2+$sep+$h}] [expr {$my+$m1w/2}]}
            }
        }
        lappend rings [list name ${name}_o net $net kind $kind bbox $out2 inner $in2 band [bk::_gr_band $kind] gap $gap gapw $gapw]
        set out $out2
    }
    # Net label on m1 of the (inner) ring, bottom-left corner region.
    lassign [dict get [lindex $rings 0] bbox] ox1 oy1
    set band [bk::_gr_band $kind]
    set cx [expr {$ox1 + $band/2.0}]
    set lx1 [bk::gsnap [expr {$cx-0.17}]]; set lx2 [bk::gsnap [expr {$cx+0.17}]]
    set ly1 [bk::gsnap [expr {$oy1 + $band/2.0 - 0.17}]]; set ly2 [bk::gsnap [expr {$oy1 + $band/2.0 + 0.17}]]
    set have 0
    foreach pt [dict get $bk::rec ports] {if {[dict get $pt name] eq $net} {set have 1}}
    if {$port && !$have} {
        bk::pin $net metal1 $lx1 $ly1 $lx2 $ly2
    } else {
        bk::setbox $lx1 $ly1 $lx2 $ly2
        label $net c metal1
    }
    foreach r $rings {bk::rec_add rings $r}
    return $out
}

# Standalone ring cell: an empty w x h box at the origin surrounded by the ring.
proc bk::ring {cell args} {
    variable ring_defaults
    set gen ring
    set p [bk::params $ring_defaults $args $gen]
    dict with p {}
    bk::check_enum $gen kind $kind {psub nwell}
    bk::check_range $gen w $w 1.0 500
    bk::check_range $gen h $h 1.0 500
    bk::check_grid $gen w $w
    bk::check_grid $gen h $h
    bk::check_range $gen space $space 0 100
    bk::check_enum $gen double $double {0 1}
    bk::check_enum $gen gap $gap {none left right top bottom}
    set gmin [expr {$kind eq "nwell" ? 1.7 : 0.6}]
    if {$gap ne "none"} {bk::check_range $gen gapw $gapw $gmin 1000}
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {error "bk::ring: parameter net=$net out of range: legal a net name \[A-Za-z_\]\[A-Za-z0-9_\]*"}
    bk::begin $cell ring $p
    bk::guardring -box [list 0 0 $w $h] kind $kind net $net double $double gap $gap gapw $gapw space $space name gr
    bk::finish $cell ".subckt $cell $net\n.ends"
}
