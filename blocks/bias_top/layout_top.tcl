# Layout of the whole bias block (cell bias_top) from the blocks' own layout generators.
#
#   tclsh blocks/bias_top/layout_top.tcl ?OUTDIR?        (default build/bias_top/layout)
#
# 1. the top schematic: blocks/bias_top/gen_top.tcl -N 1 -out build/bias_top (bias_top.spice)
# 2. the sub-block layouts, each rebuilt now by its own script into OUTDIR.tmp/sub/<block>:
#      iref        tclsh blocks/iref/layout_iref.tcl DIR
#      latch_bank  magic ... blocks/latch/layout_latch.tcl   (env LATCH_OUTDIR=DIR)
#      ladder_n1   tclsh blocks/ladder/layout_ladder.tcl -N 1 -part full DIR
#    and every .mag of them copied into one directory (a name clash with different content stops)
# 3. in batch magic: the decap array (bk::mimarray bias_decap, VDD top plate, VSS bottom), the
#    blocks placed around one routing channel (iref and latch above it, ladder and decap below),
#    every connection routed by bt_channel (bk::pl_channel's scheme, metal4 columns from the block ports to one metal3
#    track per net), the pin tracks (VDD VSS D0..D4 WE A0..A7 B0..B7) run out to the left edge
#    where they are labelled, an outer psub guard ring on VSS around everything (VSS track tied to
#    it), iref.IREF tied to VDD as in the schematic.
# Output in OUTDIR (written on OUTDIR.tmpPID, renamed only on success):
#   bias_top.mag + every subcell, bias_top.ref.spice (LVS reference: the schematic's bias_top
#   subckt with the blocks' own LVS references, i.e. their schematics plus the kit dummies),
#   bias_top.rec.tcl (rings and dummies of every block, in top coordinates), bias_top_area.data
#   (`area<TAB>layout<TAB>mm2<TAB>sch`), layout.log. With no ladder layout generator the top is
#   built without the ladder and the script says so (LVS then fails, as it must).
set _here [file normalize [file dirname [info script]]]
set _root [file normalize [file join $_here .. ..]]
source [file join $_root flow pdk.tcl]

