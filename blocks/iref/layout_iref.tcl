# Layout of the 1.8 V current reference (cell iref) from kit primitives.
#
#   tclsh blocks/iref/layout_iref.tcl ?OUTDIR?          (default build/iref)
#       runs itself in batch magic (kit/magicrc) on OUTDIR.tmpPID and renames it to OUTDIR only
#       on success; on failure prints the error and leaves OUTDIR untouched (exit 1).
#   magic -dnull -noconsole -rcfile kit/magicrc blocks/iref/layout_iref.tcl   (env IREF_OUTDIR)
#       draws directly into IREF_OUTDIR (default build/iref).
#
# The device groups, their kit generator parameters and the net each port lands on are in
# blocks/iref/layout_plan.tcl (read from the schematic blocks/iref/iref.spice by hand; the plan
# is checked against it by LVS). Output in OUTDIR:
#   iref.mag + kit cells (iref_*.mag, their .ref.spice/.rec.tcl) + gencell subcells
#   iref.ref.spice   LVS reference: subckt iref of blocks/iref/iref.spice, plus the dummy
#                    devices the kit cells add (they are not in the schematic), on their tie nets
#   iref.rec.tcl     structure record: every ring and dummy of the kit cells in iref coordinates
#   iref_area.data   `area<TAB>layout<TAB>mm2<TAB>pex` (informative, reference alone)
set _here [file normalize [file dirname [info script]]]
set _root [file normalize [file join $_here .. ..]]

if {[info commands ::magic::gencell] eq "" && [info commands gencell] eq ""} {
    # ---------------- tclsh wrapper ----------------
    if {[llength $argv] > 1} {puts stderr "usage: tclsh blocks/iref/layout_iref.tcl ?OUTDIR?"; exit 2}
    set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $_root build iref]}]]
    if {[string first [file join $_root build]/ $out/] != 0} {
        puts stderr "layout_iref: parameter OUTDIR=$out out of range: legal a directory under [file join $_root build]"
        exit 1
    }
    set tmp $out.tmp[pid]
    file delete -force $tmp; file mkdir $tmp
    set t0 [clock milliseconds]
    set env(IREF_OUTDIR) $tmp
    catch {exec magic -dnull -noconsole -rcfile [file join $_root kit magicrc] [info script] < /dev/null > [file join $tmp layout.log] 2>@1}
    if {![file exists [file join $tmp _ok]]} {
        set msg "magic ended without result"
        if {[file exists [file join $tmp _err]]} {set fh [open [file join $tmp _err]]; set msg [string trim [read $fh]]; close $fh}
        if {[info exists env(BK_DEBUG)]} {catch {puts stderr [exec tail -30 [file join $tmp layout.log]]}}
        file delete -force $tmp
        puts stderr "layout_iref: $msg"
        exit 1
    }
    file delete [file join $tmp _ok]
    file delete -force $out
    file rename $tmp $out
    set fh [open [file join $out iref_area.data]]; set a [string trim [read $fh]]; close $fh
    puts "layout_iref: iref -> $out ([expr {([clock milliseconds]-$t0)/1000.0}] s); $a"
    exit 0
}

