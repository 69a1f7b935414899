# Placement plan of the ladder distributor core (read by blocks/ladder/layout_ladder.tcl inside
# magic), derived from the generated schematic build/ladder/ladder_n<N>.spice
# (blocks/ladder/gen_ladder_netlist.tcl): no device size or net is typed here.
#
# Scope: part core (default, cell ladder_n<N>_core) = the analog core = ladders A and B (XRA*, XRB*), the 16 tap devices
# (XMT*), their 16 cascodes (XMC*) and the two bottom masters (XMM*). The trim DAC, its switches,
# the thermometer decoder and the input pfets are NOT drawn yet: the nets the core shares with
# them (and the subckt pins the core touches) become the pins of cell ladder_n<N>_core, and the
# LVS reference is the core's devices cut out of the schematic (lad::core_sch).
# Part inp (env LADDER_PART=inp, cell ladder_n<N>_inp): the first piece of the trim cell: input nfet
# mirror XNI/XNO, its lvt cascodes XNIC/XNOC and the pfet lvt cascodes XPDC/XPCA/XPCB (see the
# end of this file). Part trim (cell ladder_n<N>_trim): inp plus the DAC units (XPD, XPBA/B,
# XPUA/Bk), the switches XPSA/Bk and the decoder (blocks/ladder/layout_trim.tcl, bk::fetrows).
# Part full (cell ladder_n<N>, layout_ladder.tcl -part full): core + trim, every device of the
# schematic; its LVS reference is the schematic's ladder_n<N> subckt plus the kit dummies.
#
# Kit cells (one per matched group):
#   ladder  one bk::ladder cell, A and B interleaved ABBA in serpentine rows, the segment unit
#           counts = schematic segment length / unit length (header "ladder unit ... l=<lu>").
#   tap k   bk::pair 2x2 common centroid of XMTAk / XMTBk (W*m from the schematic in an even
#           number of fingers of <= 7.5 um: nf 8 of 7.5 at W 60; see lad::fit).
#   casc    bk::mirror nfet_lvt per cascode (two branches on the one drain: netgen merges them).
#   master  bk::pair interdigitated XMMA / XMMB (W*m in fingers of <= 15 um: nf 16 at 60 x 4).
namespace eval lad {
    variable gap 3.0
    variable pitch 0.8
    variable N 1
    if {[info exists ::env(LADDER_N)]} {set N $::env(LADDER_N)}
    if {![string is integer -strict $N] || $N < 1 || $N > 3} {
        error "layout_plan: parameter N=$N out of range: legal 1..3"
    }
    # part: core (ladders, taps, cascodes, masters) | inp (input nfet mirror XNI/XNO and its lvt
    # cascodes XNIC/XNOC at IIN; first piece of the trim cell, see lad::inp below)
    variable part core
    if {[info exists ::env(LADDER_PART)]} {set part $::env(LADDER_PART)}
    if {$part ni {core inp trim full}} {error "layout_plan: parameter part=$part out of range: legal core, inp, trim, full"}
    variable cell [expr {$part eq "full" ? "ladder_n$N" : "ladder_n${N}_$part"}]
    variable sch [file join $bk::root build ladder ladder_n$N.spice]
    if {[info exists ::env(LADDER_SCH)]} {set sch [file normalize $::env(LADDER_SCH)]}
    variable full ladder_n$N
    variable fingerw 15.0   ;# finger width of cascodes and masters (one row of fingers)
    variable tapw 7.5       ;# finger width of the tap devices (2x2 common centroid: two rows; at
                            ;# 15 um fingers the array centre is > 15 um from the ring, LU.2)
    variable ladw 170.0     ;# target width of the ladder cell (um): rows = ceil(units x pitch / ladw)

