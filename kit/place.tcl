# Placement and routing helpers (namespace bk), Magic Tcl. Sourced after kit/kit.tcl:
#     source kit/kit.tcl; source kit/place.tcl
# Units are microns; every coordinate is snapped to the 0.005 um grid.
#
#   bk::pl_inst CELL INST X Y ?ORIENT?   place CELL (in memory or on the search path) as instance
#                                        INST in the edit cell, its bounding box lower-left at X Y.
#                                        ORIENT: N (default) S FN FS R90 R270 (R90 = clockwise).
#                                        Returns the instance bbox {x1 y1 x2 y2}.
#   bk::pl_bbox INST                     instance bbox in the parent.
#   bk::pl_port INST PORT ?which?        {layer x1 y1 x2 y2} of the port label PORT of INST in
#                                        parent coordinates (from the child's .mag on disk).
#   bk::pl_portc INST PORT               {layer xc yc}: port centre.
#   bk::pl_wire LAYER W x1 y1 x2 y2 ...  Manhattan path of width W on LAYER (m1..m4).
#   bk::pl_via FROM TO X Y               via stack centred at X Y from layer FROM to TO (m1..m4),
#                                        with metal pads on every layer (enclosure rules met).
#   bk::pl_route FROM TO LAYERS PTS      path through the points PTS {x y x y ...}: stack from
#                                        layer FROM at the first point, wire segments alternate
#                                        between LAYERS {H V} (horizontal on H, vertical on V) with a
#                                        via at every corner, stack down to TO at the last point.
#   bk::pl_connect {INST PORT ?X? ?Y?} {INST PORT ?X? ?Y?} ?mode hv|vh? ?layers {m3 m4}?
#                                        port to port, L-shaped (hv: horizontal first).
#                                        X/Y override the tap point (a spot on the port's track).
#   bk::pl_track A B Y ?layers {m3 m4}?  A and B ({INST PORT ?X? ?Y?} or {x y layer}) joined by
#                                        verticals on V up/down to a horizontal track at Y on H.
#   bk::pl_pin NAME LAYER x1 y1 x2 y2    label and port in the edit cell (bk::pin).
namespace eval bk {
    variable pl_tr    ;# INST -> dict cell orient m {a b c d} tx ty bbox
    array set pl_tr {}
    # Wire widths and via geometry (um), from the sign-off notes: via1 0.26, via2 0.28, via3 0.32.
    variable pl_w   {m1 0.30 m2 0.30 m3 0.30 m4 0.30}
    variable pl_via {v1 {m1 m2 0.26 0.38 0.38} v2 {m2 m3 0.28 0.40 0.50} v3 {m3 m4 0.32 0.50 0.50}}
    # (m3/m4 pads 0.5 x 0.5: met3.6 / met4.4a minimum area 0.24 um2 for a lone via pad)
    variable pl_order {m1 m2 m3 m4}
    variable pl_layername {m1 metal1 m2 metal2 m3 metal3 m4 metal4 metal1 metal1 metal2 metal2 metal3 metal3 metal4 metal4 li locali locali locali}
}

proc bk::_pl_norm {layer} {
    set map {metal1 m1 metal2 m2 metal3 m3 metal4 m4 m1 m1 m2 m2 m3 m3 m4 m4}
    if {![dict exists $map $layer]} {
        error "bk::place: parameter layer=$layer out of range: legal m1|m2|m3|m4"
    }
    return [dict get $map $layer]
}
proc bk::_pl_num {gen key v} {
    if {![string is double -strict $v]} {error "bk::$gen: parameter $key=$v out of range: legal a number (um)"}
    return $v
}

# Bounding box of a cell (um) in its own coordinates.
proc bk::_pl_cellbbox {cell} {
    set edit [cellname list self]
    load $cell -silent
    snap internal
    select top cell
    set b [box values]
    select clear
    load $edit -silent
    return [lmap v $b {bk::i2um $v}]
}