# ---------------- inside magic ----------------
set _out [expr {[info exists env(IREF_OUTDIR)] ? $env(IREF_OUTDIR) : [file join $_root build iref]}]
set _out [file normalize $_out]
file mkdir $_out
file delete -force [file join $_out _ok] [file join $_out _err]
set _rc [catch {
    source [file join $_root kit kit.tcl]
    source [file join $_root kit place.tcl]
    source [file join $_here layout_plan.tcl]
    set bk::outdir $_out
    set sch [expr {[info exists env(IREF_SCH)] ? [file normalize $env(IREF_SCH)] : [file join $_here iref.spice]}]
    if {![file exists $sch]} {error "layout_iref: no schematic $sch"}

    # 1. kit cells
    foreach c $iref::cells {
        set g [dict get $c gen]
        bk::$g [dict get $c cell] {*}[dict get $c params]
    }
    # 2. placement: two rows around one routing channel. Tall cells (resistor ladders, pnp, MIM)
    #    go in the upper row, then cells from the end of the plan until the rows are about as
    #    wide; every row runs left to right with bottoms aligned.
    bk::pl_reset
    bk::begin iref block {}
    set sz {}
    foreach c $iref::cells {
        set cb [bk::_pl_cellbbox [dict get $c cell]]
        dict set sz [dict get $c inst] [list [expr {[lindex $cb 2]-[lindex $cb 0]}] [expr {[lindex $cb 3]-[lindex $cb 1]}]]
    }
    set rowA {}; set rowB {}; set wA 0; set wB 0
    foreach c $iref::cells {
        lassign [dict get $sz [dict get $c inst]] w h
        if {$h > 30} {lappend rowB $c; set wB [expr {$wB+$w+$iref::gap}]} else {lappend rowA $c; set wA [expr {$wA+$w+$iref::gap}]}
    }
    while {$wB < $wA && [llength $rowA] > 1} {
        set c [lindex $rowA end]
        lassign [dict get $sz [dict get $c inst]] w h
        if {$wB + $w + $iref::gap > $wA - $w - $iref::gap} break
        set rowA [lrange $rowA 0 end-1]; set rowB [linsert $rowB 0 $c]
        set wA [expr {$wA-$w-$iref::gap}]; set wB [expr {$wB+$w+$iref::gap}]
    }
    set ytop 0.0
    set x 0.0
    foreach c $rowA {
        set bb [bk::pl_inst [dict get $c cell] [dict get $c inst] $x 0 N]
        set x [expr {[lindex $bb 2] + $iref::gap}]
        set ytop [expr {max($ytop, [lindex $bb 3])}]
    }
    # 3. nets: net -> taps
    set instmap {}
    set nets {}
    foreach c $iref::cells {
        set inst [dict get $c inst]
        dict for {port net} [dict get $c map] {
            dict set instmap $inst $port $net
            dict lappend nets $net [list $inst $port]
        }
    }
    set nl {}
    foreach net $iref::pins {if {[dict exists $nets $net]} {lappend nl [list $net {*}[dict get $nets $net]]}}
    # a net with one port and no pin (an unused ladder tap) is left unrouted
    dict for {net taps} $nets {if {$net ni $iref::pins && [llength $taps] > 1} {lappend nl [list $net {*}$taps]}}
    foreach p $iref::pins {if {![dict exists $nets $p]} {error "layout_iref: pin $p has no port in the plan"}}
    set ybase [bk::gsnap [expr {$ytop + 2.0}]]
    set yB [bk::gsnap [expr {$ybase + [llength $nl]*1.0 + 2.0}]]
    set x 0.0
    foreach c $rowB {
        set bb [bk::pl_inst [dict get $c cell] [dict get $c inst] $x $yB N]
        set x [expr {[lindex $bb 2] + $iref::gap}]
    }
    bk::pl_channel $nl $ybase 1.0 $iref::pins
    # unrouted one-port nets still get their name in iref (a label on a copy of the port's metal)
    dict for {net taps} $nets {
        if {$net in $iref::pins || [llength $taps] > 1} continue
        lassign [lindex $taps 0] inst port
        lassign [bk::pl_port $inst $port] l x1 y1 x2 y2
        set ln [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $l]
        bk::rect $ln $x1 $y1 $x2 $y2
        label $net c $ln
    }
    # 4. records, reference netlist, save
    set r [bk::pl_rec $instmap]
    bk::rec_set rings [dict get $r rings]
    bk::rec_set dummies [dict get $r dummies]
    bk::rec_set instances [lmap c $iref::cells {list [dict get $c inst] [dict get $c cell] [bk::pl_bbox [dict get $c inst]]}]
    set ref [iref::lvs_ref $sch $instmap]
    bk::finish iref $ref
    lassign [bk::cell_bbox] x1 y1 x2 y2
    set area [expr {($x2-$x1)*($y2-$y1)}]
    set fh [open [file join $_out iref_area.data] w]
    puts $fh [format "area\tlayout\t%.6f\tpex" [expr {$area*1e-6}]]
    puts $fh [format "# bbox %.3f x %.3f um = %.1f um2" [expr {$x2-$x1}] [expr {$y2-$y1}] $area]
    close $fh
} _err]
if {$_rc} {
    set fh [open [file join $_out _err] w]; puts $fh $_err; close $fh
    puts stderr $::errorInfo
} else {
    set fh [open [file join $_out _ok] w]; close $fh
}
quit -noprompt