    # --- netlist reading ---------------------------------------------------------------------
    proc readsch {sch name} {
        if {![file exists $sch]} {error "layout_plan: no schematic $sch (run tclsh blocks/ladder/gen_ladder_netlist.tcl)"}
        set fh [open $sch]; set t [read $fh]; close $fh
        set t [string map {"\n+" " "} $t]
        set lines [split $t \n]
        set i [lsearch -regexp $lines "(?i)^\\.subckt\\s+$name\\s"]
        if {$i < 0} {error "layout_plan: no .subckt $name in $sch"}
        set pins [lrange [lindex $lines $i] 2 end]
        set devs {}
        foreach line [lrange $lines [expr {$i+1}] end] {
            set line [string trim $line]
            if {[string match -nocase .ends* $line]} break
            if {$line eq "" || [string match {\**} $line]} continue
            set w [regexp -all -inline {\S+} $line]
            set mi [lsearch -glob $w sky130_fd_pr__*]
            if {$mi < 0} {error "layout_plan: device line without a sky130_fd_pr model: $line"}
            set props {}
            foreach kv [lrange $w [expr {$mi+1}] end] {
                if {[regexp {^([A-Za-z]+)=(\S+)$} $kv - k v]} {dict set props [string tolower $k] $v}
            }
            dict set devs [lindex $w 0] [dict create nodes [lrange $w 1 [expr {$mi-1}]] model [lindex $w $mi] props $props line $line]
        }
        # unit length of the ladder (header comment)
        if {![regexp {ladder unit res_xhigh_po w=([0-9.]+) l=([0-9.]+)} $t - uw ul]} {
            error "layout_plan: no 'ladder unit res_xhigh_po w=.. l=..' header in $sch"
        }
        return [list pins $pins devs $devs uw $uw ul $ul text $t]
    }
    proc dev {d name} {
        if {![dict exists $d devs $name]} {error "layout_plan: schematic has no device $name"}
        return [dict get $d devs $name]
    }
    proc prop {dv k {def ""}} {
        if {[dict exists $dv props $k]} {return [dict get $dv props $k]}
        if {$def ne ""} {return $def}
        error "layout_plan: device [dict get $dv line] has no $k="
    }
    proc isint {x} {expr {abs($x - round($x)) < 1e-6}}