proc bk::pl_inst {cell inst x y {orient N}} {
    variable pl_tr
    set ops {N {} S {rotate 180} FN {sideways} FS {upsidedown} R90 {rotate 90} R270 {rotate 270}}
    set mats {N {1 0 0 1} S {-1 0 0 -1} FN {-1 0 0 1} FS {1 0 0 -1} R90 {0 1 -1 0} R270 {0 -1 1 0}}
    if {![dict exists $ops $orient]} {
        error "bk::pl_inst: parameter orient=$orient out of range: legal N|S|FN|FS|R90|R270"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inst]} {
        error "bk::pl_inst: parameter inst=$inst out of range: legal \[A-Za-z_\]\[A-Za-z0-9_\]*"
    }
    if {[info exists pl_tr($inst)]} {error "bk::pl_inst: parameter inst=$inst out of range: legal a new instance name (already placed)"}
    bk::_pl_num pl_inst x $x; bk::_pl_num pl_inst y $y
    set cb [bk::_pl_cellbbox $cell]
    snap internal
    set xi [bk::um2i $x]; set yi [bk::um2i $y]
    select clear
    box values $xi $yi $xi $yi
    getcell $cell
    identify $inst
    select clear
    select cell $inst
    set op [dict get $ops $orient]
    if {$op ne ""} {{*}$op}
    select clear
    select cell $inst
    set b [box values]
    if {[lindex $b 0] != $xi || [lindex $b 1] != $yi} {
        move to $xi $yi
        select clear; select cell $inst
        set b [box values]
    }
    select clear
    # Transform child (u,v) -> parent: M * (u,v) + t, with the rotated bbox ll at (x,y).
    lassign [dict get $mats $orient] a b_ c d
    lassign $cb u1 v1 u2 v2
    set xs {}; set ys {}
    foreach {u v} [list $u1 $v1 $u2 $v1 $u1 $v2 $u2 $v2] {
        lappend xs [expr {$a*$u + $b_*$v}]; lappend ys [expr {$c*$u + $d*$v}]
    }
    set tx [expr {$x - [tcl::mathfunc::min {*}$xs]}]
    set ty [expr {$y - [tcl::mathfunc::min {*}$ys]}]
    set bb [lmap v $b {bk::i2um $v}]
    set pl_tr($inst) [dict create cell $cell orient $orient m [list $a $b_ $c $d] tx $tx ty $ty bbox $bb]
    return $bb
}

proc bk::pl_bbox {inst} {
    variable pl_tr
    if {![info exists pl_tr($inst)]} {error "bk::pl_bbox: parameter inst=$inst out of range: legal a placed instance ([join [lsort [array names pl_tr]] {, }])"}
    return [dict get $pl_tr($inst) bbox]
}

# Child point -> parent point.
proc bk::pl_xform {inst u v} {
    variable pl_tr
    set t $pl_tr($inst)
    lassign [dict get $t m] a b c d
    return [list [bk::gsnap [expr {$a*$u + $b*$v + [dict get $t tx]}]] [bk::gsnap [expr {$c*$u + $d*$v + [dict get $t ty]}]]]
}

# The .mag file of a kit cell on disk: in bk::celldir, else magic's file path, else the cwd.
proc bk::_pl_magfile {cell} {
    set cand [list [file join [bk::celldir $cell] $cell.mag]]
    if {![catch {cellname filepath $cell} p] && $p ne ""} {
        lappend cand [file join $p $cell.mag] [file join [file dirname $p] $cell.mag]
    }
    lappend cand [file join [pwd] $cell.mag]
    foreach f $cand {if {[file exists $f]} {return $f}}
    error "bk::place: no $cell.mag on disk (tried [join $cand {, }]): write the cell before routing to it"
}
# Port labels of a cell from its .mag file: list of {name layer x1 y1 x2 y2} (um).
proc bk::_pl_labels {cell} {
    variable pl_lab
    if {[info exists pl_lab($cell)]} {return $pl_lab($cell)}
    set f [bk::_pl_magfile $cell]
    set fh [open $f]; set txt [read $fh]; close $fh
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)} $txt - m1 m2]} {set scale [expr {double($m2)/$m1}]}
    # .mag units are lambda/scale; lambda = 0.01 um in sky130A -> internal unit = 0.01/scale um.
    set u [expr {0.01 / $scale}]
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (?:.* )?(\S+)\s*$} $line - l a b c d name]} {
            # flabel has extra fields before the text; the regexp keeps the last word as name.
            lappend out [list $name $l [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
        }
    }
    set pl_lab($cell) $out
    return $out
}

