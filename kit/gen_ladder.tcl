# bk::ladder CELL ?key value ...?  -- res_xhigh_po resistor ladder (one, or two interleaved).
#
# N equal segments, a port after every segment: T0 (bottom end of the chain) .. TN (top end).
# interleave 1 draws two ladders A and B (ports TA0..TAN, TB0..TBN) in one row.
# Every segment is k unit resistors in series (unit = one sky130_fd_pr__res_xhigh_po_<w>
# gencell, width w, length l). Dummy units (ndummy at each end, and with dummy_between 1 one
# between every pair of neighbouring units of different ladders) have both ends tied to
# `dummynet`. A p+ guard ring (bk::guardring, net `subnet`) surrounds the cell; the resistor
# bodies sit on that substrate.
#
# Per-segment unit counts: key `units {u1 u2 ...}` (replaces N and k; tapered ladders).
# Rows: `rows R` cuts the unit sequence into R rows, serpentine (odd rows right to left), each row
# with its own dummies; a chain that changes row jumps on a metal1 column beside the row end.
# Unit instances: the first unit is a gencell, the others are uses of the same cell def
# (a gencell call per unit takes minutes for a 1600-unit cell).
#
# Placement: all units vertical in one row at pitch w+0.48 um (the generator's own
# res_spacing). A ladder's units are chained left to right, snake fashion: unit c runs bottom->top
# for even c, top->bottom for odd c, so links alternate between the top and bottom routing
# channels. Links and ports: metal1 stub up/down from the unit's contact, via1, horizontal metal2
# track (tracks assigned left-edge first, no overlap on one track). Dummies: outermost metal2
# track on both sides, joined by a metal2 strap left of the row (tied to the ring by via1 when
# dummynet = subnet).
# Interleaved order (unit positions, left to right, without dummies): A B B A  A B B A ...
# Within every ABBA group the A and B centroids coincide, so a linear gradient along the row
# cancels for the whole ladders when N*k is even; the offset between segment j of A and of B
# alternates +-1 pitch and does not accumulate along the ladder. Recorded as `order`.

namespace eval bk {
    variable ladder_defaults [dict create N 4 w 0.35 l 2.0 k 1 units {} rows 1 tapext 0 interleave 0 ndummy 1 \
        dummy_between 0 dummynet VSUB subnet VSUB]
}

proc bk::_ladder_check {p given} {
    set g ladder
    dict with p {}
    bk::check_int $g N $N 1 16
    bk::check_enum $g w $w {0.35 0.69 1.41}
    # The gencell accepts l >= 0.5, but draws the body 0.16 um shorter: at l=0.5 the 0.34 um
    # body breaks poly.1a (Magic drc(full)), so the kit minimum is 0.51 um.
    bk::check_range $g l $l 0.51 100
    if {abs($l*100 - round($l*100)) > 1e-6} {
        error "bk::ladder: parameter l=$l out of range: legal 0.51..100 um in steps of 0.01 um"
    }
    bk::check_int $g k $k 1 8
    if {[llength $units]} {
        if {[catch {llength $units}] || [llength $units] > 16} {
            error "bk::ladder: parameter units=$units out of range: legal a list of 1..16 segment unit counts, each an integer 1..128"
        }
        foreach u $units {
            if {![string is integer -strict $u] || $u < 1 || $u > 128} {
                error "bk::ladder: parameter units=$units out of range: legal a list of 1..16 segment unit counts, each an integer 1..128"
            }
        }
        foreach key {N k} {
            if {$key in $given} {
                error "bk::ladder: parameter $key=[dict get $p $key] out of range: legal omitted when units is given (units sets the segments)"
            }
        }
    }
    bk::check_int $g rows $rows 1 32
    bk::check_range $g tapext $tapext 0 20
    bk::check_grid $g tapext $tapext
    bk::check_enum $g interleave $interleave {0 1}
    bk::check_int $g ndummy $ndummy 0 4
    bk::check_enum $g dummy_between $dummy_between {0 1}
    foreach key {dummynet subnet} {
        set v [dict get $p $key]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $v] || [regexp {^(T[AB]?[0-9]+|[AB]_n[0-9]+)$} $v]} {
            error "bk::ladder: parameter $key=$v out of range: legal a net name \[A-Za-z_\]\[A-Za-z0-9_\]* other than a tap or internal node name (T<n>, TA<n>, TB<n>, A_n<n>, B_n<n>)"
        }
    }
    if {$dummy_between && !$interleave} {
        error "bk::ladder: parameter dummy_between=$dummy_between out of range: legal 0 when interleave=0"
    }
    set M [expr {[llength $units] ? [tcl::mathop::+ {*}$units] : $N*$k}]
    set nl [expr {$interleave ? 2 : 1}]
    if {$rows > $M*$nl} {
        error "bk::ladder: parameter rows=$rows out of range: legal 1..[expr {min(32,$M*$nl)}] (at most the number of ladder units)"
    }
    if {$rows > 1 && $dummy_between} {
        error "bk::ladder: parameter rows=$rows out of range: legal 1 when dummy_between=1"
    }
}

