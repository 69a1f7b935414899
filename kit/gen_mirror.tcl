# Common-centroid current mirror (kit generator contract, docs/conventions.md).
#   bk::mirror CELL ?key value ...?
#     dev    nfet|nfet_lvt|pfet|pfet_lvt  nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt (l >= 0.35)
#     w l    um                  unit device width / length (w >= 0.42, l >= 0.15)
#     nf     1..8                fingers of a unit device (each finger is drawn as its own nf=1 device)
#     mult   {m0 m1 ...}|m0,m1,.. integer multiples of the unit for D0 (reference) D1 .. Dk, 1..16 each
#     diode  0|1                 D0 tied to G (diode-connected reference)
# One row of fingers in a palindromic (mirror-symmetric) order, so every branch has its centroid
# at the row centre; a branch with an odd finger count sits in the middle, so at most one branch
# may have an odd count (mult*nf).  A dummy finger at each row end with g/s/d on S.
# Sources on metal2 track S, each drain on its own metal2 track Dn (all tracks span the whole
# row: equal lengths), gates on metal2 track G above the row. Ring: psub (nfet) / nwell (pfet),
# net B.  Ports D0..Dk G S B.
#
# The array engine below (bk::_cc_*) is shared with kit/gen_pair.tcl.

namespace eval bk {
    variable mirror_defaults [dict create dev nfet w 1.0 l 1.0 nf 1 mult {1 1} diode 1]
    # Geometry, internal units (5 nm).
    variable cc_geo [dict create trackw 70 trackp 140 vsz 52 ven 20 clr 80 m3w 70 m3p 140 ringspace 0.4]
}

# ---- device prototypes ----------------------------------------------------------------------
# Create (once per cell) an nf=1 gencell of DEV with gate contact on top (up) or bottom,
# remove the instance, and return {name chan pc bbox} of the prototype in its own coordinates.
proc bk::_cc_proto {cell dev w l pos} {
    set mdev [dict get {nfet sky130_fd_pr__nfet_01v8 nfet_lvt sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8 pfet_lvt sky130_fd_pr__pfet_01v8_lvt} $dev]
    set before [cellname list children $cell]
    box values 0 0 0 0
    set topc [expr {$pos eq "top"}]
    set botc [expr {!$topc}]
    magic::gencell sky130::$mdev PROTO_$pos w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc
    set name ""
    foreach c [cellname list children $cell] {if {$c ni $before} {set name $c}}
    if {$name eq ""} {error "bk::_cc_proto: gencell $mdev made no cell"}
    select cell PROTO_$pos
    delete
    select clear
    load $name -silent
    set ch [dict get {nfet nmos nfet_lvt nmoslvt pfet pmos pfet_lvt pmoslvt} $dev]
    box values -1000000 -1000000 1000000 1000000
    select area $ch; set chan [select bbox]; select clear
    box values -1000000 -1000000 1000000 1000000
    select area polycont; set pc [select bbox]; select clear
    select top cell; set bb [box values]; select clear
    load $cell -silent
    return [list name $name chan $chan pc $pc bbox $bb model $mdev]
}

proc bk::_cc_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
    paint $layer
}
proc bk::_cc_um {v} {return [expr {$v / 200.0}]}

