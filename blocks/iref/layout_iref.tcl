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
source [file join $_root flow pdk.tcl]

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
    # 2. nets: net -> taps
    set instmap {}
    set nets {}
    set byinst {}
    foreach c $iref::cells {
        set inst [dict get $c inst]
        dict set byinst $inst $c
        dict for {port net} [dict get $c map] {
            dict set instmap $inst $port $net
            dict lappend nets $net [list $inst $port]
        }
    }
    foreach p $iref::pins {if {![dict exists $nets $p]} {error "layout_iref: pin $p has no port in the plan"}}
    # every plan cell in exactly one row or the ladder column
    set side [lmap c $iref::cells {if {[dict get $c gen] eq "ladder"} {dict get $c inst} else continue}]
    set ch [bk::pl_channels layout_iref $iref::cells $iref::rows $side $nets $iref::pins]
    set iref::rows [dict get $ch rows]
    foreach k {nch chof chnets sz} {set $k [dict get $ch $k]}
    # 3. placement and channels, bottom to top
    bk::pl_reset
    bk::begin iref block {}
    set y 0.0
    set xmax 0.0
    set tracks {}
    set pinsdone {}
    for {set c 0} {$c < $nch} {incr c} {
        set below [lindex $iref::rows [expr {2*$c}]]
        set above [lindex $iref::rows [expr {2*$c+1}]]
        set x 0.0; set ytop $y
        foreach i $below {
            set bb [bk::pl_inst [dict get $byinst $i cell] $i $x $y N]
            set x [expr {[lindex $bb 2] + $iref::gap}]
            set ytop [expr {max($ytop, [lindex $bb 3])}]
        }
        set xmax [expr {max($xmax,$x)}]
        set nl [lindex $chnets $c]
        set ybase [bk::gsnap [expr {$ytop + 2.0}]]
        set yB [bk::gsnap [expr {$ybase + ([llength $nl]-1)*$iref::pitch + 2.0}]]
        set x 0.0; set ytop2 $yB
        foreach i $above {
            set bb [bk::pl_inst [dict get $byinst $i cell] $i $x $yB N]
            set x [expr {[lindex $bb 2] + $iref::gap}]
            set ytop2 [expr {max($ytop2, [lindex $bb 3])}]
        }
        set xmax [expr {max($xmax,$x)}]
        if {$c == 0} {
            # ladder column right of the rows, bottoms at the first row's
            set x [expr {$xmax + 0.0}]
            foreach i $side {
                set bb [bk::pl_inst [dict get $byinst $i cell] $i $x 0.0 N]
                set x [expr {[lindex $bb 2] + $iref::gap}]
            }
        }
        set pins [lmap p $iref::pins {if {$p in $pinsdone} continue; set p}]
        set res [bk::pl_channel $nl $ybase $iref::pitch $pins]
        dict for {net v} $res {
            dict lappend tracks $net [list [dict get $v y] [lindex [lsort -real [dict get $v xs]] 0]]
            if {$net in $iref::pins && $net ni $pinsdone} {lappend pinsdone $net}
        }
        set y [bk::gsnap [expr {$ytop2 + $iref::gap}]]
    }
    # spines: a net on tracks of several channels gets a metal4 column left of the rows
    set k 0
    dict for {net tl} $tracks {
        if {[llength $tl] < 2} continue
        set xs [bk::gsnap [expr {-3.0 - $k*1.0}]]
        incr k
        set ys {}
        foreach t $tl {
            lassign $t yt x0
            bk::pl_wire m3 0.3 $xs $yt $x0 $yt
            bk::pl_via m3 m4 $xs $yt
            lappend ys $yt
        }
        set ys [lsort -real $ys]
        bk::pl_wire m4 0.3 $xs [lindex $ys 0] $xs [lindex $ys end]
    }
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
