# Rows of individually wired MOS fingers (kit generator contract, docs/conventions.md).
#   bk::fetrows CELL ?key value ...?
#     rows   ROW|ROW|...         rows bottom to top; a ROW is fingers separated by ';', a finger is
#                                "DEV W L G S D" (DEV nfet|nfet_lvt|pfet|pfet_lvt, W >= 0.42, L >= 0.15
#                                um (pfet_lvt L >= 0.35), G S D net names). A Tcl list of rows, each a
#                                list of fingers, is accepted too. One polarity per row.
#     vdd    net                 body and dummy rail of the pfet rows (default VDD)
#     vss    net                 body and dummy rail of the nfet rows (default VSS)
#     ports  all|N1,N2,..        nets labelled as ports (default all)
#     portext UM                 every track of a port net at least this long (0..100 um, default 0):
#                                room on the track for a parent router's column
# For trim DACs (unit + switch pairs) and small logic (INV / NAND2 / NOR2 from single fingers).
# Each finger is its own nf=1 gencell device in the order given, with a dummy finger (g/s/d on the
# row's rail) at both row ends. Sources / drains reach metal2 tracks below the row, gates metal2
# tracks above it; a net's track spans only its own fingers (left-edge packing, so nets local to
# a few fingers share one track height). Every row has its own guard ring (psub for nfet rows on
# vss, nwell for pfet rows on vdd, the rail track tied to it at both sides); two adjacent rows of one
# polarity share the band between them (1.4 um between rings of different kinds). A net on more than one
# track (drain and gate, or several rows) is joined by a metal3 column crossing the rows.
# Ports: one metal2 label per port net on one of its tracks.

namespace eval bk {
    variable fetrows_defaults [dict create rows {nfet 0.42 0.5 A VSS Y} vdd VDD vss VSS ports all portext 0]
}

# Parse the rows parameter into a list of rows of finger dicts.
proc bk::_fr_parse {gen rows} {
    if {[string first | $rows] >= 0 || [string first ";" $rows] >= 0} {
        set rl [split $rows |]
    } elseif {[llength $rows] == 6 && [llength [lindex $rows 0]] == 1} {
        set rl [list $rows]
    } else {
        # Tcl list of rows, each a list of fingers
        set rl [lmap r $rows {join [lmap f $r {join $f " "}] ";"}]
    }
    set res {}
    set ri 0
    foreach r $rl {
        set fl {}
        foreach f [split $r ";"] {
            set f [string trim $f]
            if {$f eq ""} continue
            if {[llength $f] != 6} {error "bk::$gen: parameter rows=$f out of range: legal fingers 'DEV W L G S D' (row $ri)"}
            lassign $f dev w l g s d
            bk::check_mos $gen $dev $w $l
            foreach n [list $g $s $d] {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} {error "bk::$gen: parameter net=$n out of range: legal \[A-Za-z_\]\[A-Za-z0-9_\]* (row $ri)"}
            }
            lappend fl [dict create dev $dev w $w l $l g $g s $s d $d dummy 0]
        }
        if {![llength $fl]} {error "bk::$gen: parameter rows=$r out of range: legal a row of 1..400 fingers (row $ri is empty)"}
        if {[llength $fl] > 400} {error "bk::$gen: parameter rows=[llength $fl]_fingers out of range: legal a row of 1..400 fingers (row $ri)"}
        set pol [lsort -unique [lmap f $fl {string match p* [dict get $f dev]}]]
        if {[llength $pol] > 1} {error "bk::$gen: parameter rows=$r out of range: legal one polarity per row (row $ri mixes nfet and pfet)"}
        lappend res $fl
        incr ri
    }
    if {![llength $res] || [llength $res] > 64} {error "bk::$gen: parameter rows=[llength $res]_rows out of range: legal 1..64 rows"}
    return $res
}

