# Layout of the ladder distributor (blocks/ladder) from kit primitives: the whole distributor,
# cell ladder_n<N> (-part full), or one part of it (see blocks/ladder/layout_plan.tcl):
# core (ladder_n<N>_core, the default: ladders, taps, cascodes, masters; read by layout_pex.tcl), inp (ladder_n<N>_inp: input mirror and
# lvt cascodes), trim (ladder_n<N>_trim: inp + trim DAC + decoder, blocks/ladder/layout_trim.tcl).
#
#   tclsh blocks/ladder/layout_ladder.tcl ?-N 1|2|3? ?-part full|core|inp|trim? ?OUTDIR?
#       (default OUTDIR build/ladder_lay/CELL)
#       runs itself in batch magic (kit/magicrc) on OUTDIR.tmpPID and renames it to OUTDIR only
#       on success; on failure prints the error and leaves OUTDIR untouched (exit 1).
#   inside magic: env LADDER_OUTDIR, LADDER_N (draws directly into LADDER_OUTDIR).
#
# Device groups, kit parameters and net map come from blocks/ladder/layout_plan.tcl, which reads
# them out of build/ladder/ladder_n<N>.spice. Output in OUTDIR:
#   CELL.mag + kit cells (CELL_*.mag, their .ref.spice/.rec.tcl) + gencell subcells
#   CELL.sch.spice   the part's devices cut out of the schematic (pins: the subckt pins it
#                    touches and the nets shared with the rest of the distributor; part full:
#                    every device, the subckt pins)
#   CELL.ref.spice   LVS reference: CELL.sch.spice plus the dummies the kit cells add
#   CELL.rec.tcl     structure record: every ring and dummy of the kit cells in CELL coordinates
#   CELL_area.data   `area<TAB>layout<TAB>mm2<TAB>pex` and the bounding box
set _here [file normalize [file dirname [info script]]]
set _root [file normalize [file join $_here .. ..]]
source [file join $_root flow pdk.tcl]

if {[info commands ::magic::gencell] eq "" && [info commands gencell] eq ""} {
    # ---------------- tclsh wrapper ----------------
    set N 1
    set part core
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            -N {set argv [lassign $argv - N]}
            -part {set argv [lassign $argv - part]}
            default {puts stderr "layout_ladder: unknown option [lindex $argv 0]: legal -N, -part"; exit 2}
        }
    }
    if {$part ni {core inp trim full}} {puts stderr "layout_ladder: parameter part=$part out of range: legal core, inp, trim, full"; exit 1}
    if {![string is integer -strict $N] || $N < 1 || $N > 3} {
        puts stderr "layout_ladder: parameter N=$N out of range: legal 1..3"; exit 1
    }
    if {[llength $argv] > 1} {puts stderr "usage: tclsh blocks/ladder/layout_ladder.tcl ?-N 1|2|3? ?OUTDIR?"; exit 2}
    set cell [expr {$part eq "full" ? "ladder_n$N" : "ladder_n${N}_$part"}]
    set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $_root build ladder_lay $cell]}]]
    if {[string first [file join $_root build]/ $out/] != 0} {
        puts stderr "layout_ladder: parameter OUTDIR=$out out of range: legal a directory under [file join $_root build]"
        exit 1
    }
    # the schematic the plan reads (written by the schematic generator when missing)
    if {![file exists [file join $_root build ladder ladder_n$N.spice]]} {
        if {[catch {exec tclsh [file join $_root blocks ladder gen_ladder_netlist.tcl] 2>@1} m]} {
            puts stderr "layout_ladder: gen_ladder_netlist.tcl failed: $m"; exit 1
        }
    }
    set tmp $out.tmp[pid]
    file delete -force $tmp; file mkdir $tmp
    set t0 [clock milliseconds]
    set env(LADDER_OUTDIR) $tmp
    set env(LADDER_N) $N
    set env(LADDER_PART) $part
    catch {exec magic -dnull -noconsole -rcfile [file join $_root kit magicrc] [info script] < /dev/null > [file join $tmp layout.log] 2>@1}
    if {![file exists [file join $tmp _ok]]} {
        set msg "magic ended without result"
        if {[file exists [file join $tmp _err]]} {set fh [open [file join $tmp _err]]; set msg [string trim [read $fh]]; close $fh}
        if {[info exists env(BK_DEBUG)]} {catch {puts stderr [exec tail -30 [file join $tmp layout.log]]}}
        file delete -force $tmp
        puts stderr "layout_ladder: $msg"
        exit 1
    }
    file delete [file join $tmp _ok]
    file delete -force $out
    file rename $tmp $out
    set fh [open [file join $out ${cell}_area.data]]; set a [string trim [read $fh]]; close $fh
    puts "layout_ladder: $cell -> $out ([expr {([clock milliseconds]-$t0)/1000.0}] s); $a"
    exit 0
}

