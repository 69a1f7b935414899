# Layout of the 5-bit trim latch bank (blocks/latch/latch.spice, cell latch_bank).
#   magic -dnull -noconsole -rcfile kit/magicrc blocks/latch/layout_latch.tcl     (from the repo root)
# Writes build/latch/ (latch_bank.mag + gencell subcells, latch_bank.ref.spice = latch.spice,
# latch_bank.rec.tcl) through a temporary directory renamed on success; on error nothing is left.
# (env LATCH_OUTDIR overrides the output directory, e.g. for the top assembly)
#
# Drawing (no standard cells): the schematic is read from latch.spice and flattened; every device
# is one nf=1 gencell (magic::gencell sky130::sky130_fd_pr__nfet_01v8 / pfet_01v8). pfets in a top
# row (gate contact facing down), nfets in a bottom row (gate contact facing up); between them a
# routing channel of horizontal metal1 tracks, one per signal net (left-edge track packing).
# Every device terminal is a via1 plus a vertical metal2 stub to its net's track (metal2 crosses
# the metal1 gate pads and tracks freely); VDD terminals go up/down to the nwell ring (bk::guardring
# nwell VDD around the pfet row), VSS terminals to the p+ ring (bk::guardring psub VSS around all).
# A pfet and an nfet share an x slot, shifted until no two stubs of different nets come closer
# than the metal2 pitch. Ports: D0..D4 WE Q0..Q4 QB0..QB4 on their tracks (metal1), VDD, VSS on
# the rings.
set root [file normalize [file join [file dirname [info script]] .. ..]]
namespace eval bk {}
source [file join $root kit kit.tcl]
set cell latch_bank
set final [expr {[info exists env(LATCH_OUTDIR)] ? [file normalize $env(LATCH_OUTDIR)] : [file join $root build latch]}]
set tmp [file join $root build latch.tmp[pid]]
file delete -force $tmp
set bk::outdir $tmp

proc die {msg} {
    global tmp
    file delete -force $tmp
    puts stderr "layout_latch: $msg"
    quit -noprompt
}

# ---- read and flatten the schematic -------------------------------------------------------
proc read_spice {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t " " t
    set subs {}; set cur ""
    foreach line [split $t \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [string tolower [lindex $l 0]]
        if {$w eq ".subckt"} {set cur [lindex $l 1]; dict set subs $cur ports [lrange $l 2 end]; dict set subs $cur body {}; continue}
        if {$w eq ".ends"} {set cur ""; continue}
        if {$cur ne ""} {dict with subs $cur {lappend body $l}}
    }
    return $subs
}
# Flat device list: {name dev w l d g s b}
proc flatten {subs sub prefix map} {
    set out {}
    foreach l [dict get $subs $sub body] {
        set name [lindex $l 0]
        set model [lindex $l end]
        set kv {}
        foreach t $l {if {[regexp {^([A-Za-z]+)=(.*)$} $t -> k v]} {dict set kv [string tolower $k] $v}}
        set nets {}
        foreach t [lrange $l 1 end] {if {[string first = $t] < 0} {lappend nets $t}}
        set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
        set nets [lmap n $nets {expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}}]
        if {[dict exists $subs $model]} {
            set m {}
            foreach p [dict get $subs $model ports] n $nets {dict set m $p $n}
            lappend out {*}[flatten $subs $model "$prefix$name/" $m]
        } elseif {[string match *fet_01v8 $model]} {
            set dev [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
            lassign $nets d g s b
            lappend out [list "$prefix$name" $dev [dict get $kv w] [dict get $kv l] $d $g $s $b]
        } else {
            error "unsupported element '$l' in subckt $sub"
        }
    }
    return $out
}
# env LATCH_SPICE overrides the schematic (experiments; the committed layout is drawn from latch.spice)
set spice [expr {[info exists env(LATCH_SPICE)] ? [file normalize $env(LATCH_SPICE)] : [file join $root blocks latch latch.spice]}]
if {[catch {
    set subs [read_spice $spice]
    if {![dict exists $subs $cell]} {error "no .subckt $cell in $spice"}
    set m {}
    foreach p [dict get $subs $cell ports] {dict set m $p $p}
    set devs [flatten $subs $cell "" $m]
} err]} {die $err}
set ports [dict get $subs $cell ports]
foreach d $devs {
    lassign $d n dev w l
    if {$l < 0.6} {die "device $n: parameter L=$l out of range: legal >= 0.6 um (layout pitch; hand analysis L >= 0.5)"}
    if {$w < 0.42} {die "device $n: parameter W=$w out of range: legal >= 0.42 um"}
}
puts "layout_latch: [llength $devs] devices from $spice"