# Left-edge packing: intervals {net lo hi} -> dict net -> track index; SEP minimum end gap.
proc bk::_fr_pack {ivs sep {first ""}} {
    set ivs [lsort -integer -index 1 $ivs]
    set ends {}
    set res {}
    if {$first ne ""} {
        foreach iv $ivs {if {[lindex $iv 0] eq $first} {dict set res $first 0; lappend ends [lindex $iv 2]}}
        set ivs [lmap iv $ivs {if {[lindex $iv 0] eq $first} continue; set iv}]
    }
    foreach iv $ivs {
        lassign $iv net lo hi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $sep > $lo} {incr k}
        if {$k == [llength $ends]} {lappend ends $hi} else {lset ends $k $hi}
        dict set res $net $k
    }
    return [list $res [llength $ends]]
}

proc bk::fetrows {cell args} {
    variable fetrows_defaults
    variable cc_geo
    set gen fetrows
    set p [bk::params $fetrows_defaults $args $gen]
    dict with p {}
    foreach {k n} [list vdd $vdd vss $vss] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} {error "bk::$gen: parameter $k=$n out of range: legal \[A-Za-z_\]\[A-Za-z0-9_\]*"}
    }
    bk::check_range $gen portext $portext 0 100
    if {$vdd eq $vss} {error "bk::$gen: parameter vdd=$vdd out of range: legal a net other than vss"}
    set R [bk::_fr_parse $gen $rows]
    set allnets {}
    foreach r $R {foreach f $r {foreach k {g s d} {dict set allnets [dict get $f $k] 1}}}
    if {$ports eq "all"} {
        set plist [dict keys $allnets]
    } else {
        set plist [split [string map {" " ,} $ports] ,]
        set plist [lmap x $plist {if {$x eq ""} continue; set x}]
        foreach x $plist {if {![dict exists $allnets $x] && $x ni [list $vdd $vss]} {error "bk::$gen: parameter ports=$x out of range: legal all or nets of the rows ([join [lsort [dict keys $allnets]] {, }])"}}
    }
    dict with cc_geo {}
    bk::begin $cell $gen $p
    # ---- prototypes and x placement per row (internal units, 5 nm)
    set protos {}
    set RW {}
    set ri 0
    foreach r $R {
        set isp [string match p* [dict get [lindex $r 0] dev]]
        set rail [expr {$isp ? $vdd : $vss}]
        # dummies at both ends: copies of the end fingers tied to the rail
        set f0 [lindex $r 0]; set f1 [lindex $r end]
        set d0 [dict merge $f0 [dict create g $rail s $rail d $rail dummy 1]]
        set d1 [dict merge $f1 [dict create g $rail s $rail d $rail dummy 1]]
        set r [concat [list $d0] $r [list $d1]]
        set x 0; set prevh ""
        set out {}
        foreach f $r {
            set key [list [dict get $f dev] [dict get $f w] [dict get $f l]]
            if {![dict exists $protos $key]} {dict set protos $key [bk::_cc_proto $cell {*}$key top]}
            set pr [dict get $protos $key]
            lassign [dict get $pr chan] cx1 cy1 cx2 cy2
            set h $cx2
            if {$prevh ne ""} {set x [expr {$x + (($prevh + $h + 180 + 1) / 2) * 2}]}
            set prevh $h
            dict set f x $x
            dict set f h $h
            dict set f proto $pr
            lappend out $f
        }
        lappend RW [dict create fingers $out isp $isp rail $rail]
        incr ri
    }
    # ---- nets: anchors per row (sd / g) and finger x positions
    set sdx {}; set gx {}
    set ri 0
    foreach rw $RW {
        foreach f [dict get $rw fingers] {
            set x [dict get $f x]; set h [dict get $f h]
            set sxc [expr {$x - $h - 29}]; set dxc [expr {$x + $h + 29}]
            dict lappend sdx [list $ri [dict get $f s]] $sxc
            dict lappend sdx [list $ri [dict get $f d]] $dxc
            if {![dict get $f dummy]} {dict lappend gx [list $ri [dict get $f g]] $x}
        }
        incr ri
    }
    # nets with anchors in more than one place get a metal3 column
    set anch {}
    foreach k [dict keys $sdx] {dict lappend anch [lindex $k 1] [list [lindex $k 0] sd]}
    foreach k [dict keys $gx] {dict lappend anch [lindex $k 1] [list [lindex $k 0] g]}
    set cols {}
    set usedx {}
    # columns: nets sorted by their mean finger position, each on the free 0.8 um slot nearest it
    set want {}
    dict for {net al} $anch {
        if {[llength $al] < 2} continue
        set xs {}
        foreach a $al {
            lassign $a ri kind
            set d [expr {$kind eq "sd" ? $sdx : $gx}]
            lappend xs {*}[dict get $d [list $ri $net]]
        }
        lappend want [list $net [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]]
    }
    set cpitch 160
    foreach w [lsort -real -index 1 $want] {
        lassign $w net xm
        set s0 [expr {int(round($xm / $cpitch))}]
        for {set dd 0} {1} {incr dd} {
            set hit ""
            foreach s [list [expr {$s0 + $dd}] [expr {$s0 - $dd}]] {
                if {![dict exists $usedx $s]} {set hit $s; break}
            }
            if {$hit ne ""} break
        }
        dict set usedx $hit $net
        dict set cols $net [expr {$hit * $cpitch}]
    }
    # ---- per row: tracks (left-edge), vertical layout
    set ybase 0
    set prevkind ""
    set gapr 280   ;# 1.4 um between ring outer edges of adjacent rows
    set sp [dict get $cc_geo ringspace]
    set rowsdone {}
    set devs {}
    set ri 0
    set ndum 0
    set portdone {}
    set colanch {}
    foreach rw $RW {
        set fl [dict get $rw fingers]
        set rail [dict get $rw rail]
        set isp [dict get $rw isp]
        # intervals
        set sdiv {}; set giv {}
        foreach kind {sd g} {
            set d [expr {$kind eq "sd" ? $sdx : $gx}]
            foreach k [dict keys $d] {
                if {[lindex $k 0] != $ri} continue
                set net [lindex $k 1]
                set xs [dict get $d $k]
                if {[dict exists $cols $net]} {lappend xs [dict get $cols $net]}
                set lo [expr {[tcl::mathfunc::min {*}$xs] - 50}]
                set hi [expr {[tcl::mathfunc::max {*}$xs] + 50}]
                set pe [expr {int(round($portext * 200))}]
                if {$net in $plist && $hi - $lo < $pe} {
                    set m [expr {($lo + $hi) / 2}]
                    set lo [expr {$m - $pe/2}]; set hi [expr {$lo + $pe}]
                }
                if {$kind eq "sd"} {lappend sdiv [list $net $lo $hi]} else {lappend giv [list $net $lo $hi]}
            }
        }
        # the rail track spans the whole row (to the ring at both sides): track 0
        set fx0 [expr {[dict get [lindex $fl 0] x] - [dict get [lindex $fl 0] h] - 58}]
        set fx1 [expr {[dict get [lindex $fl end] x] + [dict get [lindex $fl end] h] + 58}]
        set xlo $fx0; set xhi $fx1
        foreach iv [concat $sdiv $giv] {
            set xlo [expr {min($xlo, [lindex $iv 1])}]; set xhi [expr {max($xhi, [lindex $iv 2])}]
        }
        set sdiv [lmap iv $sdiv {if {[lindex $iv 0] eq $rail} {list $rail $xlo $xhi} else {set iv}}]
        lassign [bk::_fr_pack $sdiv 90 $rail] sdt nsd
        lassign [bk::_fr_pack $giv 90] gt ng
        # vertical: channels centred on the row line y = 0 (row-local), finger origins at 0
        set rowbot 1e9; set padtop -1e9
        foreach f $fl {
            set pr [dict get $f proto]
            lassign [dict get $pr chan] - cy1 - cy2
            lassign [dict get $pr pc] - py1 - py2
            set rowbot [expr {min($rowbot, $cy1)}]
            set padtop [expr {max($padtop, $py2 + 6)}]
        }
        set sdy {}
        for {set k 0} {$k < $nsd} {incr k} {lappend sdy [expr {$rowbot - $clr - $trackw/2 - $k*$trackp}]}
        set gy {}
        for {set k 0} {$k < max($ng,1)} {incr k} {lappend gy [expr {$padtop + $clr + $trackw/2 + $k*$trackp}]}
        set ybot [expr {[lindex $sdy end] - $trackw/2}]
        set ytop [expr {[lindex $gy end] + $trackw/2}]
        # ring band (internal): space + band
        set band [expr {int(round(([bk::_gr_band [expr {$isp ? "nwell" : "psub"}]] + $sp) * 200))}]
        # row offset: ring outer bottom at ybase
        set kind [expr {$isp ? "nwell" : "psub"}]
        if {$ri > 0 && $kind eq $prevkind} {
            # same ring kind and net as the row below: the two rings share their facing band
            # (this ring's bottom band drawn exactly on the lower ring's top band)
            set oy [expr {$prevtop - [bk::um2i [bk::_gr_band $kind]] + $band - $ybot}]
        } else {
            set oy [expr {$ybase + $band - $ybot}]
            set oy [expr {($oy + 1) / 2 * 2}]
        }
        set prevkind $kind
        # ---- fingers
        set i 0
        foreach f $fl {
            set pr [dict get $f proto]
            set x [dict get $f x]; set h [dict get $f h]
            lassign [dict get $pr bbox] bx1 by1
            lassign [dict get $pr chan] - dbot - dtop
            lassign [dict get $pr pc] px1 py1 px2 py2
            set pm [list [expr {$x+$px1-12}] [expr {$oy+$py1-6}] [expr {$x+$px2+12}] [expr {$oy+$py2+6}]]
            box values [expr {$x + $bx1}] [expr {$oy + $by1}] [expr {$x + $bx1}] [expr {$oy + $by1}]
            getcell [dict get $pr name]
            select clear
            set sx [list [expr {$x-$h-52}] [expr {$x-$h-6}]]
            set dx [list [expr {$x+$h+6}] [expr {$x+$h+52}]]
            set g [dict get $f g]; set s [dict get $f s]; set d [dict get $f d]
            if {[dict get $f dummy]} {
                set outer [expr {$i == 0 ? $sx : $dx}]
                bk::_cc_rect m1 [lindex $outer 0] [expr {$oy+$dtop}] [lindex $outer 1] [lindex $pm 3]
                set ex1 [expr {min([lindex $outer 0], [lindex $pm 0])}]
                set ex2 [expr {max([lindex $outer 1], [lindex $pm 2])}]
                bk::_cc_rect m1 $ex1 [lindex $pm 1] $ex2 [lindex $pm 3]
                lappend devs [list $d $g $s $rail [dict get $pr model] [dict get $f w] [dict get $f l]]
                bk::rec_add dummies [list name DUM$ndum device [dict get $pr model] \
                    bbox [lmap v [list [expr {$x-$h-58}] [expr {$oy+$dbot}] [expr {$x+$h+58}] [expr {$oy+$dtop}]] {bk::_cc_um $v}] tied $rail]
                incr ndum
            } else {
                set k [dict get $gt $g]
                set gyc [expr {$oy + [lindex $gy $k]}]
                bk::_cc_rect m1 [expr {$x - $vsz/2}] [lindex $pm 1] [expr {$x + $vsz/2}] [expr {$gyc + $vsz/2 + $ven}]
                bk::_cc_rect via1 [expr {$x - $vsz/2}] [expr {$gyc - $vsz/2}] [expr {$x + $vsz/2}] [expr {$gyc + $vsz/2}]
                lappend devs [list $d $g $s $rail [dict get $pr model] [dict get $f w] [dict get $f l]]
            }
            foreach strip [list $sx $dx] net [list $s $d] {
                set yc [expr {$oy + [lindex $sdy [dict get $sdt $net]]}]
                set c [expr {([lindex $strip 0] + [lindex $strip 1]) / 2}]
                bk::_cc_rect m1 [lindex $strip 0] [expr {$oy+$dbot}] [lindex $strip 1] [expr {$yc - $vsz/2 - $ven}]
                bk::_cc_rect m1 [expr {$c - $vsz/2}] [expr {$yc - $vsz/2 - $ven}] [expr {$c + $vsz/2}] [expr {$yc + $vsz/2 + $ven}]
                bk::_cc_rect via1 [expr {$c - $vsz/2}] [expr {$yc - $vsz/2}] [expr {$c + $vsz/2}] [expr {$yc + $vsz/2}]
            }
            incr i
        }
        # ---- tracks
        foreach {ivl tk ys} [list $sdiv $sdt $sdy $giv $gt $gy] {
            foreach iv $ivl {
                lassign $iv net lo hi
                set yc [expr {$oy + [lindex $ys [dict get $tk $net]]}]
                bk::_cc_rect m2 $lo [expr {$yc - $trackw/2}] $hi [expr {$yc + $trackw/2}]
                if {[dict exists $cols $net]} {dict lappend colanch $net $yc}
                if {$net in $plist && ![dict exists $portdone $net]} {
                    bk::pin $net metal2 [bk::_cc_um $lo] [bk::_cc_um [expr {$yc - $trackw/2}]] [bk::_cc_um $hi] [bk::_cc_um [expr {$yc + $trackw/2}]]
                    dict set portdone $net 1
                } elseif {$net ni $plist && ![dict exists $portdone $net]} {
                    bk::setbox [bk::_cc_um $lo] [bk::_cc_um [expr {$yc - $trackw/2}]] [bk::_cc_um $hi] [bk::_cc_um [expr {$yc + $trackw/2}]]
                    label $net c metal2
                    dict set portdone $net 1
                }
            }
        }
        # ---- well, ring; rail track tied to the ring at both sides
        set bum [list [bk::_cc_um $xlo] [bk::_cc_um [expr {$oy + $ybot}]] [bk::_cc_um $xhi] [bk::_cc_um [expr {$oy + $ytop}]]]
        if {$isp} {
            lassign $bum x1 y1 x2 y2
            bk::_cc_rect nwell [bk::um2i [expr {$x1-$sp}]] [bk::um2i [expr {$y1-$sp}]] [bk::um2i [expr {$x2+$sp}]] [bk::um2i [expr {$y2+$sp}]]
        }
        set out [bk::guardring -box $bum kind [expr {$isp ? "nwell" : "psub"}] net $rail space $sp name ring$ri port 0]
        set bandi [bk::um2i [bk::_gr_band [expr {$isp ? "nwell" : "psub"}]]]
        set yr [expr {$oy + [lindex $sdy 0]}]
        set xl [expr {[bk::um2i [lindex $out 0]] + $bandi/2}]
        set xr [expr {[bk::um2i [lindex $out 2]] - $bandi/2}]
        bk::_cc_rect m2 [expr {$xl - $vsz/2 - 10}] [expr {$yr - $trackw/2}] [expr {$xr + $vsz/2 + 10}] [expr {$yr + $trackw/2}]
        foreach xc [list $xl $xr] {
            bk::_cc_rect via1 [expr {$xc - $vsz/2}] [expr {$yr - $vsz/2}] [expr {$xc + $vsz/2}] [expr {$yr + $vsz/2}]
        }
        set prevtop [bk::um2i [lindex $out 3]]
        set ybase [expr {$prevtop + $gapr}]
        incr ri
    }
    # ---- metal3 columns
    dict for {net x} $cols {
        set ys [lsort -integer [dict get $colanch $net]]
        bk::_cc_rect m3 [expr {$x - 35}] [expr {[lindex $ys 0] - $trackw/2 - 30}] [expr {$x + 35}] [expr {[lindex $ys end] + $trackw/2 + 30}]
        foreach y $ys {
            bk::_cc_rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        }
    }
    puts "bk::fetrows: $cell [llength $R] rows, [llength $devs] fingers ($ndum dummies), [dict size $cols] joined nets"
    set lines {}
    set i 0
    foreach dv $devs {
        lassign $dv d g s b model w l
        lappend lines "XM$i $d $g $s $b $model w=$w l=$l"
        incr i
    }
    set pins [lmap n $plist {if {[dict exists $portdone $n]} {set n} else continue}]
    bk::finish $cell ".subckt $cell [join $pins]\n[join $lines \n]\n.ends"
}