# ---------------- inside magic ----------------
set _out [expr {[info exists env(LADDER_OUTDIR)] ? $env(LADDER_OUTDIR) : [file join $_root build ladder_lay ladder_n1_core]}]
set _out [file normalize $_out]
file mkdir $_out
file delete -force [file join $_out _ok] [file join $_out _err]
set _rc [catch {
    source [file join $_root kit kit.tcl]
    source [file join $_root kit place.tcl]
    source [file join $_here layout_plan.tcl]
    set bk::outdir $_out
    set CELL $lad::cell
    set sch [file join $_out $CELL.sch.spice]
    set lad::pins [lad::core_sch $sch]

    # 1. kit cells
    foreach c $lad::cells {
        set g [dict get $c gen]
        bk::$g [dict get $c cell] {*}[dict get $c params]
    }
    # 2. nets: net -> taps
    set instmap {}
    set nets {}
    set byinst {}
    foreach c $lad::cells {
        set inst [dict get $c inst]
        dict set byinst $inst $c
        dict for {port net} [dict get $c map] {
            dict set instmap $inst $port $net
            dict lappend nets $net [list $inst $port]
        }
    }
    foreach p $lad::pins {if {![dict exists $nets $p]} {error "layout_ladder: pin $p has no port in the plan"}}
    # every plan cell in exactly one row or the ladder column
    set inrows [concat {*}$lad::rows]
    # a ladder cell not in a row stands in a side column (below the rows, right of the first two)
    set side [lmap c $lad::cells {if {[dict get $c gen] eq "ladder" && [dict get $c inst] ni $inrows} {dict get $c inst} else continue}]
    set ch [bk::pl_channels layout_ladder $lad::cells $lad::rows $side $nets $lad::pins]
    set lad::rows [dict get $ch rows]
    foreach k {nch chof chnets sz} {set $k [dict get $ch $k]}
    # 3. placement and channels, bottom to top
    bk::pl_reset
    bk::begin $CELL block {}
    set y 0.0
    set xmax 0.0
    set tracks {}
    set pinsdone {}
    for {set c 0} {$c < $nch} {incr c} {
        set below [lindex $lad::rows [expr {2*$c}]]
        set above [lindex $lad::rows [expr {2*$c+1}]]
        set x 0.0; set ytop $y
        foreach i $below {
            set bb [bk::pl_inst [dict get $byinst $i cell] $i $x $y N]
            set x [expr {[lindex $bb 2] + $lad::gap}]
            set ytop [expr {max($ytop, [lindex $bb 3])}]
        }
        set xmax [expr {max($xmax,$x)}]
        set nl [lindex $chnets $c]
        set ybase [bk::gsnap [expr {$ytop + 2.0}]]
        set yB [bk::gsnap [expr {$ybase + ([llength $nl]-1)*$lad::pitch + 2.0}]]
        set x 0.0; set ytop2 $yB
        foreach i $above {
            set bb [bk::pl_inst [dict get $byinst $i cell] $i $x $yB N]
            set x [expr {[lindex $bb 2] + $lad::gap}]
            set ytop2 [expr {max($ytop2, [lindex $bb 3])}]
        }
        set xmax [expr {max($xmax,$x)}]
        if {$c == 0} {
            # ladder cell below the rows, right of the first two: its port columns run up to
            # channel 0 beside row 0, and no channel track crosses it
            set x [expr {$xmax + 0.0}]
            foreach i $side {
                set hh [lindex [dict get $sz $i] 1]
                set bb [bk::pl_inst [dict get $byinst $i cell] $i $x [bk::gsnap [expr {-$hh - $lad::gap}]] N]
                set x [expr {[lindex $bb 2] + $lad::gap}]
            }
        }
        set pins [lmap p $lad::pins {if {$p in $pinsdone} continue; set p}]
        set res [bk::pl_channel $nl $ybase $lad::pitch $pins]
        dict for {net v} $res {
            dict lappend tracks $net [list [dict get $v y] [lindex [lsort -real [dict get $v xs]] 0]]
            if {$net in $lad::pins && $net ni $pinsdone} {lappend pinsdone $net}
        }
        set y [bk::gsnap [expr {$ytop2 + $lad::gap}]]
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
    # pin tracks run out left of the spines (room for the parent's columns on them: a pin met by a
    # single port inside the block would otherwise have a 2 um stub only)
    set xpl [bk::gsnap [expr {-3.0 - $k*1.0 - 2.0}]]
    dict for {net tl} $tracks {
        if {$net ni $lad::pins} continue
        foreach t $tl {
            lassign $t yt x0
            bk::pl_wire m3 0.3 $xpl $yt $x0 $yt
        }
    }
    # unrouted one-port nets still get their name in the block (a label on a copy of the port's metal)
    dict for {net taps} $nets {
        if {$net in $lad::pins || [llength $taps] > 1} continue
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
    bk::rec_set instances [lmap c $lad::cells {list [dict get $c inst] [dict get $c cell] [bk::pl_bbox [dict get $c inst]]}]
    set ref [lad::lvs_ref $sch $instmap]
    bk::finish $CELL $ref
    lassign [bk::cell_bbox] x1 y1 x2 y2
    set area [expr {($x2-$x1)*($y2-$y1)}]
    set fh [open [file join $_out ${CELL}_area.data] w]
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