# ---- array engine -------------------------------------------------------------------------------
# rows : list of rows (1 or 2); a row is a list of fingers, each a dict
#        {dummy 0|1 g NET s NET d NET flip 0|1 diode 0|1}
# sdnets: S/D track nets in order from the row outward; gnets: gate track nets.
# Row 0 has its gates on top, row 1 (if any) is drawn mirrored above the gate tracks, its gates
# facing down, so both rows share the gate tracks. Rail net: dummies are tied to it.
# Returns dict {bbox {x1 y1 x2 y2 internal} dummies {...} fingers N devices {spice lines}}.
proc bk::_cc_array {cell dev w l rows sdnets gnets rail body} {
    variable cc_geo
    dict with cc_geo {}
    set ipu 200
    set pu [bk::_cc_proto $cell $dev $w $l top]
    set pd [expr {[llength $rows] > 1 ? [bk::_cc_proto $cell $dev $w $l bottom] : ""}]
    lassign [dict get $pu chan] cx1 dbot cx2 dtop
    set h $cx2
    set pitch [expr {2*$h + 180}]
    set pitch [expr {($pitch + 1) / 2 * 2}]
    set nmax 0
    foreach r $rows {if {[llength $r] > $nmax} {set nmax [llength $r]}}
    set width [expr {($nmax - 1) * $pitch}]
    # y layout of row 0 (gate up): channel dbot..dtop at origin 0.
    lassign [dict get $pu pc] px1 py1 px2 py2
    set padm [list [expr {$px1-12}] [expr {$py1-6}] [expr {$px2+12}] [expr {$py2+6}]]
    set padtop [lindex $padm 3]
    set nsd [llength $sdnets]
    set ng [llength $gnets]
    # S/D tracks below: track k centre
    set sdy {}
    for {set k 0} {$k < $nsd} {incr k} {
        lappend sdy [expr {$dbot - $clr - $trackw/2 - $k*$trackp}]
    }
    set gy {}
    for {set k 0} {$k < $ng} {incr k} {
        lappend gy [expr {$padtop + $clr + $trackw/2 + $k*$trackp}]
    }
    set gtop [expr {[lindex $gy end] + $trackw/2}]
    # Each row has its own gate tracks; row 1 is the mirror image about gtop+45.
    set ax2 [expr {2*$gtop + 90}]
    set x0 0
    set devs {}
    set dummies {}
    set n 0
    set xmin 1e9; set xmax -1e9
    # Track x span: from first to last strip of the widest row, plus margin for vias.
    set tx1 [expr {-($h+52) - 10}]
    set tx2 [expr {$width + ($h+52) + 10}]
    set ri 0
    foreach row $rows {
        set mir [expr {$ri == 1}]
        set p [expr {$mir ? $pd : $pu}]
        lassign [dict get $p bbox] bx1 by1 bx2 by2
        set off [expr {($nmax - [llength $row]) * $pitch / 2}]
        set i 0
        foreach f $row {
            set x [expr {$off + $i*$pitch}]
            # Instance: origin at (x, y0) with y0 = 0 for row 0; for row 1 the botc prototype,
            # whose channel must map to the mirrored channel.
            if {!$mir} {
                set oy 0
            } else {
                # mirrored channel: y in [ax2-dtop, ax2-dbot]; botc proto channel [c1 c2]
                lassign [dict get $pd chan] _ c1 _ c2
                set oy [expr {$ax2 - $dtop - $c1}]
            }
            box values [expr {$x + $bx1}] [expr {$oy + $by1}] [expr {$x + $bx1}] [expr {$oy + $by1}]
            getcell [dict get $p name]
            select clear
            # helper to map row-0 y to this row
            set Y [list apply {{mir ax2 y} {expr {$mir ? $ax2 - $y : $y}}} $mir $ax2]
            set sx [list [expr {$x-$h-52}] [expr {$x-$h-6}]]
            set dx [list [expr {$x+$h+6}] [expr {$x+$h+52}]]
            set g [dict get $f g]; set s [dict get $f s]; set d [dict get $f d]
            if {[dict get $f flip]} {lassign [list $sx $dx] dx sx}
            set pm [list [expr {$x+[lindex $padm 0]}] [lindex $padm 1] [expr {$x+[lindex $padm 2]}] [lindex $padm 3]]
            if {[dict get $f dummy]} {
                # gate pad tied on m1 to the outer strip (away from the row centre)
                if {$x < $width/2.0} {set outer [list [expr {$x-$h-52}] [expr {$x-$h-6}]]} else {set outer [list [expr {$x+$h+6}] [expr {$x+$h+52}]]}
                bk::_cc_rect m1 [lindex $outer 0] [{*}$Y $dtop] [lindex $outer 1] [{*}$Y [lindex $pm 3]]
                set ex1 [expr {min([lindex $outer 0], [lindex $pm 0])}]
                set ex2 [expr {max([lindex $outer 1], [lindex $pm 2])}]
                bk::_cc_rect m1 $ex1 [{*}$Y [lindex $pm 1]] $ex2 [{*}$Y [lindex $pm 3]]
                set g $rail; set s $rail; set d $rail
                lappend dummies [list name DUM$n device [dict get $pu model] \
                    bbox [lmap v [list [expr {$x-$h-58}] [expr {min([{*}$Y $dbot],[{*}$Y $dtop])}] [expr {$x+$h+58}] [expr {max([{*}$Y $dbot],[{*}$Y $dtop])}]] {bk::_cc_um $v}] tied $rail]
            } else {
                # gate: pad column up to its gate track, via1 there
                set k [lsearch -exact $gnets $g]
                if {$k < 0} {error "bk::_cc_array: gate net $g has no track"}
                set gyc [lindex $gy $k]
                set cw [expr {max($vsz, [lindex $pm 2]-[lindex $pm 0])}]
                set cx [expr {$x}]
                bk::_cc_rect m1 [expr {$cx - $vsz/2}] [{*}$Y [lindex $pm 1]] [expr {$cx + $vsz/2}] [{*}$Y [expr {$gyc + $vsz/2 + $ven}]]
                bk::_cc_rect via1 [expr {$cx - $vsz/2}] [{*}$Y [expr {$gyc - $vsz/2}]] [expr {$cx + $vsz/2}] [{*}$Y [expr {$gyc + $vsz/2}]]
                if {[dict get $f diode]} {
                    # drain strip up to the pad, joined on m1 at pad height
                    bk::_cc_rect m1 [lindex $dx 0] [{*}$Y $dtop] [lindex $dx 1] [{*}$Y [lindex $pm 3]]
                    set ex1 [expr {min([lindex $dx 0], [lindex $pm 0])}]
                    set ex2 [expr {max([lindex $dx 1], [lindex $pm 2])}]
                    bk::_cc_rect m1 $ex1 [{*}$Y [lindex $pm 1]] $ex2 [{*}$Y [lindex $pm 3]]
                }
            }
            # source / drain strips down to their tracks
            foreach strip [list $sx $dx] net [list $s $d] {
                set k [lsearch -exact $sdnets $net]
                if {$k < 0} {error "bk::_cc_array: net $net has no track"}
                set yc [lindex $sdy $k]
                set c [expr {([lindex $strip 0] + [lindex $strip 1]) / 2}]
                bk::_cc_rect m1 [lindex $strip 0] [{*}$Y $dbot] [lindex $strip 1] [{*}$Y [expr {$yc - $vsz/2 - $ven}]]
                bk::_cc_rect m1 [expr {$c - $vsz/2}] [{*}$Y [expr {$yc - $vsz/2 - $ven}]] [expr {$c + $vsz/2}] [{*}$Y [expr {$yc + $vsz/2 + $ven}]]
                bk::_cc_rect via1 [expr {$c - $vsz/2}] [{*}$Y [expr {$yc - $vsz/2}]] [expr {$c + $vsz/2}] [{*}$Y [expr {$yc + $vsz/2}]]
            }
            lappend devs [list $d $g $s $body]
            incr n
            incr i
        }
        # tracks of this row
        foreach yc [concat $sdy $gy] {
            bk::_cc_rect m2 $tx1 [{*}$Y [expr {$yc - $trackw/2}]] $tx2 [{*}$Y [expr {$yc + $trackw/2}]]
        }
        incr ri
    }
    # Two rows: join each net's two tracks with a metal3 column right of the row.
    set xr $tx2
    if {[llength $rows] > 1} {
        set k 0
        foreach net [concat $sdnets $gnets] yc [concat $sdy $gy] {
            set mx1 [expr {$tx2 + 60 + $k*$m3p}]
            set mx2 [expr {$mx1 + $m3w}]
            set ya [expr {$yc}]; set yb [expr {$ax2 - $yc}]
            bk::_cc_rect m2 $tx2 [expr {$ya - $trackw/2}] [expr {$mx2 + 20}] [expr {$ya + $trackw/2}]
            bk::_cc_rect m2 $tx2 [expr {$yb - $trackw/2}] [expr {$mx2 + 20}] [expr {$yb + $trackw/2}]
            bk::_cc_rect m3 $mx1 [expr {$ya - $trackw/2 - 30}] $mx2 [expr {$yb + $trackw/2 + 30}]
            foreach yy [list $ya $yb] {
                bk::_cc_rect via2 [expr {$mx1 + 7}] [expr {$yy - 28}] [expr {$mx1 + 63}] [expr {$yy + 28}]
            }
            set xr [expr {$mx2 + 20}]
            incr k
        }
    }
    # bbox of the drawn array (internal units)
    set ybot [expr {[lindex $sdy end] - $trackw/2}]
    set ytop [expr {[llength $rows] > 1 ? $ax2 - $ybot : $gtop}]
    set xl [expr {-$h - 58}]
    set xr [expr {max($xr, $width + $h + 58)}]
    set sdtracks {}
    foreach net $sdnets yc $sdy {
        lappend sdtracks $net [list $tx1 [expr {$yc - $trackw/2}] [expr {$tx1 + 60}] [expr {$yc + $trackw/2}]]
    }
    set gtracks {}
    foreach net $gnets yc $gy {
        lappend gtracks $net [list $tx1 [expr {$yc - $trackw/2}] [expr {$tx1 + 60}] [expr {$yc + $trackw/2}]]
    }
    return [dict create bbox [list $xl $ybot $xr $ytop] dummies $dummies devs $devs \
        model [dict get $pu model] sdtracks $sdtracks gtracks $gtracks]
}

