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
    variable ladder_defaults [dict create N 4 w 0.35 l 2.0 k 1 interleave 0 ndummy 1 \
        dummy_between 0 dummynet VSUB subnet VSUB]
}

proc bk::_ladder_check {p} {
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
}

proc bk::ladder {cell args} {
    variable ladder_defaults
    set p [bk::params $ladder_defaults $args ladder]
    # Normalise numbers (so 0.350 and .35 compare as the legal widths).
    foreach key {w l} {
        set v [dict get $p $key]
        if {[string is double -strict $v]} {dict set p $key [expr {double($v)}]}
    }
    set wv [dict get $p w]
    if {[string is double -strict $wv]} {
        foreach lw {0.35 0.69 1.41} {if {abs($wv-$lw) < 1e-9} {dict set p w $lw}}
    }
    bk::_ladder_check $p
    dict with p {}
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

    # ---- row order ------------------------------------------------------------------------
    set M [expr {$N * $k}]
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
    set row [concat [lrepeat $ndummy D] $core [lrepeat $ndummy D]]
    set ladders [expr {$interleave ? {A B} : {A}}]

    # Chains: positions of each ladder's units, left to right.
    foreach L $ladders {set chain($L) {}}
    set dpos {}
    set i 0
    foreach t $row {
        if {$t eq "D"} {lappend dpos $i} else {lappend chain($t) $i}
        incr i
    }
    # Nets: node n of ladder L (n = 0..M) ; tap names.
    proc _tapname {L j interleave} {
        if {$interleave} {return "T$L$j"} else {return "T$j"}
    }
    # Links per side: list of {net lo hi labelname}
    set links(top) {}; set links(bot) {}
    set refl {}
    set ports {}
    foreach L $ladders {
        set ch $chain($L)
        for {set n 0} {$n <= $M} {incr n} {
            if {$n % $k == 0} {
                set net($L,$n) [_tapname $L [expr {$n / $k}] $interleave]
                set lab($L,$n) 1
            } else {
                set net($L,$n) "${L}_n$n"
                set lab($L,$n) 0
            }
        }
        for {set c 0} {$c < $M} {incr c} {
            set x [lindex $ch $c]
            # unit c: in terminal side, out terminal side
            set in [expr {$c % 2 == 0 ? "bot" : "top"}]
            set out [expr {$c % 2 == 0 ? "top" : "bot"}]
            set tnet($x,$in) $net($L,$c)
            set tnet($x,$out) $net($L,[expr {$c+1}])
            set t_top $tnet($x,top); set t_bot $tnet($x,bot)
            lappend refl [list $t_top $t_bot $x]
        }
        # link intervals
        # start node (n = 0): bottom of unit 0 alone
        lappend links(bot) [list $net($L,0) [lindex $ch 0] [lindex $ch 0] $lab($L,0)]
        for {set c 0} {$c < $M-1} {incr c} {
            set side [expr {$c % 2 == 0 ? "top" : "bot"}]
            set a [lindex $ch $c]; set b [lindex $ch [expr {$c+1}]]
            lappend links($side) [list $net($L,[expr {$c+1}]) [expr {min($a,$b)}] [expr {max($a,$b)}] $lab($L,[expr {$c+1}])]
        }
        set side [expr {($M-1) % 2 == 0 ? "top" : "bot"}]
        set a [lindex $ch end]
        lappend links($side) [list $net($L,$M) $a $a $lab($L,$M)]
    }
    # Track assignment, left-edge algorithm per side.
    foreach side {top bot} {
        set ends {}
        set assigned {}
        foreach lk [lsort -integer -index 1 $links($side)] {
            lassign $lk nn lo hi
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] >= $lo} {incr t}
            if {$t == [llength $ends]} {lappend ends $hi} else {lset ends $t $hi}
            lappend assigned [concat $lk $t]
        }
        set links($side) $assigned
        set ntr($side) [llength $ends]
    }

    # ---- draw -------------------------------------------------------------------------
    bk::begin $cell ladder $p
    snap internal
    set nrow [llength $row]
    set xs {}
    for {set i 0} {$i < $nrow} {incr i} {lappend xs [expr {$i * $px}]}
    set i 0
    foreach t $row {
        set x [lindex $xs $i]
        # the new instance lands with its bbox lower-left at the box lower-left
        box values [expr {$x - $wu/2}] [expr {-$ypc}] [expr {$x - $wu/2}] [expr {-$ypc}]
        magic::gencell sky130::$dev R$i w $w l $l guard 0 nx 1 m 1
        incr i
    }
    # y of track t on a side (centre), sign +1 top, -1 bottom
    proc _ty {side t yt tr0 trp} {
        set y [expr {$yt + $tr0 + $t*$trp}]
        return [expr {$side eq "top" ? $y : -$y}]
    }
    set um [list apply {{v ipu} {expr {double($v)/$ipu}}}]
    # stub + pad + via at unit position i on side, to track centre yc
    proc _stub {x side yc yt mh pad vh} {
        if {$side eq "top"} {
            box values [expr {$x-$mh}] [expr {$yt-12}] [expr {$x+$mh}] [expr {$yc+38}]
        } else {
            box values [expr {$x-$mh}] [expr {$yc-38}] [expr {$x+$mh}] [expr {-$yt+12}]
        }
        paint m1
        box values [expr {$x-$pad}] [expr {$yc-38}] [expr {$x+$pad}] [expr {$yc+38}]
        paint m1
        box values [expr {$x-$vh}] [expr {$yc-$vh}] [expr {$x+$vh}] [expr {$yc+$vh}]
        paint via1
    }
    set labs {}
    foreach side {top bot} {
        foreach lk $links($side) {
            lassign $lk nn lo hi dolab t
            set yc [_ty $side $t $yt $tr0 $trp]
            set xl [lindex $xs $lo]; set xh [lindex $xs $hi]
            _stub $xl $side $yc $yt $mh $pad $vh
            if {$hi != $lo} {_stub $xh $side $yc $yt $mh $pad $vh}
            box values [expr {$xl-$ext}] [expr {$yc-$trh}] [expr {$xh+$ext}] [expr {$yc+$trh}]
            paint m2
            if {$dolab} {
                lappend labs [list $nn [expr {$xl-$ext}] [expr {$yc-$trh}] [expr {$xh+$ext}] [expr {$yc+$trh}]]
            }
        }
    }
    # Dummies
    set xstrap ""
    set ymax [expr {$yt + $tr0 + max($ntr(top)-1,0)*$trp + $trh}]
    set ymin [expr {-($yt + $tr0 + max($ntr(bot)-1,0)*$trp + $trh)}]
    set xmin [expr {-$wu/2}]
    set xmax [expr {[lindex $xs end] + $wu/2}]
    if {[llength $dpos]} {
        set ytd [_ty top $ntr(top) $yt $tr0 $trp]
        set ybd [_ty bot $ntr(bot) $yt $tr0 $trp]
        foreach i $dpos {
            _stub [lindex $xs $i] top $ytd $yt $mh $pad $vh
            _stub [lindex $xs $i] bot $ybd $yt $mh $pad $vh
            lappend refl [list $dummynet $dummynet $i]
        }
        set xstrap [expr {[lindex $xs 0] - $px}]
        set x1 [expr {$xstrap - $trh}]
        set x2 [expr {[lindex $xs [lindex $dpos end]] + $ext}]
        box values $x1 [expr {$ytd-$trh}] $x2 [expr {$ytd+$trh}]; paint m2
        box values $x1 [expr {$ybd-$trh}] $x2 [expr {$ybd+$trh}]; paint m2
        box values $x1 [expr {$ybd-$trh}] [expr {$xstrap+$trh}] [expr {$ytd+$trh}]; paint m2
        set ymax [expr {$ytd + $trh}]
        set ymin [expr {$ybd - $trh}]
        set xmin [expr {min($xmin, $x1)}]
        foreach i $dpos {
            set x [lindex $xs $i]
            bk::rec_add dummies [list name R$i device $dev \
                bbox [lmap v [list [expr {$x-$wu/2}] [expr {-$ypc}] [expr {$x+$wu/2}] $ypc] {expr {double($v)/$ipu}}] \
                tied $dummynet]
        }
    }
    set ymax [expr {max($ymax, $ypc)}]
    set ymin [expr {min($ymin, -$ypc)}]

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
    bk::rec_set order [join $row ""]
    bk::rec_set device $dev
    bk::rec_set pitch [expr {double($px)/$ipu}]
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
    rename _tapname {}; rename _ty {}; rename _stub {}
    return [bk::finish $cell $ref]
}