proc bk::ladder {cell args} {
    variable ladder_defaults
    set p [bk::params $ladder_defaults $args ladder]
    set given [lmap {k v} $args {string trimleft $k -}]
    # Normalise numbers (so 0.350 and .35 compare as the legal widths).
    foreach key {w l} {
        set v [dict get $p $key]
        if {[string is double -strict $v]} {dict set p $key [expr {double($v)}]}
    }
    set wv [dict get $p w]
    if {[string is double -strict $wv]} {
        foreach lw {0.35 0.69 1.41} {if {abs($wv-$lw) < 1e-9} {dict set p w $lw}}
    }
    dict set p units [string map {, " "} [dict get $p units]]
    bk::_ladder_check $p $given
    dict with p {}
    # Segments: unit count per segment (bottom segment first).
    if {[llength $units]} {
        set seg $units
        set N [llength $units]
        dict set p N $N
    } else {
        set seg [lrepeat $N $k]
    }
    set dev sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]

    # ---- geometry, internal units (5 nm) ----------------------------------------------
    set ipu [bk::ipu]
    set wu [expr {int(round($w*$ipu))}]
    set lu [expr {int(round($l*$ipu))}]
    set bh [expr {($lu - 32) / 2}]          ;# half length of the drawn xpolyres body
    set yt [expr {$bh + 426}]               ;# top of the contact metal1 (gencell geometry)
    set ypc [expr {$bh + 432}]              ;# top of the xpolycontact
    set mh [expr {$wu/2 - 10}]              ;# half width of the contact metal1
    set px [expr {$wu + 96}]                ;# unit pitch: w + 0.48 um
    set tr0 100; set trp 120; set trh 32    ;# first track offset, track pitch, half m2 width
    set vh 26                               ;# half via1
    set pad [expr {max(32, $mh)}]            ;# half width of the m1 pad under via1
    set ext 60                              ;# m2 extension beyond an end via
    set v2h 26; set v2m2 40; set v2m3 40    ;# via1 half, its m2 and m1 pad halves at a jumper end
    set m3h 30                              ;# half width of a metal1 row-to-row jumper
    set colp 200                            ;# pitch of the jumper columns beside the rows
    set col0 [expr {$wu/2 + 220}]           ;# first jumper column, from the outermost unit centre
    set rgap 100                            ;# clearance between the channels of two rows

    # ---- row order ------------------------------------------------------------------------
    set M [tcl::mathop::+ {*}$seg]
    set core {}
    if {$interleave} {
        for {set i 0} {$i < 2*$M} {incr i} {lappend core [lindex {A B B A} [expr {$i % 4}]]}
        if {$dummy_between} {
            set c2 {}
            foreach t $core {
                if {[llength $c2] && [lindex $c2 end] ne $t} {lappend c2 D}
                lappend c2 $t
            }
            set core $c2
        }
    } else {
        set core [lrepeat $M A]
    }
    # Split the core into rows (serpentine: even rows run left to right, odd rows right to
    # left); every row gets ndummy dummies at both ends, the last row is filled up with dummies.
    set S [expr {([llength $core] + $rows - 1) / $rows}]
    set rowseq {}
    for {set r 0} {$r < $rows} {incr r} {
        set ch [lrange $core [expr {$r*$S}] [expr {$r*$S + $S - 1}]]
        set fill [expr {$S - [llength $ch]}]
        lappend rowseq [concat [lrepeat $ndummy D] $ch [lrepeat [expr {$ndummy + $fill}] D]]
    }
    set nrl [expr {$S + 2*$ndummy}]
    set ladders [expr {$interleave ? {A B} : {A}}]
    # x of a column (internal units), column of sequence position j in row r
    set xs {}
    for {set i 0} {$i < $nrl} {incr i} {lappend xs [expr {$i * $px}]}
    proc _col {r j nrl} {expr {$r % 2 ? $nrl - 1 - $j : $j}}

    # Chains: {row col} of each ladder's units in chain order; dummies {row col}.
    foreach L $ladders {set chain($L) {}}
    set dpos {}
    for {set r 0} {$r < $rows} {incr r} {
        set j 0
        foreach t [lindex $rowseq $r] {
            set c [_col $r $j $nrl]
            if {$t eq "D"} {lappend dpos [list $r $c]} else {lappend chain($t) [list $r $c]}
            incr j
        }
    }
    # Taps: node n is tap j when n is the j-th segment boundary.
    set bnd 0
    foreach u $seg {lappend bnd [expr {[lindex $bnd end] + $u}]}
    proc _tapname {L j interleave} {
        if {$interleave} {return "T$L$j"} else {return "T$j"}
    }
    # Links per row and side: list of {net xlo xhi label stubxs via2xs}.
    for {set r 0} {$r < $rows} {incr r} {set links($r,top) {}; set links($r,bot) {}}
    set jumpers {}   ;# {x r1 side1 r2 side2 net}
    array set ncol {}
    set refl {}
    foreach L $ladders {
        set ch $chain($L)
        for {set n 0} {$n <= $M} {incr n} {
            set ti [lsearch -exact -integer $bnd $n]
            if {$ti >= 0} {
                set net($L,$n) [_tapname $L $ti $interleave]
                set lab($L,$n) 1
            } else {
                set net($L,$n) "${L}_n$n"
                set lab($L,$n) 0
            }
        }
        for {set c 0} {$c < $M} {incr c} {
            lassign [lindex $ch $c] r x
            set in [expr {$c % 2 == 0 ? "bot" : "top"}]
            set out [expr {$c % 2 == 0 ? "top" : "bot"}]
            set tnet($r,$x,$in) $net($L,$c)
            set tnet($r,$x,$out) $net($L,[expr {$c+1}])
            lappend refl [list $tnet($r,$x,top) $tnet($r,$x,bot) [expr {$r*$nrl + $x}]]
        }
        lassign [lindex $ch 0] r x
        set xx [lindex $xs $x]
        lappend links($r,bot) [list $net($L,0) $xx $xx $lab($L,0) [list $xx] {}]
        for {set c 0} {$c < $M-1} {incr c} {
            set side [expr {$c % 2 == 0 ? "top" : "bot"}]
            lassign [lindex $ch $c] ra a
            lassign [lindex $ch [expr {$c+1}]] rb b
            set xa [lindex $xs $a]; set xb [lindex $xs $b]
            set nn $net($L,[expr {$c+1}])
            if {$ra == $rb} {
                lappend links($ra,$side) [list $nn [expr {min($xa,$xb)}] [expr {max($xa,$xb)}] $lab($L,[expr {$c+1}]) [list $xa $xb] {}]
            } else {
                # row change: jumper column beside the row end (right after an even row)
                set rs [expr {$ra % 2 ? "L" : "R"}]
                if {![info exists ncol($ra,$rs)]} {set ncol($ra,$rs) 0}
                set ci $ncol($ra,$rs); incr ncol($ra,$rs)
                if {$rs eq "R"} {
                    set xc [expr {[lindex $xs end] + $col0 + $ci*$colp}]
                } else {
                    set xc [expr {[lindex $xs 0] - $col0 - $ci*$colp}]
                }
                lappend links($ra,$side) [list $nn [expr {min($xa,$xc)}] [expr {max($xa,$xc)}] $lab($L,[expr {$c+1}]) [list $xa] [list $xc]]
                lappend links($rb,$side) [list $nn [expr {min($xb,$xc)}] [expr {max($xb,$xc)}] 0 [list $xb] [list $xc]]
                lappend jumpers [list $xc $ra $rb $side $nn]
            }
        }
        set side [expr {($M-1) % 2 == 0 ? "top" : "bot"}]
        lassign [lindex $ch end] r x
        set xx [lindex $xs $x]
        lappend links($r,$side) [list $net($L,$M) $xx $xx $lab($L,$M) [list $xx] {}]
    }
    # Tap landing: a tap link that stays in its row is stretched by tapext on both sides (within
    # the row), so a block router finds room for a column on every tap.
    if {$tapext > 0} {
        set te [bk::um2i $tapext]
        for {set r 0} {$r < $rows} {incr r} {
            foreach side {top bot} {
                set nl {}
                foreach lk $links($r,$side) {
                    if {[lindex $lk 3] && ![llength [lindex $lk 5]]} {
                        lset lk 1 [expr {max([lindex $xs 0], [lindex $lk 1] - $te)}]
                        lset lk 2 [expr {min([lindex $xs end], [lindex $lk 2] + $te)}]
                    }
                    lappend nl $lk
                }
                set links($r,$side) $nl
            }
        }
    }
    # Track assignment, left-edge algorithm per row and side (2 ends on one track >= 160 apart).
    for {set r 0} {$r < $rows} {incr r} {
        foreach side {top bot} {
            set ends {}
            set assigned {}
            foreach lk [lsort -integer -index 1 $links($r,$side)] {
                set lo [lindex $lk 1]; set hi [lindex $lk 2]
                set t 0
                while {$t < [llength $ends] && [lindex $ends $t] + 160 > $lo} {incr t}
                if {$t == [llength $ends]} {lappend ends $hi} else {lset ends $t $hi}
                lappend assigned [concat $lk $t]
            }
            set links($r,$side) $assigned
            set ntr($r,$side) [llength $ends]
        }
    }
    # Row heights: extent above / below the row centre line.
    set hasd [expr {[llength $dpos] > 0}]
    for {set r 0} {$r < $rows} {incr r} {
        foreach side {top bot} {
            set nt [expr {$ntr($r,$side) + $hasd}]
            set e [expr {$nt ? $yt + $tr0 + ($nt-1)*$trp + $trh : 0}]
            set ext_($r,$side) [expr {max($e, $ypc)}]
        }
    }
    set y0(0) 0
    for {set r 1} {$r < $rows} {incr r} {
        set y0($r) [expr {$y0([expr {$r-1}]) + $ext_([expr {$r-1}],top) + $rgap + $ext_($r,bot)}]
    }

    # ---- draw -------------------------------------------------------------------------
    bk::begin $cell ladder $p
    snap internal
    for {set r 0} {$r < $rows} {incr r} {
        for {set i 0} {$i < $nrl} {incr i} {
            set x [lindex $xs $i]
            box values [expr {$x - $wu/2}] [expr {$y0($r) - $ypc}] [expr {$x - $wu/2}] [expr {$y0($r) - $ypc}]
            set iname R[expr {$r*$nrl + $i}]
            if {![info exists udef]} {
                magic::gencell sky130::$dev $iname w $w l $l guard 0 nx 1 m 1
                select cell $iname
                set udef [instance list celldef]
                select clear
            } else {
                # the same unit again: a new use of the one gencell def (gencell is slow per call)
                getcell $udef
                identify $iname
                select clear
            }
        }
    }
    # y of track t on a side of row r (centre)
    proc _ty {y0 side t yt tr0 trp} {
        set y [expr {$yt + $tr0 + $t*$trp}]
        return [expr {$side eq "top" ? $y0 + $y : $y0 - $y}]
    }
    # stub + pad + via at unit x on side of a row at y0, to track centre yc
    proc _stub {x y0 side yc yt mh pad vh} {
        if {$side eq "top"} {
            box values [expr {$x-$mh}] [expr {$y0+$yt-12}] [expr {$x+$mh}] [expr {$yc+38}]
        } else {
            box values [expr {$x-$mh}] [expr {$yc-38}] [expr {$x+$mh}] [expr {$y0-$yt+12}]
        }
        paint m1
        box values [expr {$x-$pad}] [expr {$yc-38}] [expr {$x+$pad}] [expr {$yc+38}]
        paint m1
        box values [expr {$x-$vh}] [expr {$yc-$vh}] [expr {$x+$vh}] [expr {$yc+$vh}]
        paint via1
    }
    set labs {}
    array set trky {}
    set xmin [expr {[lindex $xs 0] - $wu/2}]
    set xmax [expr {[lindex $xs end] + $wu/2}]
    for {set r 0} {$r < $rows} {incr r} {
        foreach side {top bot} {
            foreach lk $links($r,$side) {
                lassign $lk nn lo hi dolab sx vx t
                set yc [_ty $y0($r) $side $t $yt $tr0 $trp]
                foreach x $sx {_stub $x $y0($r) $side $yc $yt $mh $pad $vh}
                set e1 [expr {$lo in $vx ? $v2m2 : $ext}]
                set e2 [expr {$hi in $vx ? $v2m2 : $ext}]
                box values [expr {$lo-$e1}] [expr {$yc-$trh}] [expr {$hi+$e2}] [expr {$yc+$trh}]
                paint m2
                foreach x $vx {
                    box values [expr {$x-$v2m2}] [expr {$yc-$v2m2}] [expr {$x+$v2m2}] [expr {$yc+$v2m2}]; paint m2
                    box values [expr {$x-$v2m3}] [expr {$yc-$v2m3}] [expr {$x+$v2m3}] [expr {$yc+$v2m3}]; paint m1
                    box values [expr {$x-$v2h}] [expr {$yc-$v2h}] [expr {$x+$v2h}] [expr {$yc+$v2h}]; paint via1
                    set trky($x,$r,$nn) $yc
                    set xmin [expr {min($xmin, $x-$v2m3)}]
                    set xmax [expr {max($xmax, $x+$v2m3)}]
                }
                if {$dolab} {
                    set cx [expr {[llength $vx] ? [lindex $sx 0] : ($lo+$hi)/2}]
                    lappend labs [list $nn $cx [expr {$yc-$trh}] $cx [expr {$yc+$trh}]]
                }
            }
        }
    }
    # metal1 jumpers between rows (the cell uses metal1 and metal2 only: metal3 and up stay free for the block)
    foreach jp $jumpers {
        lassign $jp xc ra rb side nn
        set ya $trky($xc,$ra,$nn); set yb $trky($xc,$rb,$nn)
        box values [expr {$xc-$m3h}] [expr {min($ya,$yb)}] [expr {$xc+$m3h}] [expr {max($ya,$yb)}]
        paint m1
    }
    # Dummies: outermost track of every row on both sides, joined by a metal2 strap left of the rows.
    set xstrap ""
    set ymax [expr {$y0([expr {$rows-1}]) + $ext_([expr {$rows-1}],top)}]
    set ymin [expr {-$ext_(0,bot)}]
    if {[llength $dpos]} {
        set ncl 0
        for {set r 0} {$r < $rows} {incr r} {
            if {[info exists ncol($r,L)]} {set ncl [expr {max($ncl, $ncol($r,L))}]}
        }
        set xstrap [expr {[lindex $xs 0] - ($ncl ? $col0 + $ncl*$colp : $px)}]
        set x1 [expr {$xstrap - $trh}]
        for {set r 0} {$r < $rows} {incr r} {
            set ytd($r) [_ty $y0($r) top $ntr($r,top) $yt $tr0 $trp]
            set ybd($r) [_ty $y0($r) bot $ntr($r,bot) $yt $tr0 $trp]
            set xr 0
            foreach d $dpos {
                lassign $d rr i
                if {$rr != $r} continue
                set x [lindex $xs $i]
                _stub $x $y0($r) top $ytd($r) $yt $mh $pad $vh
                _stub $x $y0($r) bot $ybd($r) $yt $mh $pad $vh
                set xr [expr {max($xr, $x)}]
            }
            set x2 [expr {$xr + $ext}]
            box values $x1 [expr {$ytd($r)-$trh}] $x2 [expr {$ytd($r)+$trh}]; paint m2
            box values $x1 [expr {$ybd($r)-$trh}] $x2 [expr {$ybd($r)+$trh}]; paint m2
        }
        box values $x1 [expr {$ybd(0)-$trh}] [expr {$xstrap+$trh}] [expr {$ytd([expr {$rows-1}])+$trh}]; paint m2
        foreach d $dpos {
            lassign $d r i
            set x [lindex $xs $i]
            set gi [expr {$r*$nrl + $i}]
            lappend refl [list $dummynet $dummynet $gi]
            bk::rec_add dummies [list name R$gi device $dev \
                bbox [lmap v [list [expr {$x-$wu/2}] [expr {$y0($r)-$ypc}] [expr {$x+$wu/2}] [expr {$y0($r)+$ypc}]] {expr {double($v)/$ipu}}] \
                tied $dummynet]
        }
        set xmin [expr {min($xmin, $x1)}]
    }

    # Guard ring around everything (0.6 um clear of the resistor contacts and the metal).
    set bb [lmap v [list $xmin $ymin $xmax $ymax] {expr {double($v)/$ipu}}]
    set space 0.6
    set out [bk::guardring -box $bb kind psub net $subnet space $space name gr]
    if {$xstrap ne "" && $dummynet eq $subnet} {
        # tie the dummy strap to the ring m1 (ring centre line: 0.25 um outside the inner edge)
        set xr [bk::um2i [expr {[lindex $bb 0] - $space - 0.25}]]
        box values [expr {$xr-$vh-$ext}] [expr {-$trh}] [expr {$xstrap}] $trh; paint m2
        box values [expr {$xr-$vh}] [expr {-$vh}] [expr {$xr+$vh}] $vh; paint via1
    }
    # Ports
    foreach lb [lsort -dictionary -index 0 $labs] {
        lassign $lb nn x1 y1 x2 y2
        set cx [expr {($x1+$x2)/2}]
        bk::pin $nn metal2 [expr {double($cx-20)/$ipu}] [expr {double($y1+12)/$ipu}] \
            [expr {double($cx+20)/$ipu}] [expr {double($y2-12)/$ipu}]
    }
    if {$xstrap ne "" && $dummynet ne $subnet} {
        bk::pin $dummynet metal2 [expr {double($xstrap-20)/$ipu}] -0.1 [expr {double($xstrap+20)/$ipu}] 0.1
    }

    # ---- record + reference netlist ----------------------------------------------------
    bk::rec_set order [join [lmap s $rowseq {join $s ""}] /]
    bk::rec_set device $dev
    bk::rec_set pitch [expr {double($px)/$ipu}]
    bk::rec_set segments $seg
    bk::rec_set rows $rows
    bk::rec_set row_pitch [lmap r [lsort -integer [array names y0]] {expr {double($y0($r))/$ipu}}]
    bk::rec_set r_unit_nominal [format %.1f [expr {(2*188.2 + $l*2000.0)/$w}]]
    set pnames {}
    foreach L $ladders {
        for {set j 0} {$j <= $N} {incr j} {lappend pnames [_tapname $L $j $interleave]}
    }
    if {$xstrap ne "" && $dummynet ne $subnet} {lappend pnames $dummynet}
    lappend pnames $subnet
    set ref ".subckt $cell [join $pnames { }]\n"
    foreach r [lsort -integer -index 2 $refl] {
        lassign $r a b i
        append ref "XR$i $a $b $subnet $dev l=[format %g $l]\n"
    }
    append ref ".ends\n"
    bk::rec_set ref_ports $pnames
    rename _tapname {}; rename _ty {}; rename _stub {}; rename _col {}
    return [bk::finish $cell $ref]
}