# Ring (via bk::guardring), body well for pfet, ports, reference netlist lines.
proc bk::_cc_finish {cell dev w l arr ports body} {
    variable cc_geo
    set bb [dict get $arr bbox]
    set bum [lmap v $bb {bk::_cc_um $v}]
    set sp [dict get $cc_geo ringspace]
    if {$dev in {pfet pfet_lvt}} {
        # n-well over the whole array up to the ring's inner edge (merges with the ring band)
        lassign $bum x1 y1 x2 y2
        bk::_cc_rect nwell [bk::um2i [expr {$x1-$sp}]] [bk::um2i [expr {$y1-$sp}]] [bk::um2i [expr {$x2+$sp}]] [bk::um2i [expr {$y2+$sp}]]
    }
    foreach {net r} $ports {
        lassign $r a b c d
        bk::pin $net metal2 [bk::_cc_um $a] [bk::_cc_um $b] [bk::_cc_um $c] [bk::_cc_um $d]
    }
    set kind [expr {$dev in {pfet pfet_lvt} ? "nwell" : "psub"}]
    bk::guardring -box $bum kind $kind net $body space $sp name ring
    foreach dm [dict get $arr dummies] {bk::rec_add dummies $dm}
    set lines {}
    set i 0
    foreach dv [dict get $arr devs] {
        lappend lines "XM$i [join $dv] [dict get $arr model] w=$w l=$l"
        incr i
    }
    return $lines
}