if {[info commands ::magic::gencell] eq "" && [info commands gencell] eq ""} {
    # ---------------- tclsh wrapper ----------------
    proc die {msg} {
        global tmp
        if {[info exists tmp]} {file delete -force $tmp}
        puts stderr "layout_top: $msg"; exit 1
    }
    proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
    if {[llength $argv] > 1} {puts stderr "usage: tclsh blocks/bias_top/layout_top.tcl ?OUTDIR?"; exit 2}
    set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $_root build bias_top layout]}]]
    if {[string first [file join $_root build]/ $out/] != 0} {
        puts stderr "layout_top: parameter OUTDIR=$out out of range: legal a directory under [file join $_root build]"
        exit 1
    }
    set t0 [clock milliseconds]
    set tmp $out.tmp[pid]
    file delete -force $tmp; file mkdir $tmp [file join $tmp sub]
    cd $_root
    # 1. schematic
    if {[catch {exec tclsh blocks/bias_top/gen_top.tcl -N 1 -out build/bias_top 2>@1} m]} {die "gen_top: $m"}
    # 2. sub-blocks
    # each through the build cache (flow/buildcache.tcl): a generator command already run on the same
    # sources in this CI run (by a suite or the fault runner) is copied, not rebuilt; the commands are
    # those of tests/faults/<block>.block and the block suites
    source [file join $_root flow buildcache.tcl]
    set sub [file join $tmp sub]
    lassign [::bc::build {tclsh blocks/iref/layout_iref.tcl @OUT@} [file join $sub iref] iref.mag] rc m
    if {$rc} {die "iref layout: $m"}
    lassign [::bc::build {LATCH_OUTDIR=@OUT@ magic -dnull -noconsole -rcfile kit/magicrc blocks/latch/layout_latch.tcl < /dev/null} [file join $sub latch] latch_bank.mag] rc m
    set fh [open [file join $tmp latch.log] w]; puts $fh $m; close $fh
    if {![file exists [file join $sub latch latch_bank.mag]]} {die "latch layout failed (see [file join $tmp latch.log]): [string trim [exec tail -3 [file join $tmp latch.log]]]"}
    set ladder_script [file join $_root blocks ladder layout_ladder.tcl]
    set have_ladder 0
    if {[file exists $ladder_script]} {
        # the ladder generator: tclsh SCRIPT -N 1 -part full OUTDIR writes ladder_n1.mag (the whole
        # distributor: core, input stage, trim DAC, decoder)
        lassign [::bc::build {tclsh blocks/ladder/layout_ladder.tcl -N 1 -part full @OUT@} [file join $sub ladder] ladder_n1.mag] rc m
        if {$rc} {die "ladder layout: $m"}
        if {[file exists [file join $sub ladder ladder_n1.mag]]} {
            set have_ladder 1
        } elseif {[file exists [file join $sub ladder ladder_n1_core.mag]]} {
            set have_ladder core
            puts "layout_top: WARNING the ladder layout is its analog core only (ladder_n1_core: no DAC, decoder, input mirror): placed and its VSS / tap pins routed, LVS must fail"
        } else {die "ladder layout: neither ladder_n1.mag nor ladder_n1_core.mag in [file join $sub ladder]"}
    } else {
        puts "layout_top: WARNING no ladder layout generator ($ladder_script): top built WITHOUT the ladder (LVS must fail)"
    }
    # one directory of cells
    set seen {}
    foreach d [glob -type d -directory $sub *] {
        foreach f [glob -nocomplain -directory $d *.mag *.ref.spice *.rec.tcl] {
            set n [file tail $f]
            set dst [file join $tmp $n]
            if {[file exists $dst]} {
                if {[readf $dst] ne [readf $f]} {die "cell file $n exists in two sub-blocks with different content ([dict get $seen $n], $d)"}
                continue
            }
            file copy $f $dst
            dict set seen $n $d
        }
    }
    # 3. assembly in magic
    set env(BT_OUTDIR) $tmp
    set env(BT_LADDER) $have_ladder
    catch {exec magic -dnull -noconsole -rcfile [file join $_root kit magicrc] [info script] < /dev/null > [file join $tmp layout.log] 2>@1}
    if {![file exists [file join $tmp _ok]]} {
        set msg "magic ended without result"
        if {[file exists [file join $tmp _err]]} {set msg [string trim [readf [file join $tmp _err]]]}
        catch {puts stderr [exec tail -20 [file join $tmp layout.log]]}
        die $msg
    }
    file delete [file join $tmp _ok]
    # bk::finish's `writeall force` re-saved the blocks' cells from this Magic run at magscale 1
    # (rounding half-grid shapes: DRC errors); put the blocks' own files back
    dict for {n d} $seen {file copy -force [file join $d $n] [file join $tmp $n]}
    file delete -force $out
    file rename $tmp $out
    set a [string trim [readf [file join $out bias_top_area.data]]]
    puts "layout_top: bias_top -> $out ([expr {([clock milliseconds]-$t0)/1000.0}] s), ladder [dict get {1 included core {CORE ONLY} 0 MISSING} $have_ladder]; $a"
    exit 0
}