proc bk::pl_port {inst port {which 0}} {
    variable pl_tr
    if {![info exists pl_tr($inst)]} {error "bk::pl_port: parameter inst=$inst out of range: legal a placed instance ([join [lsort [array names pl_tr]] {, }])"}
    set cell [dict get $pl_tr($inst) cell]
    set hits {}
    foreach l [bk::_pl_labels $cell] {
        if {[lindex $l 0] eq $port} {lappend hits $l}
    }
    if {![llength $hits]} {
        set names [lsort -unique [lmap l [bk::_pl_labels $cell] {lindex $l 0}]]
        error "bk::pl_port: parameter port=$port out of range: legal a label of $cell ([join $names {, }])"
    }
    lassign [lindex $hits $which] - l u1 v1 u2 v2
    lassign [bk::pl_xform $inst $u1 $v1] x1 y1
    lassign [bk::pl_xform $inst $u2 $v2] x2 y2
    return [list [bk::_pl_norm $l] [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
proc bk::pl_portc {inst port} {
    lassign [bk::pl_port $inst $port] l x1 y1 x2 y2
    return [list $l [bk::gsnap [expr {($x1+$x2)/2.0}]] [bk::gsnap [expr {($y1+$y2)/2.0}]]]
}

# Paint a Manhattan path.
proc bk::pl_wire {layer w args} {
    set layer [bk::_pl_norm $layer]
    bk::_pl_num pl_wire w $w
    if {$w < 0.14} {error "bk::pl_wire: parameter w=$w out of range: legal >= 0.14 (m1/m2), >= 0.3 (m3/m4) um"}
    if {$layer in {m3 m4} && $w < 0.3} {error "bk::pl_wire: parameter w=$w out of range: legal >= 0.3 um on $layer"}
    if {[llength $args] < 4 || [llength $args] % 2} {error "bk::pl_wire: parameter points=$args out of range: legal x1 y1 x2 y2 ..."}
    set h [expr {$w/2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        if {abs($x1-$x2) > 1e-6 && abs($y1-$y2) > 1e-6} {error "bk::pl_wire: parameter points=$args out of range: legal Manhattan segments"}
        set a [expr {min($x1,$x2)-$h}]; set b [expr {min($y1,$y2)-$h}]
        set c [expr {max($x1,$x2)+$h}]; set d [expr {max($y1,$y2)+$h}]
        bk::rect $layer [bk::gsnap $a] [bk::gsnap $b] [bk::gsnap $c] [bk::gsnap $d]
    }
}

# Via stack between two metal layers at (x, y).
proc bk::pl_via {from to x y} {
    variable pl_via; variable pl_order
    set from [bk::_pl_norm $from]; set to [bk::_pl_norm $to]
    set i [lsearch $pl_order $from]; set j [lsearch $pl_order $to]
    if {$i > $j} {set k $i; set i $j; set j $k}
    for {set k $i} {$k < $j} {incr k} {
        set lo [lindex $pl_order $k]
        dict for {v def} $pl_via {
            lassign $def l1 l2 cut pad1 pad2
            if {$l1 ne $lo} continue
            set hc [expr {$cut/2.0}]; set hp [expr {$pad1/2.0}]
            bk::rect $l1 [bk::gsnap [expr {$x-$hp}]] [bk::gsnap [expr {$y-$hp}]] [bk::gsnap [expr {$x+$hp}]] [bk::gsnap [expr {$y+$hp}]]
            set hp [expr {$pad2/2.0}]
            bk::rect $l2 [bk::gsnap [expr {$x-$hp}]] [bk::gsnap [expr {$y-$hp}]] [bk::gsnap [expr {$x+$hp}]] [bk::gsnap [expr {$y+$hp}]]
            set vl [dict get {v1 via1 v2 via2 v3 via3} $v]
            bk::rect $vl [bk::gsnap [expr {$x-$hc}]] [bk::gsnap [expr {$y-$hc}]] [bk::gsnap [expr {$x+$hc}]] [bk::gsnap [expr {$y+$hc}]]
        }
    }
}

# Route through points: segment k on H if horizontal, V if vertical; vias where the layer changes.
proc bk::pl_route {from to layers pts} {
    variable pl_w
    lassign $layers H V
    set H [bk::_pl_norm $H]; set V [bk::_pl_norm $V]
    set from [bk::_pl_norm $from]; set to [bk::_pl_norm $to]
    set n [expr {[llength $pts]/2}]
    if {$n < 1} {error "bk::pl_route: parameter pts=$pts out of range: legal x y ?x y ...?"}
    set seglayers {}
    for {set k 0} {$k < $n-1} {incr k} {
        lassign [lrange $pts [expr {2*$k}] [expr {2*$k+3}]] x1 y1 x2 y2
        if {abs($y1-$y2) < 1e-6 && abs($x1-$x2) < 1e-6} {lappend seglayers ""; continue}
        set L [expr {abs($y1-$y2) < 1e-6 ? $H : $V}]
        lappend seglayers $L
        bk::pl_wire $L [dict get $pl_w $L] $x1 $y1 $x2 $y2
    }
    set segs [lmap s $seglayers {if {$s eq ""} continue; set s}]
    if {![llength $segs]} {bk::pl_via $from $to {*}[lrange $pts 0 1]; return}
    bk::pl_via $from [lindex $segs 0] {*}[lrange $pts 0 1]
    set prev [lindex $segs 0]
    for {set k 0} {$k < $n-1} {incr k} {
        set L [lindex $seglayers $k]
        if {$L eq ""} continue
        if {$L ne $prev} {bk::pl_via $prev $L {*}[lrange $pts [expr {2*$k}] [expr {2*$k+1}]]}
        set prev $L
    }
    bk::pl_via $prev $to {*}[lrange $pts end-1 end]
}

# End point spec -> {layer x y}: {INST PORT ?X? ?Y?} (tap at the port centre, or at X/Y on its
# track) or {x y layer}.
proc bk::_pl_end {spec} {
    if {[llength $spec] == 3 && [string is double -strict [lindex $spec 0]]} {
        lassign $spec x y l
        return [list [bk::_pl_norm $l] $x $y]
    }
    lassign $spec inst port X Y
    lassign [bk::pl_portc $inst $port] l x y
    if {$X ne ""} {set x $X}
    if {$Y ne ""} {set y $Y}
    return [list $l $x $y]
}

proc bk::pl_connect {a b {mode hv} {layers {m3 m4}}} {
    if {$mode ni {hv vh}} {error "bk::pl_connect: parameter mode=$mode out of range: legal hv|vh"}
    lassign [bk::_pl_end $a] la xa ya
    lassign [bk::_pl_end $b] lb xb yb
    if {$mode eq "hv"} {set pts [list $xa $ya $xb $ya $xb $yb]} else {set pts [list $xa $ya $xa $yb $xb $yb]}
    bk::pl_route $la $lb $layers $pts
}

proc bk::pl_track {a b y {layers {m3 m4}}} {
    bk::_pl_num pl_track y $y
    lassign [bk::_pl_end $a] la xa ya
    lassign [bk::_pl_end $b] lb xb yb
    bk::pl_route $la $lb $layers [list $xa $ya $xa $y $xb $y $xb $yb]
}

proc bk::pl_pin {name layer x1 y1 x2 y2} {
    set l [bk::_pl_norm $layer]
    bk::pin $name [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $l] $x1 $y1 $x2 $y2
}

# Forget placements (a new top cell).
proc bk::pl_reset {} {
    variable pl_tr; variable pl_lab
    array unset pl_tr; array set pl_tr {}
    array unset pl_lab
}

# ------------------------------------------------------------------------------------------
# Channel router and block records (for block layout scripts).
#
#   bk::pl_channel NETS YBASE ?pitch 1.0? ?pins {}?
#       NETS: list of {NET {INST PORT} {INST PORT} ...}. Every tap gets its own metal4 column
#       from the port (via stack from the port's layer) straight up (instances below the channel)
#       or down (instances above it) to a metal3 track of its net in a channel starting at YBASE
#       (one track per net at PITCH; keep instances out of YBASE-1 .. YBASE+n*PITCH+1).
#       The column x is chosen on the port's track (the connected metal strip under the label),
#       1.0 um from other columns of the same instance and clear of the instance's own metal3 /
#       metal4 (and metal2 for metal1 ports). Top-level pins: nets in PINS get a label + port on
#       their track's left end. Returns a dict net -> {y Y xs {x ...}}.
#   bk::pl_rec INSTMAP      -> {rings {...} dummies {...}} of all placed kit instances, bboxes in
#       parent coordinates, nets renamed through INSTMAP (inst -> {childnet parentnet ...}).
#   bk::pl_ref CELL PINS INSTMAP  -> reference netlist text: the kit cells' reference subckts
#       and a .subckt CELL PINS instantiating each of them on the parent nets.
namespace eval bk {
    variable pl_groups {m1 {metal1 viali via1 m2contact} m2 {metal2 via1 via2} m3 {metal3 via2 via3} m4 {metal4 via3 via4}}
}

# Painted rectangles of a cell's own .mag (um, child coordinates): dict layer -> {{x1 y1 x2 y2} ...}
proc bk::_pl_shapes {cell} {
    variable pl_shp
    if {[info exists pl_shp($cell)]} {return $pl_shp($cell)}
    set f [bk::_pl_magfile $cell]
    set fh [open $f]; set txt [read $fh]; close $fh
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)} $txt - m1 m2]} {set scale [expr {double($m2)/$m1}]}
    set u [expr {0.01 / $scale}]
    set out {}; set layer ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line - layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - a b c d]} {
            dict lappend out $layer [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
        }
    }
    set pl_shp($cell) $out
    return $out
}
# Rects of metal group G (m1..m4) of INST in parent coordinates.
proc bk::_pl_grp {inst g} {
    variable pl_tr; variable pl_groups
    set shp [bk::_pl_shapes [dict get $pl_tr($inst) cell]]
    set out {}
    foreach l [dict get $pl_groups $g] {
        if {![dict exists $shp $l]} continue
        foreach r [dict get $shp $l] {
            lassign $r a b c d
            lassign [bk::pl_xform $inst $a $b] x1 y1
            lassign [bk::pl_xform $inst $c $d] x2 y2
            lappend out [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
        }
    }
    return $out
}
proc bk::_pl_hit {r x1 y1 x2 y2} {
    lassign $r a b c d
    return [expr {$a < $x2 && $x1 < $c && $b < $y2 && $y1 < $d}]
}
# Tap description of a port: {layer y xlo xhi own} ; own = rects of the strip under the label.
proc bk::pl_tap {inst port} {
    variable pl_tr
    set o [dict get $pl_tr($inst) orient]
    if {$o ni {N S FN FS}} {error "bk::pl_tap: parameter orient=$o of $inst out of range: legal N|S|FN|FS for channel routing"}
    lassign [bk::pl_port $inst $port] l x1 y1 x2 y2
    set yc [expr {($y1+$y2)/2.0}]; set xc [expr {($x1+$x2)/2.0}]
    # Rects of the label's layer group crossing the label's centre line; merge touching x intervals.
    set iv {}
    foreach r [bk::_pl_grp $inst $l] {
        lassign $r a b c d
        if {$b <= $yc && $yc <= $d} {lappend iv [list $a $c $r]}
    }
    set iv [lsort -real -index 0 $iv]
    set lo ""; set hi ""; set own {}; set cur {}; set clo ""; set chi ""
    foreach v $iv {
        lassign $v a c r
        if {$clo eq "" || $a > $chi + 1e-6} {
            if {$clo ne "" && $clo <= $xc && $xc <= $chi} {set lo $clo; set hi $chi; set own $cur}
            set clo $a; set chi $c; set cur [list $r]
        } else {
            set chi [expr {max($chi,$c)}]; lappend cur $r
        }
    }
    if {$clo ne "" && $clo <= $xc && $xc <= $chi} {set lo $clo; set hi $chi; set own $cur}
    if {$lo eq ""} {set lo $x1; set hi $x2}
    # own = the whole connected piece on every metal (rects touching the strip, transitively,
    # and through shared via rects into the next metal).
    set own [bk::_pl_flood [bk::_pl_grp $inst $l] $own]
    set owns [dict create $l $own]
    set order {m1 m2 m3 m4}
    set i [lsearch $order $l]
    foreach dir {1 -1} {
        set prev $own
        for {set k [expr {$i+$dir}]} {$k >= 0 && $k < 4} {incr k $dir} {
            set g [lindex $order $k]
            set all [bk::_pl_grp $inst $g]
            set seeds [lmap r $all {if {$r in $prev} {set r} else continue}]
            set prev [bk::_pl_flood $all $seeds]
            dict set owns $g $prev
        }
    }
    return [list $l [bk::gsnap $yc] $lo $hi $owns]
}

proc bk::_pl_flood {all own} {
    set grow 1
    while {$grow} {
        set grow 0
        foreach r $all {
            if {$r in $own} continue
            lassign $r a b c d
            foreach o $own {
                lassign $o p q s t
                if {$a <= $s && $p <= $c && $b <= $t && $q <= $d} {lappend own $r; set grow 1; break}
            }
        }
    }
    return $own
}
proc bk::pl_channel {nets ybase {pitch 1.0} {pins {}}} {
    variable pl_tr
    set colpitch 1.0
    set res {}
    # 1. columns: per instance, fixed-range taps first.
    set taps {}
    foreach n $nets {
        set net [lindex $n 0]
        foreach t [lrange $n 1 end] {
            lassign $t inst port
            lassign [bk::pl_tap $inst $port] l y lo hi own
            lappend taps [list $net $inst $port $l $y $lo $hi $own]
        }
    }
    set taps [lsort -command {apply {{a b} {
        set wa [expr {[lindex $a 6]-[lindex $a 5]}]; set wb [expr {[lindex $b 6]-[lindex $b 5]}]
        expr {$wa < $wb ? -1 : ($wa > $wb ? 1 : 0)}}}} $taps]
    # track of every net (in NETS order)
    set k 0; set ytrack {}
    foreach n $nets {dict set ytrack [lindex $n 0] [bk::gsnap [expr {$ybase + $k*$pitch}]]; incr k}
    set used {}
    set placed {}
    foreach t $taps {
        lassign $t net inst port l y lo hi own
        set bb [dict get $pl_tr($inst) bbox]
        set top [lindex $bb 3]
        foreach g {m2 m3 m4} {
            set o [expr {[dict exists $own $g] ? [dict get $own $g] : {}}]
            set obs$g [lmap r [bk::_pl_grp $inst $g] {if {$r in $o} continue; set r}]
        }
        set obs2 $obsm2; set obs3 $obsm3; set obs4 $obsm4
        set yt [dict get $ytrack $net]
        set ylo [expr {min($y,$yt)}]; set yhi [expr {max($y,$yt)}]
        set best ""
        set a [expr {$lo + 0.25}]; set b [expr {$hi - 0.25}]
        if {$b < $a} {set a [expr {($lo+$hi)/2.0}]; set b $a}
        set nstep [expr {int(($b-$a)/0.05)}]
        for {set k 0} {$k <= $nstep} {incr k} {
            set x [bk::gsnap [expr {$a + $k*0.05}]]
            set ok 1
            # columns of other nets whose spans overlap (any instance) stay 1 pitch away;
            # same-net columns may coincide when their taps are 0.8 um apart (pad + spacing)
            foreach u $used {
                lassign $u ux unet uy ulo uhi
                if {$uhi < $ylo - 0.8 || $ulo > $yhi + 0.8} continue
                set dx [expr {abs($ux-$x)}]
                if {$dx >= $colpitch} continue
                if {$unet eq $net && $dx < 0.001 && abs($uy-$y) >= 0.8} continue
                set ok 0; break
            }
            if {!$ok} continue
            # metal3 pad at the tap (0.44 + 0.3 spacing), metal4 column up to the cell top
            foreach r $obs3 {if {[bk::_pl_hit $r [expr {$x-0.56}] [expr {$y-0.56}] [expr {$x+0.56}] [expr {$y+0.56}]]} {set ok 0; break}}
            if {!$ok} continue
            # the column runs to the cell edge facing the channel (up for cells below it)
            if {$y < $ybase} {set c1 [expr {$y-0.56}]; set c2 [expr {$top+1}]} else {set c1 [expr {[lindex $bb 1]-1}]; set c2 [expr {$y+0.56}]}
            foreach r $obs4 {if {[bk::_pl_hit $r [expr {$x-0.56}] $c1 [expr {$x+0.56}] $c2]} {set ok 0; break}}
            if {!$ok} continue
            if {$l eq "m1" || $l eq "m2"} {
                foreach r $obs2 {if {[bk::_pl_hit $r [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]]} {set ok 0; break}}
            }
            if {!$ok} continue
            set best $x; break
        }
        if {$best eq ""} {error "bk::pl_channel: no free column for $inst/$port (net $net) on its track x $lo..$hi"}
        lappend used [list $best $net $y $ylo $yhi]
        puts "pl_channel: $inst/$port net $net layer $l column x=$best y=$y (track $lo..$hi)"
        dict lappend placed $net [list $best $y $l]
    }
    # 2. tracks
    foreach n $nets {
        set net [lindex $n 0]
        set yt [dict get $ytrack $net]
        set cols [lsort -real -index 0 [dict get $placed $net]]
        set xs [lmap c $cols {lindex $c 0}]
        set x0 [lindex $xs 0]; set x1 [lindex $xs end]
        if {$net in $pins} {set x0 [expr {$x0 - 2.0}]}
        if {$x1 > $x0} {bk::pl_wire m3 0.3 $x0 $yt $x1 $yt}
        foreach c $cols {
            lassign $c x y l
            bk::pl_route $l m3 {m3 m4} [list $x $y $x $yt]
        }
        if {$net ni $pins} {
            # internal net: a plain label (no port) so the extraction names it
            bk::setbox [bk::gsnap $x0] [bk::gsnap [expr {$yt-0.15}]] [bk::gsnap [expr {$x0+0.3}]] [bk::gsnap [expr {$yt+0.15}]]
            label $net c metal3
        }
        if {$net in $pins} {
            bk::pl_pin $net m3 [bk::gsnap $x0] [bk::gsnap [expr {$yt-0.15}]] [bk::gsnap [expr {$x0+0.3}]] [bk::gsnap [expr {$yt+0.15}]]
        }
        dict set res $net [list y $yt xs $xs]
    }
    return $res
}

# Side names under an orientation (for ring gaps).
proc bk::_pl_side {o s} {
    set m {N {left left right right top top bottom bottom} S {left right right left top bottom bottom top}
           FN {left right right left top top bottom bottom} FS {left left right right top bottom bottom top}}
    if {![dict exists $m $o]} {return $s}
    set d [dict get $m $o]
    if {[dict exists $d $s]} {return [dict get $d $s]}
    return $s
}
proc bk::_pl_xbox {inst b} {
    lassign $b a c d e
    lassign [bk::pl_xform $inst $a $c] x1 y1
    lassign [bk::pl_xform $inst $d $e] x2 y2
    return [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
proc bk::_pl_map {instmap inst net} {
    if {[dict exists $instmap $inst $net]} {return [dict get $instmap $inst $net]}
    error "bk::pl_rec: parameter net=$net of $inst out of range: legal a port mapped in the instance map ([join [dict keys [dict get $instmap $inst]] {, }])"
}
proc bk::pl_rec {instmap} {
    variable pl_tr
    set rings {}; set dummies {}
    foreach inst [lsort [array names pl_tr]] {
        set cell [dict get $pl_tr($inst) cell]
        set rf [file join [bk::celldir $cell] $cell.rec.tcl]
        if {![file exists $rf]} continue
        set r [bk::read_rec $rf]
        set o [dict get $pl_tr($inst) orient]
        foreach g [dict get $r rings] {
            dict set g name $inst/[dict get $g name]
            dict set g bbox [bk::_pl_xbox $inst [dict get $g bbox]]
            dict set g inner [bk::_pl_xbox $inst [dict get $g inner]]
            dict set g net [bk::_pl_map $instmap $inst [dict get $g net]]
            if {[dict exists $g gap]} {dict set g gap [bk::_pl_side $o [dict get $g gap]]}
            lappend rings $g
        }
        foreach d [dict get $r dummies] {
            dict set d name $inst/[dict get $d name]
            dict set d bbox [bk::_pl_xbox $inst [dict get $d bbox]]
            dict set d tied [bk::_pl_map $instmap $inst [dict get $d tied]]
            if {[dict exists $d free]} {dict set d free [lmap n [dict get $d free] {bk::_pl_map $instmap $inst $n}]}
            lappend dummies $d
        }
    }
    return [list rings $rings dummies $dummies]
}

# LVS reference of a block: the schematic SCH (subckt CELL and whatever else the file holds)
# with, before the .ends of CELL, one line per dummy device of every placed kit instance (a
# device line of the kit cell's reference whose nodes are all dummy-tie / free / ring nets), on
# the parent nets of INSTMAP. A kit wrapper subckt (rf_pnp) the schematic does not define is
# written out as its one inner device.
proc bk::pl_lvsref {sch cell instmap} {
    variable pl_tr
    set fh [open $sch]; set txt [read $fh]; close $fh
    # join continuation lines
    set lines {}
    foreach l [split $txt \n] {
        if {[string index [string trimleft $l] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $l] 1 end]"
        } else {lappend lines $l}
    }
    set start -1; set end -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set w [string tolower [lindex [lindex $lines $i] 0]]
        if {$w eq ".subckt" && [lindex [lindex $lines $i] 1] eq $cell} {set start $i}
        if {$start >= 0 && $end < 0 && $i > $start && $w eq ".ends"} {set end $i}
    }
    if {$start < 0 || $end < 0} {error "bk::pl_lvsref: parameter sch=$sch out of range: legal a file with .subckt $cell ... .ends"}
    set schdefs [string tolower [join [lmap l $lines {if {[string tolower [lindex $l 0]] eq ".subckt"} {lindex $l 1} else continue}] " "]]
    set add {}
    set n 0
    foreach inst [lsort [array names pl_tr]] {
        set kc [dict get $pl_tr($inst) cell]
        set d [bk::celldir $kc]
        if {![file exists [file join $d $kc.rec.tcl]]} continue
        set rec [bk::read_rec [file join $d $kc.rec.tcl]]
        set D {}
        foreach x [dict get $rec dummies] {
            lappend D [dict get $x tied]
            if {[dict exists $x free]} {lappend D {*}[dict get $x free]}
        }
        foreach x [dict get $rec rings] {lappend D [dict get $x net]}
        if {![llength [dict get $rec dummies]]} continue
        set fh [open [file join $d $kc.ref.spice]]; set rt [read $fh]; close $fh
        # wrappers defined in the kit reference: name -> {pins inner-line}
        set wr {}; set cur ""; set body {}
        foreach l [split $rt \n] {
            set w [string tolower [lindex $l 0]]
            if {$w eq ".subckt"} {set cur [lindex $l 1]; set pins [lrange $l 2 end]; set body {}; continue}
            if {$w eq ".ends"} {if {$cur ne $kc && $cur ne ""} {dict set wr $cur [list $pins $body]}; set in ""; set cur ""; continue}
            if {$cur ne "" && [string match -nocase x* $w]} {lappend body $l}
        }
        set in 0
        foreach l [split $rt \n] {
            set w [string tolower [lindex $l 0]]
            if {$w eq ".subckt" && [lindex $l 1] eq $kc} {set in 1; continue}
            if {$w eq ".ends"} {set in 0; continue}
            if {!$in || ![string match x* $w]} continue
            set mi -1
            for {set k 1} {$k < [llength $l]} {incr k} {
                if {[string match -nocase *sky130_fd_pr* [lindex $l $k]]} {set mi $k; break}
            }
            if {$mi < 0} continue
            set nodes [lrange $l 1 [expr {$mi-1}]]
            set isd 1
            foreach nd $nodes {if {$nd ni $D} {set isd 0; break}}
            # a device whose terminals all land on one parent net (a kit finger the block
            # shorts, e.g. the spare side of a pair used for one device) is a dummy too
            # (for a MOS device the bulk, its fourth node, is left out: it is the well or substrate)
            if {!$isd} {
                set isd 1
                set tn $nodes
                if {[string match -nocase *fet* [lindex $l $mi]] && [llength $tn] == 4} {set tn [lrange $tn 0 2]}
                foreach nd $tn {if {![dict exists $instmap $inst $nd]} {set isd 0; break}}
                if {$isd && [llength [lsort -unique [lmap nd $tn {dict get $instmap $inst $nd}]]] != 1} {set isd 0}
            }
            if {!$isd} continue
            set model [lindex $l $mi]; set props [lrange $l [expr {$mi+1}] end]
            set pn [lmap nd $nodes {bk::_pl_map $instmap $inst $nd}]
            if {[dict exists $wr $model] && [string tolower $model] ni $schdefs} {
                lassign [dict get $wr $model] wpins wbody
                set sub {}
                foreach p $wpins v $pn {dict set sub $p $v}
                set il [lindex $wbody 0]
                set mk -1
                for {set k 1} {$k < [llength $il]} {incr k} {if {[string match -nocase *sky130_fd_pr* [lindex $il $k]]} {set mk $k; break}}
                set inn [lmap nd [lrange $il 1 [expr {$mk-1}]] {dict get $sub $nd}]
                lappend add "XDUM[incr n] [join $inn { }] [join [lrange $il $mk end] { }]"
            } else {
                lappend add "XDUM[incr n] [join $pn { }] $model [join $props { }]"
            }
        }
    }
    set out [lrange $lines 0 [expr {$end-1}]]
    lappend out "* dummy devices of the kit cells (not in the schematic; bk::pl_lvsref)"
    lappend out {*}$add
    lappend out {*}[lrange $lines $end end]
    return [join $out \n]
}

# Channel bookkeeping shared by the block layout drivers (blocks/iref, blocks/ladder): checks that
# every plan cell stands in exactly one row or in SIDE and every row entry is a plan cell, pads ROWS
# to an even count (two rows face each channel), and returns a dict with
#   rows    the padded row list
#   nch     number of channels
#   chof    instance -> channel (side cells: channel 0)
#   chnets  per channel, {net {inst port} ...} of the ports in it (a net with a single port overall
#           and not in PINS stays unrouted)
#   sz      instance -> {width height} of its cell (um)
# WHO names the caller in error messages.
proc bk::pl_channels {who cells rows side nets pins} {
    set inrows [concat {*}$rows]
    set byinst {}
    foreach c $cells {
        set i [dict get $c inst]
        dict set byinst $i $c
        if {$i ni $inrows && $i ni $side} {error "$who: cell $i is in no row of the plan's rows"}
    }
    foreach i $inrows {if {![dict exists $byinst $i]} {error "$who: row entry $i is not a cell of the plan"}}
    if {[llength $rows] % 2} {lappend rows {}}
    set nch [expr {[llength $rows]/2}]
    set chof {}
    for {set r 0} {$r < [llength $rows]} {incr r} {foreach i [lindex $rows $r] {dict set chof $i [expr {$r/2}]}}
    foreach i $side {dict set chof $i 0}
    set chnets {}
    for {set c 0} {$c < $nch} {incr c} {
        set l {}
        dict for {net taps} $nets {
            if {$net ni $pins && [llength $taps] < 2} continue
            set tt [lmap t $taps {if {[dict get $chof [lindex $t 0]] == $c} {set t} else continue}]
            if {[llength $tt]} {lappend l [list $net {*}$tt]}
        }
        lappend chnets $l
    }
    set sz {}
    foreach c $cells {
        set cb [bk::_pl_cellbbox [dict get $c cell]]
        dict set sz [dict get $c inst] [list [expr {[lindex $cb 2]-[lindex $cb 0]}] [expr {[lindex $cb 3]-[lindex $cb 1]}]]
    }
    dict create rows $rows nch $nch chof $chof chnets $chnets sz $sz
}