# ---- geometry (internal units, 5 nm) -------------------------------------------------------
bk::begin $cell latch $spice
snap internal
set V 52        ;# via1 size
set VE 20       ;# metal1/metal2 extension beyond a via on the stub axis
set SP 80       ;# minimum stub centre distance (52 + 28)
set TW 60       ;# track width
set TP 120      ;# track pitch
set PORTROOM 500 ;# extra track length at a port's right end (label + top-level via stack)
set GAP 70      ;# gap between slots (bbox to bbox)

# Prototype gencell per (dev w l): name, bbox, polycont box, S/D offset.
proc proto {dev w l} {
    global protos cell
    set key "$dev $w $l"
    if {[dict exists $protos $key]} {return [dict get $protos $key]}
    set mdev sky130_fd_pr__${dev}_01v8
    set before [cellname list children $cell]
    box values 0 0 0 0
    set tc [expr {$dev eq "nfet"}]
    magic::gencell sky130::$mdev PROTO w $w l $l nf 1 m 1 guard 0 topc $tc botc [expr {!$tc}]
    set name ""
    foreach c [cellname list children $cell] {if {$c ni $before} {set name $c}}
    if {$name eq ""} {error "gencell $mdev made no cell"}
    select cell PROTO; delete; select clear
    load $name -silent
    set big {-1000000 -1000000 1000000 1000000}
    box values {*}$big; select area polycont; set pc [select bbox]; select clear
    box values {*}$big; select area [expr {$dev eq "nfet" ? "ndiffc" : "pdiffc"}]; set dc [select bbox]; select clear
    box values {*}$big; select area metal1; set m1 [select bbox]; select clear
    box values {*}$big; select area poly; set po [select bbox]; select clear
    select top cell; set bb [box values]; select clear
    load $cell -silent
    set c [expr {([lindex $dc 2] - [lindex $dc 0]) / 2 - 17}]
    set x1 [expr {min([lindex $m1 0], [lindex $po 0], -$c-26)}]
    set x2 [expr {max([lindex $m1 2], [lindex $po 2], $c+26)}]
    set p [dict create name $name pc $pc c $c bbox $bb x1 $x1 x2 $x2 m1 $m1]
    dict set protos $key $p
    return $p
}
set protos {}

# ---- slots: pair pfets and nfets in device order ------------------------------------------
set plist {}; set nlist {}
foreach d $devs {if {[lindex $d 1] eq "pfet"} {lappend plist $d} else {lappend nlist $d}}
# Channel stubs of a device at x offset: list {x net}. Supply terminals do not enter the channel.
proc chstubs {d x} {
    lassign $d n dev w l dn gn sn bn
    set p [proto $dev $w $l]
    set c [dict get $p c]
    set rail [expr {$dev eq "pfet" ? "VDD" : "VSS"}]
    set out {}
    foreach {dx net} [list [expr {-$c}] $sn 0 $gn $c $dn] {
        if {$net ne $rail} {lappend out [list [expr {$x + $dx}] $net]}
    }
    return $out
}
proc conflict {a b} {
    global SP
    foreach s $a {
        foreach t $b {
            set dx [expr {abs([lindex $s 0] - [lindex $t 0])}]
            if {$dx >= $SP} continue
            if {[lindex $s 1] eq [lindex $t 1] && $dx == 0} continue
            return 1
        }
    }
    return 0
}
set n [expr {max([llength $plist], [llength $nlist])}]
set slots {}
set xcur 0
set allstubs {}
for {set i 0} {$i < $n} {incr i} {
    set P [lindex $plist $i]; set N [lindex $nlist $i]
    set items {}
    if {$P ne "" && $N ne ""} {
        set pp [proto {*}[lrange $P 1 3]]; set pn [proto {*}[lrange $N 1 3]]
        set off 0
        while {[conflict [chstubs $P 0] [chstubs $N $off]]} {incr off 10}
        set lo [expr {min([dict get $pp x1], $off + [dict get $pn x1])}]
        set x0 [expr {$xcur - $lo}]
        lappend items [list $P $x0] [list $N [expr {$x0 + $off}]]
        set hi [expr {max([dict get $pp x2], $off + [dict get $pn x2])}]
    } else {
        set D [expr {$P ne "" ? $P : $N}]
        set pd [proto {*}[lrange $D 1 3]]
        set x0 [expr {$xcur - [dict get $pd x1]}]
        lappend items [list $D $x0]
        set hi [dict get $pd x2]
    }
    lappend slots {*}$items
    set xcur [expr {$x0 + $hi + $GAP}]
}
set xend [expr {$xcur - $GAP}]