# ---- pattern --------------------------------------------------------------------------------
# Palindromic order of branch indices for finger counts COUNTS (at most one odd count).
# Returns {pattern kind}.
proc bk::_cc_palindrome {counts} {
    set half {}
    set mid {}
    set i 0
    set items {}
    foreach c $counts {
        set hc [expr {$c / 2}]
        for {set j 0} {$j < $hc} {incr j} {
            # spread each branch evenly over the half: key = (j+0.5)/hc
            lappend items [list [expr {($j + 0.5) / $hc}] $i]
        }
        if {$c % 2} {lappend mid $i}
        incr i
    }
    set items [lsort -real -index 0 $items]
    set half [lmap it $items {lindex $it 1}]
    set seq [concat $half $mid [lreverse $half]]
    return $seq
}

# Device, W and L checks shared by the MOS generators (mirror, pair): nfet_01v8 / pfet_01v8,
# W 0.42..100 um, L 0.15..20 um, both on the 0.005 um grid.
proc bk::check_mos {gen dev w l} {
    bk::check_enum $gen dev $dev {nfet nfet_lvt pfet pfet_lvt}
    bk::check_range $gen w $w 0.42 100
    bk::check_grid $gen w $w
    bk::check_range $gen l $l 0.15 20
    if {$dev eq "pfet_lvt"} {bk::check_range $gen l $l 0.35 20}
    bk::check_grid $gen l $l
}