    variable S [readsch $sch $full]
    variable taps {}
    variable cells {}
    variable coredevs {}
    # --- ladders ---------------------------------------------------------------------------------
    set segs {}; set taps {}
    foreach L {A B} {
        set j 0; set u {}; set tn {}
        while {[dict exists $S devs XR$L$j]} {
            set dv [dev $S XR$L$j]
            lassign [dict get $dv nodes] hi lo sub
            if {$j == 0} {lappend tn $lo}
            lappend tn $hi
            set n [expr {[prop $dv l] / [dict get $S ul]}]
            if {![isint $n]} {error "layout_plan: XR$L$j l=[prop $dv l] is not a whole number of [dict get $S ul] um units"}
            lappend u [expr {int(round($n))}]
            lappend coredevs XR$L$j
            incr j
        }
        if {$j == 0} {error "layout_plan: no ladder resistors XR${L}0.. in the schematic"}
        dict set segs $L $u; dict set taps $L $tn
    }
    if {[dict get $segs A] ne [dict get $segs B]} {error "layout_plan: ladders A and B differ: [dict get $segs A] / [dict get $segs B]"}
    set map {}
    foreach L {A B} {
        set j 0
        foreach n [dict get $taps $L] {lappend map T$L$j $n; incr j}
    }
    lappend map VSS $sub
    set M [tcl::mathop::+ {*}[dict get $segs A]]
    variable rowsR [expr {max(1, min(32, int(ceil(2.0*$M*([dict get $S uw] + 0.48) / $ladw))))}]
    variable ntap [llength [dict get $taps A]]
    lappend cells [list inst Xlad cell ${cell}_lad gen ladder \
        params [list units [dict get $segs A] w [dict get $S uw] l [dict get $S ul] interleave 1 rows $rowsR tapext 1.5 ndummy 1 subnet VSS dummynet VSS] \
        map $map note "ladders A, B: [dict get $segs A] units of l=[dict get $S ul]"]
    # --- tap devices and cascodes ---------------------------------------------------------------
    # fit W into nf fingers of width <= WMAX (nf a multiple of STEP, finger width on the 0.005 um
    # grid): the device sizes come from the schematic generator only, so a changed tap W (e.g. for
    # mismatch) needs no edit here. Returns {nf fw}.
    proc fit {W wmax {step 1}} {
        set nf [expr {int(ceil($W / $wmax - 1e-9))}]
        if {$nf < 1} {set nf 1}
        if {$nf % $step} {set nf [expr {$nf + $step - $nf % $step}]}
        for {} {$nf <= 64} {incr nf $step} {
            set fw [expr {double($W) / $nf}]
            if {abs($fw*200 - round($fw*200)) < 1e-6 && $fw >= 0.42} {return [list $nf [bk::gsnap $fw]]}
        }
        error "layout_plan: W=$W cannot be cut into <= 64 fingers of <= $wmax um on the 0.005 um grid"
    }
    for {set k 0} {$k < $ntap} {incr k} {
        set a [dev $S XMTA$k]; set b [dev $S XMTB$k]
        foreach key {w l} {if {[prop $a $key] != [prop $b $key]} {error "layout_plan: XMTA$k / XMTB$k differ in $key"}}
        lassign [fit [expr {[prop $a w] * [prop $a m 1]}] $tapw 2] nf tfw
        if {$nf > 16} {error "layout_plan: tap $k: W*m=[expr {[prop $a w] * [prop $a m 1]}] needs $nf fingers of <= $tapw um, bk::pair takes 16"}
        lassign [dict get $a nodes] dA gA sA bA
        lassign [dict get $b nodes] dB gB sB bB
        if {$sA ne $sB || $bA ne $bB} {error "layout_plan: XMTA$k / XMTB$k have different source or bulk"}
        lappend cells [list inst Xt$k cell ${cell}_t$k gen pair \
            params [list dev nfet w $tfw l [prop $a l] nf $nf pattern cc] \
            map [list DA $dA DB $dB GA $gA GB $gB S $sA B $bA] note "tap $k: XMTA$k / XMTB$k"]
        lappend coredevs XMTA$k XMTB$k
        foreach L {A B} {
            set c [dev $S XMC$L$k]
            if {![string match *nfet_01v8_lvt [dict get $c model]]} {error "layout_plan: XMC$L$k is not an nfet_01v8_lvt"}
            lassign [fit [expr {[prop $c w] * [prop $c m 1]}] $fingerw 2] nfc cfw
            lassign [dict get $c nodes] d g s bb
            lappend cells [list inst Xc$L$k cell ${cell}_c$L$k gen mirror \
                params [list dev nfet_lvt w $cfw l [prop $c l] nf 1 mult [expr {$nfc/2}],[expr {$nfc/2}] diode 0] \
                map [list D0 $d D1 $d G $g S $s B $bb] note "cascode XMC$L$k"]
            lappend coredevs XMC$L$k
        }
    }
    # --- junction-leakage compensation (schematic XLR, XLD, XLA<k>, XLB<k>; optional) ------------
    # replica XLR: bk::mirror nfet_lvt, its nf fingers (each an nf=1 gencell) split over two branches on the one
    # node (drain = source, gate VSS; the dummies on it too, as the schematic's junctions count them);
    # copies XLA0..7 / XLB0..7: one bk::mirror pfet per ladder, eight branches (no diode), each copy in two
    # fingers of W/2; pfet diode XLD: bk::mirror pfet, fingers of the copies' width in two equal branches (diode).
    variable lcomp [dict exists $S devs XLR]
    if {$lcomp} {
        set r [dev $S XLR]
        if {![string match *nfet_01v8_lvt [dict get $r model]]} {error "layout_plan: XLR is not an nfet_01v8_lvt"}
        lassign [dict get $r nodes] d g s bb
        if {$d ne $s} {error "layout_plan: XLR is not tied drain = source"}
        set mr [expr {[prop $r m 1] * [prop $r nf 1]}]
        set m0 [expr {($mr + 1) / 2}]; set m1 [expr {$mr - $m0}]
        if {$m1 < 1} {error "layout_plan: XLR needs m * nf >= 2"}
        lappend cells [list inst Xlr cell ${cell}_lr gen mirror \
            params [list dev nfet_lvt w [bk::gsnap [expr {[prop $r w] / [prop $r nf 1]}]] l [prop $r l] nf 1 mult $m0,$m1 diode 0] \
            map [list D0 $d D1 $d G $g S $s B $bb] note "leakage replica XLR"]
        lappend coredevs XLR
        set dd [dev $S XLD]
        lassign [dict get $dd nodes] d g s bb
        if {$d ne $g} {error "layout_plan: XLD is not diode-connected"}
        set c0 [dev $S XLA0]
        set pw [expr {[prop $c0 w] / 2.0}]
        set nd [expr {[prop $dd w] / $pw / 2.0}]
        if {![isint $nd]} {error "layout_plan: XLD W=[prop $dd w] is not an even number of $pw um fingers"}
        set nd [expr {int(round($nd))}]
        lappend cells [list inst Xld cell ${cell}_ld gen mirror \
            params [list dev pfet w $pw l [prop $dd l] nf 1 mult $nd,$nd diode 1] \
            map [list D1 $d G $g S $s B $bb] note "leakage pfet diode XLD"]
        lappend coredevs XLD
        set lk $d; set ls $s; set lb $bb
        foreach L {A B} {
            set map [list G $lk S $ls B $lb]
            set mu {}
            for {set k 0} {$k < $ntap} {incr k} {
                set c [dev $S XL$L$k]
                lassign [dict get $c nodes] d g s bb
                if {$g ne $lk || $s ne $ls || $bb ne $lb || [prop $c l] != [prop $dd l]} {error "layout_plan: XL$L$k does not match the diode XLD"}
                set n [expr {[prop $c w] / $pw}]
                if {![isint $n]} {error "layout_plan: XL$L$k W is not a multiple of $pw"}
                lappend mu [expr {int(round($n))}]
                lappend map D$k $d
                lappend coredevs XL$L$k
            }
            lappend cells [list inst Xl$L cell ${cell}_l[string tolower $L] gen mirror \
                params [list dev pfet w $pw l [prop $dd l] nf 1 mult [join $mu ,] diode 0] \
                map $map note "leakage copies XL${L}0..7"]
        }
    }
    # --- bottom masters ---------------------------------------------------------------------------
    set a [dev $S XMMA]; set b [dev $S XMMB]
    lassign [fit [expr {[prop $a w] * [prop $a m 1]}] $fingerw] nf mfw
    lassign [dict get $a nodes] dA gA sA bA
    lassign [dict get $b nodes] dB gB sB bB
    lappend cells [list inst Xm cell ${cell}_m gen pair \
        params [list dev nfet w $mfw l [prop $a l] nf $nf pattern inter] \
        map [list DA $dA DB $dB GA $gA GB $gB S $sA B $bA] note "masters XMMA / XMMB"]
    lappend coredevs XMMA XMMB