# ---- tracks: left-edge packing of the channel nets -----------------------------------------
set span {}
foreach it $slots {
    lassign $it d x
    foreach s [chstubs $d $x] {
        lassign $s sx net
        if {![dict exists $span $net]} {dict set span $net [list $sx $sx]}
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a,$sx)}] [expr {max($b,$sx)}]]
    }
}
foreach p $ports {
    if {$p in {VDD VSS}} continue
    if {![dict exists $span $p]} {die "port $p has no device terminal in the channel"}
}
set nets [lsort -command {apply {{a b} {
    global span
    expr {[lindex [dict get $span $a] 0] - [lindex [dict get $span $b] 0]}}}} [dict keys $span]]
set trackend {}
set trackof {}
foreach net $nets {
    lassign [dict get $span $net] a b
    set a [expr {$a - 26 - $VE}]; set b [expr {$b + 26 + $VE}]
    # ports: room at the right end for the label and for a via stack of the top-level router
    # (bk::pl_channel: a via1 pad clear of other nets' metal2 stubs needs ~1 um of free track)
    if {$net in $ports} {set b [expr {$b + $PORTROOM}]}
    dict set span $net [list $a $b]
    set k 0
    while {$k < [llength $trackend] && [lindex $trackend $k] + 60 > $a} {incr k}
    if {$k == [llength $trackend]} {lappend trackend $b} else {lset trackend $k $b}
    dict set trackof $net $k
}
set ntr [llength $trackend]
puts "layout_latch: [llength $slots] devices in [expr {[llength $slots]}] placements, $ntr channel tracks, [llength $nets] nets"

# ---- y levels ---------------------------------------------------------------------------------
# nfet row: polycont tops aligned at y = 0. Gate via centred on the polycont.
set ychan0 [expr {0 + 26 + $VE + 100}]          ;# lowest track centre
set trk_y {}
for {set k 0} {$k < $ntr} {incr k} {lappend trk_y [expr {$ychan0 + $k * $TP}]}
set ytop_tr [expr {$ychan0 + ($ntr - 1) * $TP + $TW / 2}]
# nwell ring: band 0.86 um, space 0.3 um; its bottom outer edge >= ytop_tr + 100
set ringband 172; set ringspace 60
# pfet row: polycont bottoms aligned at yp; lowest pfet thing is the gate via m2 (yp+17-26-VE).
set pf_low [expr {17 - 26 - $VE}]
# lowest pfet thing must clear the ring inner edge; VDD vias go on the ring bottom m1 line
set yp [expr {$ytop_tr + 100 + $ringband + $ringspace - $pf_low + 40}]