# ---------------- inside magic ----------------
# Channel router for the blocks below the channel (after bk::pl_channel, with one more rule):
# every tap gets a metal4 column from its port up or down to its net's metal3 track (one per net, NETS
# order, pitch 1 um from YBASE). The column x is searched on the port's own strip (bk::pl_tap) and
# must keep: 1 um from columns of other nets, its pads clear of the block's other-net metal2
# (0.35) and metal3 (0.56), its metal4 clear of the block's metal4, and - unlike pl_channel - its
# via pads clear of every via of the block (0.5 um; a half-overlapping pair of via1 cuts from two
# cells merges into one over-long cut in the GDS: KLayout via.1a_b). Returns net -> {y xs}.
proc bt_channel {nets ybase} {
    set res {}; set used {}; set k 0
    foreach n $nets {
        set net [lindex $n 0]
        set yt [bk::gsnap [expr {$ybase + $k*1.0}]]; incr k
        set xs {}
        foreach t [lrange $n 1 end] {
            lassign $t inst port
            lassign [bk::pl_tap $inst $port] l y lo hi own
            set bb [bk::pl_bbox $inst]
            set obs {}
            foreach g {m2 m3 m4} {
                set o [expr {[dict exists $own $g] ? [dict get $own $g] : {}}]
                dict set obs $g [lmap r [bk::_pl_grp $inst $g] {if {$r in $o} continue; set r}]
            }
            set vias {}
            foreach r [bt_vias $inst [dict get {m1 {via1 via2 via3} m2 {via2 via3} m3 via3 m4 {}} $l]] {lappend vias $r}
            set a [expr {$lo + 0.25}]; set b [expr {$hi - 0.25}]
            if {$b < $a} {set a [expr {($lo+$hi)/2.0}]; set b $a}
            set best ""
            for {set x [bk::gsnap $a]} {$x <= $b + 1e-9} {set x [bk::gsnap [expr {$x + 0.05}]]} {
                set ok 1
                foreach u $used {
                    lassign $u ux unet
                    if {$unet ne $net && abs($ux-$x) < 1.0} {set ok 0; break}
                    if {$unet eq $net && abs($ux-$x) < 1.0 && abs($ux-$x) > 1e-6} {set ok 0; break}
                }
                if {!$ok} continue
                foreach r [dict get $obs m3] {if {[bk::_pl_hit $r [expr {$x-0.56}] [expr {$y-0.56}] [expr {$x+0.56}] [expr {$y+0.56}]]} {set ok 0; break}}
                if {!$ok} continue
                # the column runs to the block edge facing the channel
                if {$y < $ybase} {set c1 [expr {$y-0.56}]; set c2 [expr {[lindex $bb 3]+1}]} else {set c1 [expr {[lindex $bb 1]-1}]; set c2 [expr {$y+0.56}]}
                foreach r [dict get $obs m4] {if {[bk::_pl_hit $r [expr {$x-0.56}] $c1 [expr {$x+0.56}] $c2]} {set ok 0; break}}
                if {!$ok} continue
                if {$l in {m1 m2}} {
                    foreach r [dict get $obs m2] {if {[bk::_pl_hit $r [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]]} {set ok 0; break}}
                }
                if {!$ok} continue
                foreach r $vias {if {[bk::_pl_hit $r [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]]} {set ok 0; break}}
                if {!$ok} continue
                set best $x; break
            }
            if {$best eq ""} {error "layout_top: no free column for $inst/$port (net $net) on its strip x $lo..$hi"}
            lappend used [list $best $net]
            lappend xs $best
            bk::pl_route $l m3 {m3 m4} [list $best $y $best $yt]
        }
        set xs [lsort -real $xs]
        if {[llength $xs] > 1} {bk::pl_wire m3 0.3 [lindex $xs 0] $yt [lindex $xs end] $yt}
        bk::setbox [lindex $xs 0] [bk::gsnap [expr {$yt-0.15}]] [bk::gsnap [expr {[lindex $xs 0]+0.3}]] [bk::gsnap [expr {$yt+0.15}]]
        label $net c metal3
        dict set res $net [list y $yt xs $xs]
    }
    return $res
}
# via cuts painted in an instance's own cell (parent coordinates)
proc bt_vias {inst {layers {via1 via2 via3}}} {
    set shp [bk::_pl_shapes [dict get $bk::pl_tr($inst) cell]]
    set out {}
    foreach l $layers {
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
set _out [file normalize $env(BT_OUTDIR)]
set _ladder $env(BT_LADDER)
file delete -force [file join $_out _ok] [file join $_out _err]
cd $_out
set _rc [catch {
    source [file join $_root kit kit.tcl]
    source [file join $_root kit place.tcl]
    set bk::outdir $_out
    set gap 4.0        ;# clearance between a block and the channel / between blocks
    # decap array: VDD top plate (metal4), VSS bottom plate (metal3)
    bk::mimarray bias_decap rows 2 cols 2 w 10 l 10 top VDD bot VSS dummy 0
    # instances: name cell port->net map
    set insts {}
    # side: exit = above the channel, ports taken out on its left side; above / below = channel-routed
    lappend insts [list XREF iref exit {VDD VDD VSS VSS IREF VDD IPTAT iptat}]
    lappend insts [list XLAT latch_bank above {VDD VDD VSS VSS D0 D0 D1 D1 D2 D2 D3 D3 D4 D4 WE WE Q0 q0 Q1 q1 Q2 q2 Q3 q3 Q4 q4}]
    if {$_ladder eq "1"} {
        set m {VDD VDD VSS VSS IIN iptat D0 q0 D1 q1 D2 q2 D3 q3 D4 q4}
        foreach x {A B} {for {set k 0} {$k < 8} {incr k} {lappend m $x$k $x$k}}
        lappend insts [list XLAD ladder_n1 below $m]
    } elseif {$_ladder eq "core"} {
        set m {VSS VSS}
        foreach x {A B} {for {set k 0} {$k < 8} {incr k} {lappend m $x$k $x$k}}
        lappend insts [list XLAD ladder_n1_core below $m]
    }
    lappend insts [list XDEC bias_decap below {VDD VDD VSS VSS}]
    set pins {VDD VSS D0 D1 D2 D3 D4 WE}
    foreach x {A B} {for {set k 0} {$k < 8} {incr k} {lappend pins $x$k}}
    # nets in track order: supplies, block-to-block signals, then the pins
    set order [list VDD VSS iptat q0 q1 q2 q3 q4 D0 D1 D2 D3 D4 WE]
    foreach x {A B} {for {set k 0} {$k < 8} {incr k} {lappend order $x$k}}
    set nets {}
    foreach i $insts {
        lassign $i inst cell side map
        # iref (above the channel): its ports leave on its left side (routed below, not by
        # pl_channel: a metal4 column down from its mid-height channel meets its own columns)
        if {$side eq "exit"} continue
        dict for {port net} $map {dict lappend nets $net [list $inst $port]}
    }
    set nl {}
    foreach n $order {if {[dict exists $nets $n]} {lappend nl [list $n {*}[dict get $nets $n]]}}
    set ntr [llength $nl]

    bk::pl_reset
    bk::begin bias_top block {}
    # sizes
    set sz {}
    foreach i $insts {
        lassign $i inst cell
        set cb [bk::_pl_cellbbox $cell]
        dict set sz $inst [list [expr {[lindex $cb 2]-[lindex $cb 0]}] [expr {[lindex $cb 3]-[lindex $cb 1]}]]
    }
    # channel from y=0 up; "below" row tops at -gap, "above" row bottoms at channel top + gap
    set ybase 0.0
    set chtop [expr {$ybase + ($ntr-1)*1.0}]
    set xm 12.0   ;# left margin: the iref exit columns run down at x = 2, 3.5, 5, 6.5
    set x $xm
    foreach i $insts {
        lassign $i inst cell side
        if {$side ne "below"} continue
        lassign [dict get $sz $inst] w h
        bk::pl_inst $cell $inst $x [bk::gsnap [expr {$ybase - $gap - $h}]] N
        set x [bk::gsnap [expr {$x + $w + $gap}]]
    }
    set x $xm
    foreach i $insts {
        lassign $i inst cell side
        if {$side ni {exit above}} continue
        lassign [dict get $sz $inst] w h
        bk::pl_inst $cell $inst $x [bk::gsnap [expr {$chtop + $gap}]] N
        set x [bk::gsnap [expr {$x + $w + $gap}]]
    }
    set res [bt_channel $nl $ybase]
    # iref ports: metal3 from the port label (on its channel track) west out of the block to a
    # column left of everything, metal4 down to the net's track, the track extended to it
    set k 0
    foreach i $insts {
        lassign $i inst cell side map
        if {$side ne "exit"} continue
        dict for {port net} $map {
            lassign [bk::pl_port $inst $port] l x1 y1 x2 y2
            if {$l ne "m3"} {error "layout_top: port $inst/$port on $l, expected metal3 (iref channel track)"}
            set yc [bk::gsnap [expr {($y1+$y2)/2.0}]]
            set xc [bk::gsnap [expr {($x1+$x2)/2.0}]]
            set xcol [bk::gsnap [expr {2.0 + 1.5*$k}]]; incr k
            bk::pl_wire m3 0.3 $xcol $yc $xc $yc
            if {[dict exists $res $net]} {
                set yt [dict get $res $net y]
                bk::pl_route m3 m3 {m3 m4} [list $xcol $yc $xcol $yt]
                set xs [dict get $res $net xs]
                bk::pl_wire m3 0.3 $xcol $yt [lindex $xs 0] $yt
                dict set res $net xs [linsert $xs 0 $xcol]
            } else {
                # no other block on this net (ladder missing): a label on the stub
                bk::setbox $xcol [bk::gsnap [expr {$yc-0.15}]] [bk::gsnap [expr {$xcol+0.3}]] [bk::gsnap [expr {$yc+0.15}]]
                label $net c metal3
            }
        }
    }
    # core bbox (instances + channel), outer ring around it, pins out to the left edge
    lassign [bk::cell_bbox] cx1 cy1 cx2 cy2
    bk::guardring -box [list $cx1 $cy1 $cx2 $cy2] kind psub net VSS space 1.0 name ring
    set rg [lindex [dict get $bk::rec rings] end]
    lassign [dict get $rg bbox] rx1 ry1 rx2 ry2
    lassign [dict get $rg inner] ix1 iy1 ix2 iy2
    set xe [bk::gsnap [expr {$rx1 - 1.5}]]
    set xr [bk::gsnap [expr {($rx1 + $ix1)/2.0}]]
    foreach n $nl {
        set net [lindex $n 0]
        if {$net ni $pins} continue
        set yt [dict get $res $net y]
        set x0 [lindex [dict get $res $net xs] 0]
        bk::pl_wire m3 0.3 $xe $yt $x0 $yt
        bk::pl_pin $net m3 $xe [bk::gsnap [expr {$yt-0.15}]] [bk::gsnap [expr {$xe+0.3}]] [bk::gsnap [expr {$yt+0.15}]]
        if {$net eq "VSS"} {bk::pl_via m1 m3 $xr $yt}
    }
    # records: every ring and dummy of the blocks in top coordinates (nets of a block's own
    # internal nodes as INST.net, the extraction's name for them)
    foreach i $insts {
        lassign $i inst cell side map
        set rf [file join $_out $cell.rec.tcl]
        if {![file exists $rf]} continue
        set r [bk::read_rec $rf]
        foreach g [dict get $r rings] {
            dict set g name $inst/[dict get $g name]
            dict set g bbox [bk::_pl_xbox $inst [dict get $g bbox]]
            dict set g inner [bk::_pl_xbox $inst [dict get $g inner]]
            set nt [dict get $g net]
            dict set g net [expr {[dict exists $map $nt] ? [dict get $map $nt] : "$inst.$nt"}]
            bk::rec_add rings $g
        }
        foreach d [dict get $r dummies] {
            dict set d name $inst/[dict get $d name]
            dict set d bbox [bk::_pl_xbox $inst [dict get $d bbox]]
            set nt [dict get $d tied]
            dict set d tied [expr {[dict exists $map $nt] ? [dict get $map $nt] : "$inst.$nt"}]
            if {[dict exists $d free]} {
                dict set d free [lmap f [dict get $d free] {expr {[dict exists $map $f] ? [dict get $map $f] : "$inst.$f"}}]
            }
            bk::rec_add dummies $d
        }
    }
    bk::rec_set instances [lmap i $insts {list [lindex $i 0] [lindex $i 1] [bk::pl_bbox [lindex $i 0]]}]
    # LVS reference: the blocks' references + the schematic's bias_top subckt
    set sch [file join $_root build bias_top bias_top.spice]
    set fh [open $sch]; set st [read $fh]; close $fh
    if {![regexp {\.subckt bias_top .*?\n\.ends bias_top} $st topsub]} {error "layout_top: no .subckt bias_top in $sch"}
    set ref ""
    foreach i $insts {
        set c [lindex $i 1]
        set fh [open [file join $_out $c.ref.spice]]; append ref [read $fh] \n; close $fh
    }
    append ref $topsub \n
    bk::finish bias_top $ref
    lassign [bk::cell_bbox] x1 y1 x2 y2
    set area [expr {($x2-$x1)*($y2-$y1)}]
    set fh [open [file join $_out bias_top_area.data] w]
    # view pex: the area is a figure of the layout, which is what the extracted (pex) view stands for
    puts $fh [format "area\tlayout\t%.6f\tpex" [expr {$area*1e-6}]]
    puts $fh [format "# bbox %.3f x %.3f um = %.1f um2 (guard ring and pins included)" [expr {$x2-$x1}] [expr {$y2-$y1}] $area]
    close $fh
} _err]
if {$_rc} {
    set fh [open [file join $_out _err] w]; puts $fh $_err; close $fh
    puts stderr $::errorInfo
} else {
    set fh [open [file join $_out _ok] w]; close $fh
}
quit -noprompt