    # --- core reference cut out of the schematic ---------------------------------------------
    # Pins: subckt pins the core touches, plus every net shared with a device outside the core.
    proc core_sch {file} {
        variable S; variable coredevs; variable cell
        set in {}; set out {}
        dict for {n dv} [dict get $S devs] {
            foreach nd [dict get $dv nodes] {
                if {$n in $coredevs} {dict set in $nd 1} else {dict set out $nd 1}
            }
        }
        set pins {}
        foreach p [dict get $S pins] {if {[dict exists $in $p]} {lappend pins $p}}
        foreach nd [lsort -dictionary [dict keys $in]] {
            if {[dict exists $out $nd] && $nd ni $pins} {lappend pins $nd}
        }
        # the ladder tap nodes too (the benches probe the tap gates, e.g. v(x1.a_g7) - v(x1.a_g0),
        # and the extracted core must keep them as nodes of the parent)
        variable taps; variable part
        if {$part eq "core"} {foreach L {A B} {foreach nd [dict get $taps $L] {if {$nd ni $pins} {lappend pins $nd}}}}
        set txt "* ladder distributor core cut by blocks/ladder/layout_plan.tcl out of the schematic (devices [llength $coredevs])\n"
        append txt ".subckt $cell [join $pins { }]\n"
        foreach n $coredevs {
            set line [dict get [dict get $S devs $n] line]
            # the schematic names the plain res_xhigh_po with w=0.35; the extracted device is
            # the width-specific model (the LVS setup compares those by name)
            if {[regexp {sky130_fd_pr__res_xhigh_po\s+w=([0-9.]+)} $line - w]} {
                set suf [string map {. p} [format %.2f $w]]
                set line [regsub {sky130_fd_pr__res_xhigh_po\s+w=[0-9.]+} $line "sky130_fd_pr__res_xhigh_po_$suf"]
            }
            append txt $line \n
        }
        append txt ".ends\n"
        set fh [open $file.tmp w]; puts -nonewline $fh $txt; close $fh
        file rename -force $file.tmp $file
        return $pins
    }
    proc lvs_ref {sch instmap} {variable cell; return [bk::pl_lvsref $sch $cell $instmap]}