proc bk::mirror {cell args} {
    variable mirror_defaults
    set gen mirror
    set p [bk::params $mirror_defaults $args $gen]
    dict with p {}
    bk::check_mos $gen $dev $w $l
    bk::check_int $gen nf $nf 1 8
    bk::check_enum $gen diode $diode {0 1}
    # mult: a Tcl list or comma-separated ("1,1,2,4")
    if {[catch {set mult [string map {, " "} $mult]; llength $mult}]} {
        error "bk::$gen: parameter mult=$mult out of range: legal a list of 2..8 integers (D0 D1 ..)"
    }
    set mult [lmap m $mult {string trim $m}]
    dict set p mult $mult
    if {[llength $mult] < 2 || [llength $mult] > 8} {
        error "bk::$gen: parameter mult=$mult out of range: legal a list of 2..8 integers (D0 D1 ..)"
    }
    foreach m $mult {
        if {![string is integer -strict $m] || $m < 1 || $m > 16} {
            error "bk::$gen: parameter mult=$mult out of range: legal each element an integer 1..16 (got $m)"
        }
    }
    set counts [lmap m $mult {expr {$m * $nf}}]
    set odd [lmap c $counts {expr {$c % 2}}]
    set nodd [tcl::mathop::+ {*}$odd]
    if {$nodd > 1} {
        error "bk::$gen: parameter mult=$mult out of range: legal at most one branch with an odd finger count mult*nf (nf=$nf gives counts $counts, which cannot be centroided); use an even nf or even multiples"
    }
    set tot [tcl::mathop::+ {*}$counts]
    if {$tot > 64} {
        error "bk::$gen: parameter mult=$mult out of range: legal total fingers sum(mult)*nf <= 64 (got $tot)"
    }
    set seq [bk::_cc_palindrome $counts]
    set letters {A B C D E F G H}
    set pat [join [lmap b $seq {lindex $letters $b}] ""]
    if {[llength $counts] == 2 && [lindex $counts 0] == [lindex $counts 1] && $pat eq [string reverse $pat]} {
        set kind ABBA
    } else {
        set kind common-centroid
    }
    set rail S
    set body B
    set n [llength $seq]
    set row {}
    lappend row [dict create dummy 1 g $rail s $rail d $rail flip 0 diode 0]
    set i 0
    foreach b $seq {
        # mirror-symmetric source/drain orientation
        set flip [expr {$i >= $n / 2.0 ? 1 : 0}]
        if {$n % 2 && $i == ($n - 1) / 2} {set flip 0}
        lappend row [dict create dummy 0 g G s $rail d D$b flip $flip diode [expr {$diode && $b == 0}]]
        incr i
    }
    lappend row [dict create dummy 1 g $rail s $rail d $rail flip 0 diode 0]
    set dnets [lmap b [lsort -integer [lsort -unique $seq]] {string cat D $b}]
    set sdnets [concat $dnets $rail]
    bk::begin $cell $gen $p
    puts "bk::mirror: $cell pattern $kind [join [concat X [split $pat ""] X] {}] (X = dummy)"
    bk::rec_set pattern $pat
    bk::rec_set pattern_kind $kind
    set arr [bk::_cc_array $cell $dev $w $l [list $row] $sdnets {G} $rail $body]
    set ports {}
    # diode=1: D0 is the G net (one port, G)
    foreach {net r} [dict get $arr sdtracks] {
        if {$diode && $net eq "D0"} continue
        lappend ports $net $r
    }
    foreach {net r} [dict get $arr gtracks] {lappend ports $net $r}
    set lines [bk::_cc_finish $cell $dev $w $l $arr $ports $body]
    if {$diode} {
        set lines [lmap ln $lines {string map {" D0 " " G "} $ln}]
        set dnets [lrange $dnets 1 end]
    }
    set pins [concat $dnets G S B]
    bk::finish $cell ".subckt $cell [join $pins]\n[join $lines \n]\n.ends"
}