# ---- place and route --------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
    paint $layer
}
proc via {x y} {rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]}
set railstubs {}    ;# {x y0 dir net}: supply stubs, finished once the ring lines are known
set pbox {1e9 1e9 -1e9 -1e9}
set k 0
foreach it $slots {
    lassign $it d x
    lassign $d name dev w l dn gn sn bn
    set p [proto $dev $w $l]
    lassign [dict get $p bbox] bx1 by1 bx2 by2
    lassign [dict get $p pc] px1 py1 px2 py2
    set c [dict get $p c]
    if {$dev eq "nfet"} {set oy [expr {0 - $py2}]} else {set oy [expr {$yp - $py1}]}
    box values [expr {$x + $bx1}] [expr {$oy + $by1}] [expr {$x + $bx1}] [expr {$oy + $by1}]
    getcell [dict get $p name]
    identify I$k
    select clear
    incr k
    set gy [expr {$oy + ($py1 + $py2) / 2}]
    if {$dev eq "nfet"} {
        set sdy [expr {$oy + $py1 - 6 - 28 - 26 - $VE}]
        set dir 1
    } else {
        set sdy [expr {$oy + $py2 + 6 + 28 + 26 + $VE}]
        set dir -1
        lassign $pbox a b cc dd
        set pbox [list [expr {min($a, $x+$bx1)}] [expr {min($b, $oy+$by1)}] [expr {max($cc, $x+$bx2)}] [expr {max($dd, $oy+$by2)}]]
    }
    set rail [expr {$dev eq "pfet" ? "VDD" : "VSS"}]
    foreach {dx net} [list [expr {-$c}] $sn 0 $gn $c $dn] {
        set tx [expr {$x + $dx}]
        set ty [expr {$dx == 0 ? $gy : $sdy}]
        via $tx $ty
        rect m1 [expr {$tx-26}] [expr {$ty-26-$VE}] [expr {$tx+26}] [expr {$ty+26+$VE}]
        if {$net eq $rail} {
            lappend railstubs [list $tx $ty $dev $net]
            continue
        }
        set yt [lindex $trk_y [dict get $trackof $net]]
        via $tx $yt
        rect m2 [expr {$tx-26}] [expr {$ty - $dir*(26+$VE)}] [expr {$tx+26}] [expr {$yt + $dir*(26+$VE)}]
    }
}
# tracks
foreach net $nets {
    lassign [dict get $span $net] a b
    set yt [lindex $trk_y [dict get $trackof $net]]
    rect m1 $a [expr {$yt - $TW/2}] $b [expr {$yt + $TW/2}]
}
# nwell over the pfet row, ring around it
set ipu [bk::ipu]
lassign $pbox a b cc dd
set nbox [list [expr {$a}] [expr {$ytop_tr + 100 + $ringband + $ringspace}] [expr {$cc}] [expr {$dd}]]
set nbox_um [lmap v $nbox {bk::gsnap [expr {double($v)/$ipu}]}]
lassign $nbox nx1 ny1 nx2 ny2
rect nwell [expr {$nx1 - $ringspace}] [expr {$ny1 - $ringspace}] [expr {$nx2 + $ringspace}] [expr {$ny2 + $ringspace}]
set nout [bk::guardring -box $nbox_um kind nwell net VDD space [bk::gsnap [expr {double($ringspace)/$ipu}]] name nw port 0]
# ring line centres (internal units)
set nbot [expr {int(round(([lindex $nout 1] + 0.43) * $ipu))}]
set ntop [expr {int(round(([lindex $nout 3] - 0.43) * $ipu))}]
# whole-block psub ring
set all [bk::cell_bbox]
set pout [bk::guardring -box $all kind psub net VSS space 0.4 name ps port 0]
set pbot [expr {int(round(([lindex $pout 1] + 0.25) * $ipu))}]
# supply stubs
foreach r $railstubs {
    lassign $r tx ty dev net
    if {$dev eq "pfet"} {set yr $nbot; set dir -1} else {set yr $pbot; set dir -1}
    via $tx $yr
    rect m2 [expr {$tx-26}] [expr {$ty + 26 + $VE}] [expr {$tx+26}] [expr {$yr - 26 - $VE}]
}
# pins on the track right ends
# pins in the order of the schematic's port list (the extracted subckt keeps it)
foreach p $ports {
    if {$p eq "VDD"} {
        set cx [expr {[lindex $nout 0] + 0.43}]; set cy [expr {[lindex $nout 3] - 0.43}]
        bk::pin VDD metal1 [bk::gsnap [expr {$cx-0.17}]] [bk::gsnap [expr {$cy-0.17}]] [bk::gsnap [expr {$cx+0.17}]] [bk::gsnap [expr {$cy+0.17}]]
        continue
    }
    if {$p eq "VSS"} {
        set cx [expr {[lindex $pout 0] + 0.25}]; set cy [expr {[lindex $pout 3] - 0.25}]
        bk::pin VSS metal1 [bk::gsnap [expr {$cx-0.17}]] [bk::gsnap [expr {$cy-0.17}]] [bk::gsnap [expr {$cx+0.17}]] [bk::gsnap [expr {$cy+0.17}]]
        continue
    }
    lassign [dict get $span $p] a b
    set yt [lindex $trk_y [dict get $trackof $p]]
    bk::pin $p metal1 [expr {double($b-60)/$ipu}] [expr {double($yt-26)/$ipu}] [expr {double($b-6)/$ipu}] [expr {double($yt+26)/$ipu}]
}
set bb [bk::cell_bbox]
lassign $bb x1 y1 x2 y2
set area [expr {($x2-$x1)*($y2-$y1)}]
puts [format "layout_latch: %s %.2f x %.2f um = %.0f um2" $cell [expr {$x2-$x1}] [expr {$y2-$y1}] $area]
bk::rec_set area_um2 $area
set fh [open $spice]; set ref [read $fh]; close $fh
if {[catch {bk::finish $cell $ref} err]} {die $err}
file delete -force $final
file mkdir [file dirname $final]
file rename $tmp $final
puts "layout_latch: wrote $final"
quit -noprompt