    # --- floor plan ---------------------------------------------------------------------------
    # Rows 2c / 2c+1 face channel c (below / above it); nets met in several channels get a metal4
    # spine left of the rows.
    variable rows {}
    set q [expr {($ntap + 3) / 4}]
    set tp {}; for {set k 0} {$k < $ntap} {incr k} {lappend tp Xt$k}
    set cs {}; for {set k 0} {$k < $ntap} {incr k} {lappend cs XcA$k XcB$k}
    # channel 0: taps 0,1 below, 2,3 above; channel 1: taps 4,5 below, 6,7 above; channel 2:
    # the cascodes below, the masters and the ladder cell above (its ports route down into it)
    # the copies beside the cascodes (the tap outputs' channel), replica and diode beside the masters
    set xl [expr {$lcomp ? {XlA XlB} : {}}]; set xr [expr {$lcomp ? {Xlr Xld} : {}}]
    lappend rows [lrange $tp 0 1] [lrange $tp 2 3] [lrange $tp 4 5] [lrange $tp 6 end] [concat $cs $xl] [list Xm {*}$xr Xlad]

    # --- part inp: input nfet mirror and its lvt cascodes (replaces the core plan) ----------------
    # XNI / XNO (same W/L, gate and source shared): one bk::mirror 1:1 (ABBA, no diode: the gate is
    # IIN, not the drain; two fingers of W/2 per device). XNIC / XNOC (lvt cascodes, different sources): one bk::mirror each, the
    # device in four fingers of W/4 on one drain (netgen merges them), like the core cascodes.
    if {$part in {inp trim full}} {
        if {$part ne "full"} {set cells {}; set coredevs {}; set rows {}}
        set a [dev $S XNI]; set b [dev $S XNO]
        foreach key {w l} {if {[prop $a $key] != [prop $b $key]} {error "layout_plan: XNI / XNO differ in $key"}}
        lassign [dict get $a nodes] dA gA sA bA
        lassign [dict get $b nodes] dB gB sB bB
        if {$gA ne $gB || $sA ne $sB || $bA ne $bB} {error "layout_plan: XNI / XNO do not share gate, source and bulk"}
        if {![string match *nfet_01v8 [dict get $a model]]} {error "layout_plan: XNI is not an nfet_01v8"}
        lappend cells [list inst Xni cell ${cell}_ni gen mirror \
            params [list dev nfet w [expr {[prop $a w]/2.0}] l [prop $a l] nf 2 mult 1,1 diode 0] \
            map [list D0 $dA D1 $dB G $gA S $sA B $bA] note "input mirror XNI / XNO"]
        lappend coredevs XNI XNO
        foreach {n i} {XNIC XcI XNOC XcO} {
            set c [dev $S $n]
            if {![string match *nfet_01v8_lvt [dict get $c model]]} {error "layout_plan: $n is not an nfet_01v8_lvt"}
            if {[prop $c m 1] != 1} {error "layout_plan: $n has m != 1"}
            lassign [dict get $c nodes] d g s bb
            lappend cells [list inst $i cell ${cell}_[string tolower $i] gen mirror \
                params [list dev nfet_lvt w [expr {[prop $c w]/4.0}] l [prop $c l] nf 2 mult 1,1 diode 0] \
                map [list D0 $d D1 $d G $g S $s B $bb] note "input cascode $n"]
            lappend coredevs $n
        }
        # pfet_01v8_lvt cascodes: XPDC (diode on the DAC diode, node pc), XPCA / XPCB (DAC outputs to
        # the ladder tops); one bk::mirror each, W in four fingers of W/4 on one drain
        foreach {n i} {XPDC XpD XPCA XpA XPCB XpB} {
            set c [dev $S $n]
            if {![string match *pfet_01v8_lvt [dict get $c model]]} {error "layout_plan: $n is not a pfet_01v8_lvt"}
            if {[prop $c m 1] != 1} {error "layout_plan: $n has m != 1"}
            lassign [dict get $c nodes] d g s bb
            lappend cells [list inst $i cell ${cell}_[string tolower $i] gen mirror \
                params [list dev pfet_lvt w [expr {[prop $c w]/4.0}] l [prop $c l] nf 2 mult 1,1 diode 0] \
                map [list D0 $d D1 $d G $g S $s B $bb] note "pfet cascode $n"]
            lappend coredevs $n
        }
        lappend rows {Xni XcI XcO} {XpD XpA XpB}
    }
    # --- parts trim / full: the trim DAC (bk::fetrows cell Xdac) and the decoder (bk::fetrows Xdec) ---
    if {$part in {trim full}} {source [file join [file dirname [info script]] layout_trim.tcl]}
    variable pins {}
}
