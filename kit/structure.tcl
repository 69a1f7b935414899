#!/usr/bin/env tclsh
# Structure check:  tclsh kit/structure.tcl CELLDIR CELL
#   Confirms from the layout (a flattened copy, saved and extracted under CELLDIR/struct/) that
#   every guard ring in CELL.rec.tcl is present (tap, contacts, li, m1 and for nwell rings the
#   n-well, along the centre line of all four sides, except a recorded gap), closed, and
#   connected through conductors to a label of its net and to no label of another net (a ring
#   tied to another supply, or to its own and another, fails); and that every recorded dummy is a
#   device found at its bbox in the extraction with all non-bulk terminals on its tie net.
#   Prints one line per item, exit 1 naming the first failures.
#   Inputs that cannot be read stop it with one line "structure: ..." naming the problem, exit 2
#   (exit 1 for a missing CELL.mag / CELL.rec.tcl): a record that is empty, not a dict, or lacks its
#   rings / dummies lists or an item's keys; a CELL.mag that is empty, not a Magic file, or that magic
#   reports a format error in; magic missing, exiting non-zero or stopping before the end of its script;
#   a layout with paint but no extraction. A layout that loads with no paint at all is a FAIL line of
#   its own ("layout CELL: no content"), beside its items' failures.
# Fault helpers (for tests; copy CELLDIR to OUTDIR, which must be under build/, and damage the copy):
#   tclsh kit/structure.tcl -fault ring|dummy NAME CELLDIR CELL OUTDIR
#     deletes that ring / dummy from the copy;
#   tclsh kit/structure.tcl -fault edit SCRIPT CELLDIR CELL OUTDIR ?KEY VALUE ...?
#     runs the Magic Tcl SCRIPT (a planted case, e.g. tests/cases/structure/*.tcl) on the copy with
#     CELL loaded as edit cell, `snap internal`, and ::fault a dict {cell CELL rec RECORD ipu UNITS-PER-UM
#     KEY VALUE ...}; the copy is saved after it. Lines the script prints starting "EDIT " are echoed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc die {msg {code 2}} {puts stderr "structure: $msg"; exit $code}
proc isnum {v} {string is double -strict $v}
# a box: four numbers
proc isbox {b} {
    if {[catch {llength $b} n] || $n != 4} {return 0}
    foreach v $b {if {![isnum $v]} {return 0}}
    return 1
}
# The structure record: a Tcl dict (comment lines dropped) with lists `rings` and `dummies`;
# every ring needs name net kind inner band (+ bbox), every dummy name bbox tied. Dies naming the fault.
proc read_rec {file} {
    set f [file tail $file]
    if {![file isfile $file]} {die "no $f in [file dirname $file]" 1}
    if {[catch {readf $file} txt]} {die "record $f cannot be read: $txt"}
    set r ""
    foreach line [split $txt \n] {
        if {[string match #* [string trim $line]]} continue
        append r $line \n
    }
    if {[string trim $r] eq ""} {die "record $f is empty: no structure record"}
    if {[catch {dict create {*}$r} rec]} {die "record $f is not a Tcl dict ($rec)"}
    foreach key {rings dummies} {
        if {![dict exists $rec $key]} {die "record $f has no '$key' list (keys: [dict keys $rec])"}
        if {[catch {llength [dict get $rec $key]}]} {die "record $f: '$key' is not a list"}
    }
    set k 0
    foreach it [dict get $rec rings] {
        if {[catch {dict size $it}]} {die "record $f: ring $k is not a dict: $it"}
        foreach key {name net kind inner band bbox} {
            if {![dict exists $it $key]} {die "record $f: ring $k ([expr {[dict exists $it name] ? [dict get $it name] : "unnamed"}]) has no '$key'"}
        }
        set nm [dict get $it name]
        if {[dict get $it kind] ni {psub nwell}} {die "record $f: ring $nm kind=[dict get $it kind]: legal psub|nwell"}
        foreach key {inner bbox} {
            set b [dict get $it $key]
            if {![isbox $b]} {die "record $f: ring $nm $key=$b: legal four numbers (um)"}
        }
        if {![isnum [dict get $it band]] || [dict get $it band] <= 0} {die "record $f: ring $nm band=[dict get $it band]: legal a width > 0 (um)"}
        if {[dict exists $it gap] && [dict get $it gap] ni {none left right top bottom}} {die "record $f: ring $nm gap=[dict get $it gap]: legal none|left|right|top|bottom"}
        incr k
    }
    set k 0
    foreach it [dict get $rec dummies] {
        if {[catch {dict size $it}]} {die "record $f: dummy $k is not a dict: $it"}
        foreach key {name bbox tied} {
            if {![dict exists $it $key]} {die "record $f: dummy $k ([expr {[dict exists $it name] ? [dict get $it name] : "unnamed"}]) has no '$key'"}
        }
        set b [dict get $it bbox]
        if {![isbox $b]} {die "record $f: dummy [dict get $it name] bbox=$b: legal four numbers (um)"}
        incr k
    }
    return $rec
}
# CELL.mag must exist, hold text and be a Magic layout (first line "magic"); dies naming the fault.
proc check_mag {celldir cell} {
    set f [file join $celldir $cell.mag]
    if {![file isfile $f]} {die "no $cell.mag in $celldir: layout has no top cell $cell" 1}
    if {[file size $f] == 0} {die "$cell.mag is empty: layout has no top cell $cell"}
    if {[catch {readf $f} txt]} {die "$cell.mag cannot be read: $txt"}
    if {[string trim [lindex [split $txt \n] 0]] ne "magic"} {die "$cell.mag is not a Magic layout (first line '[string range [lindex [split $txt \n] 0] 0 40]', not 'magic'): no top cell $cell"}
}
# Run BODY in magic (batch, kit/magicrc) in DIR. Dies naming the problem when magic cannot be started,
# exits non-zero, reports an error from BODY, or stops before the end of the script (no STRUCTDONE).
proc magic_run {dir body what} {
    global root
    set scr [file join $dir _st.tcl]
    set fh [open $scr w]
    puts $fh "cd [list $dir]\nif {\[catch {\n$body\n} err\]} {puts \"STRUCTERR \[string map {\\n { | }} \$err\]\"} else {puts STRUCTDONE}\nquit -noprompt"
    close $fh
    set rc [catch {exec magic -dnull -noconsole -rcfile [file join $root kit magicrc] $scr < /dev/null 2>@1} out opts]
    file delete $scr
    set tail [join [lrange [split [string trim $out] \n] end-2 end] { | }]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $out "" out
            set tail [join [lrange [split [string trim $out] \n] end-2 end] { | }]
            die "magic exited [lindex $ec 2] while $what (last output: $tail)"
        }
        if {[lindex $ec 0] eq "POSIX"} {die "magic could not be run while $what: [lindex [split $out \n] 0] (is magic on PATH?)"}
        die "magic failed while $what: [lindex [split $out \n] 0]"
    }
    if {[regexp -line {^STRUCTERR (.*)$} $out - e]} {die "magic: $e (while $what)"}
    if {![regexp -line {^STRUCTDONE\s*$} $out]} {die "magic stopped before the end of its script while $what (last output: $tail)"}
    return $out
}

# ---------------- fault helpers ----------------
if {[lindex $argv 0] eq "-fault"} {
    set usage "usage: tclsh kit/structure.tcl -fault ring|dummy NAME CELLDIR CELL OUTDIR | -fault edit SCRIPT CELLDIR CELL OUTDIR ?KEY VALUE ...?"
    set what [lindex $argv 1]
    if {$what ni {ring dummy edit}} {die "parameter -fault=$what out of range: legal ring|dummy|edit"}
    if {$what ne "edit" && [llength $argv] != 6} {die $usage}
    if {$what eq "edit" && ([llength $argv] < 6 || [llength $argv] % 2)} {die $usage}
    lassign $argv - what name celldir cell outdir
    set kv [lrange $argv 6 end]
    set outdir [file normalize $outdir]
    if {[string first [file join $root build]/ $outdir/] != 0 || $outdir eq [file join $root build]} {die "parameter OUTDIR=$outdir out of range: legal a directory under [file join $root build]"}
    set celldir [file normalize $celldir]
    if {$celldir eq $outdir} {die "parameter OUTDIR=$outdir out of range: legal a copy, not CELLDIR itself"}
    check_mag $celldir $cell
    set rec [read_rec [file join $celldir $cell.rec.tcl]]
    if {$what eq "edit"} {
        set script [file normalize $name]
        if {![file isfile $script]} {die "parameter SCRIPT=$name out of range: no such file"}
    } else {
        set item {}
        foreach it [dict get $rec [expr {$what eq "ring" ? "rings" : "dummies"}]] {
            if {[dict get $it name] eq $name} {set item $it}
        }
        if {$item eq ""} {die "parameter NAME=$name out of range: no $what of that name in $cell.rec.tcl"}
    }
    file delete -force $outdir
    file mkdir [file dirname $outdir]
    file copy $celldir $outdir
    foreach f [glob -nocomplain -directory $outdir *.gds *.ext *.log *.txt] {file delete $f}
    file delete -force [file join $outdir struct]
    if {$what eq "edit"} {
        set fault [dict create cell $cell rec $rec {*}$kv]
        set body "load [list $cell] -silent\nsnap internal\nbox 0 0 1um 1um\nset ::fault [list $fault]\ndict set ::fault ipu \[lindex \[box values\] 2\]\nsource [list $script]\nload [list $cell] -silent\nsave [list $cell]\n"
        set out [magic_run $outdir $body "editing the copy with [file tail $script]"]
        foreach l [split $out \n] {if {[string match "EDIT *" $l]} {puts "structure: [string range $l 5 end]"}}
        puts "structure: fault copy edited by [file tail $script] -> $outdir"
        exit 0
    }
    lassign [dict get $item bbox] x1 y1 x2 y2
    if {$what eq "ring"} {
        lassign [dict get $item inner] i1 j1 i2 j2
        set boxes [list [list $x1 $y1 $x2 $j1] [list $x1 $j2 $x2 $y2] [list $x1 $y1 $i1 $y2] [list $i2 $y1 $x2 $y2]]
        set body "load $cell -silent\nsnap internal\n"
        foreach b $boxes {
            append body "box [join [lmap v $b {format %sum $v}] { }]\nerase *\n"
        }
        append body "save $cell\n"
    } else {
        set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
        set body "load $cell -silent\nsnap internal\nbox [format %sum $cx] [format %sum $cy] [format %sum [expr {$cx+0.01}]] [format %sum [expr {$cy+0.01}]]\nselect area\ncatch {delete}\nselect clear\n"
        append body "box ${x1}um ${y1}um ${x2}um ${y2}um\nerase *\nsave $cell\n"
    }
    magic_run $outdir $body "deleting $what $name from the copy"
    puts "structure: fault copy with $what $name deleted -> $outdir"
    exit 0
}

if {[llength $argv] != 2} {die "usage: tclsh kit/structure.tcl CELLDIR CELL"}
lassign $argv celldir cell
set celldir [file normalize $celldir]
if {![file isdirectory $celldir]} {die "no cell directory $celldir" 1}
check_mag $celldir $cell
set rec [read_rec [file join $celldir $cell.rec.tcl]]
set sdir [file join $celldir struct]
file delete -force $sdir
file mkdir $sdir
set flat ${cell}__st
set out [magic_run $sdir [string map [list @C@ $cell @F@ $flat @D@ [list $celldir] @S@ [list $sdir]] {
cd @D@
load @C@ -silent
select top cell
flatten @F@
load @F@ -silent
cd @S@
save @F@
snap internal
box 0 0 1um 1um
puts "IPU [lindex [box values] 2]"
extract all
}] "flattening and extracting $cell"]
if {[regexp -line {File (\S+) contained format error} $out - bad]} {die "magic could not read the layout: $bad.mag contained a format error (no top cell $cell)"}
if {![regexp {IPU (\d+)} $out - ipu] || $ipu <= 0} {die "magic did not report its units"}
set magf [file join $sdir $flat.mag]
set extf [file join $sdir $flat.ext]
if {![file exists $magf]} {die "flattened copy not written: no $flat.mag (magic output: [join [lrange [split [string trim $out] \n] end-2 end] { | }])"}

# ---- parse the flat .mag: rects per layer (internal units), labels ----
set rects {}; set labels {}
set layer ""
foreach line [split [readf $magf] \n] {
    if {[regexp {^<< (\S+) >>} $line - layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - a b c d]} {dict lappend rects $layer [list $a $b $c $d]; continue}
    if {[regexp {^[rf]label (\S+) .*?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\s*$} $line - ll a b c d txt]} {
        lappend labels [list $txt $ll $a $b $c $d]
    }
}
# the cell's own label texts (its nets), from CELL.mag itself
set toplabels [dict create]
foreach line [split [readf [file join $celldir $cell.mag]] \n] {
    if {[regexp {^[rf]label \S+ .*?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\s*$} $line - - - - - txt]} {dict set toplabels [string trimright $txt !] 1}
}
# an empty layout is a finding of its own (every recorded item then fails too; a record that lists
# nothing cannot pass on it); a layout with paint must have been extracted
set empty [expr {![dict size $rects]}]
if {!$empty && ![file exists $extf]} {die "no extraction: $flat.ext not written (magic output: [join [lrange [split [string trim $out] \n] end-2 end] { | }])"}
proc rl {l} {global rects; if {[dict exists $rects $l]} {return [dict get $rects $l]}; return {}}
proc i {um} {global ipu; return [expr {int(round($um*$ipu))}]}

# Fraction of the segment [lo,hi] on line (horizontal at y=c if horiz) covered by layers LS.
proc covered {ls horiz c lo hi} {
    set iv {}
    foreach l $ls {
        foreach r [rl $l] {
            lassign $r x1 y1 x2 y2
            if {$horiz} {
                if {$y1 <= $c && $c <= $y2} {lappend iv [list [expr {max($x1,$lo)}] [expr {min($x2,$hi)}]]}
            } else {
                if {$x1 <= $c && $c <= $x2} {lappend iv [list [expr {max($y1,$lo)}] [expr {min($y2,$hi)}]]}
            }
        }
    }
    set iv [lsort -integer -index 0 [lmap v $iv {if {[lindex $v 1] > [lindex $v 0]} {set v} else continue}]]
    set cov 0; set cur $lo; set holes {}
    foreach v $iv {
        lassign $v a b
        if {$a > $cur} {lappend holes [list $cur $a]}
        if {$b > $cur} {incr cov [expr {$b - max($a,$cur)}]; set cur $b}
    }
    if {$cur < $hi} {lappend holes [list $cur $hi]}
    return [list [expr {$hi > $lo ? double($cov)/($hi-$lo) : 1.0}] $holes]
}

# ---- conductor connectivity ----
set groups {
    locali li viali {li m1} metal1 m1 via1 {m1 m2} metal2 m2 via2 {m2 m3} metal3 m3 via3 {m3 m4} metal4 m4
    psubdiff ptap psubdiffcont {ptap li} nsubdiff ntap nsubdiffcont {ntap li}
    ndiffc li pdiffc li polycont li
}
set nodes {}
dict for {l g} $groups {foreach r [rl $l] {lappend nodes [list $l $g {*}$r]}}
set N [llength $nodes]
# bucket on a 2 um grid
set B [expr {2*$ipu}]
set buckets [dict create]
for {set k 0} {$k < $N} {incr k} {
    lassign [lindex $nodes $k] l g x1 y1 x2 y2
    for {set bx [expr {$x1 / $B}]} {$bx <= $x2 / $B} {incr bx} {
        for {set by [expr {$y1 / $B}]} {$by <= $y2 / $B} {incr by} {dict lappend buckets $bx,$by $k}
    }
}
proc touch {a b} {
    lassign $a - - ax1 ay1 ax2 ay2; lassign $b - - bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}
proc share {ga gb} {foreach g $ga {if {$g in $gb} {return 1}}; return 0}
# Component of node k (list of indices).
proc component {k} {
    global nodes buckets B comp_cache
    if {[info exists comp_cache($k)]} {return $comp_cache($k)}
    set seen [dict create $k 1]; set todo [list $k]
    while {[llength $todo]} {
        set todo [lassign $todo j]
        set nj [lindex $nodes $j]
        lassign $nj l g x1 y1 x2 y2
        set cand {}
        for {set bx [expr {$x1 / $B}]} {$bx <= $x2 / $B} {incr bx} {
            for {set by [expr {$y1 / $B}]} {$by <= $y2 / $B} {incr by} {
                if {[dict exists $buckets $bx,$by]} {lappend cand {*}[dict get $buckets $bx,$by]}
            }
        }
        foreach c $cand {
            if {[dict exists $seen $c]} continue
            set nc [lindex $nodes $c]
            if {[share [lindex $nj 1] [lindex $nc 1]] && [touch $nj $nc]} {dict set seen $c 1; lappend todo $c}
        }
    }
    set r [dict keys $seen]
    foreach c $r {set comp_cache($c) $r}
    return $r
}
# Index of a conductor node of group G containing point (x,y), or -1.
proc node_at {g x y} {
    global nodes buckets B
    set key [expr {$x / $B}],[expr {$y / $B}]
    if {![dict exists $buckets $key]} {return -1}
    foreach k [dict get $buckets $key] {
        lassign [lindex $nodes $k] l gg x1 y1 x2 y2
        if {$g in $gg && $x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {return $k}
    }
    return -1
}
set labgroup {metal1 m1 locali li metal2 m2 metal3 m3 metal4 m4 psubdiff ptap nsubdiff ntap}

# conductor nodes each label sits on (same layer group, touching): {text {node ...}} per label
set labnodes {}
foreach lb $labels {
    lassign $lb txt ll a b c d
    if {![dict exists $labgroup $ll]} continue
    set g [dict get $labgroup $ll]
    set lnode [list $ll [list $g] $a $b $c $d]
    set ks {}
    for {set bx [expr {$a / $B}]} {$bx <= $c / $B} {incr bx} {
        for {set by [expr {$b / $B}]} {$by <= $d / $B} {incr by} {
            if {![dict exists $buckets $bx,$by]} continue
            foreach k [dict get $buckets $bx,$by] {
                set nk [lindex $nodes $k]
                if {$g in [lindex $nk 1] && [touch $lnode $nk]} {lappend ks $k}
            }
        }
    }
    if {[llength $ks]} {lappend labnodes [list [string trimright $txt !] [lsort -unique -integer $ks]]}
}
set fails {}
proc report {ok what msg} {
    global fails
    puts [format "%-4s %s  %s" [expr {$ok ? "PASS" : "FAIL"}] $what $msg]
    if {!$ok} {lappend fails "$what: $msg"}
}
if {$empty} {report 0 "layout $cell" "no content (no paint, no subcells): $cell.mag loads as an empty cell"}

foreach r [dict get $rec rings] {
    set name [dict get $r name]; set net [dict get $r net]; set kind [dict get $r kind]
    lassign [dict get $r inner] ix1 iy1 ix2 iy2
    set band [dict get $r band]
    set gap [expr {[dict exists $r gap] ? [dict get $r gap] : "none"}]
    set gapw [expr {[dict exists $r gapw] ? [dict get $r gapw] : 0}]
    set h [expr {$band/2.0}]
    set cx1 [i [expr {$ix1-$h}]]; set cy1 [i [expr {$iy1-$h}]]; set cx2 [i [expr {$ix2+$h}]]; set cy2 [i [expr {$iy2+$h}]]
    if {$kind eq "psub"} {
        set need [list tap {psubdiff psubdiffcont} li {locali psubdiffcont viali} m1 {metal1 viali via1} contact {psubdiffcont} mcon {viali}]
    } else {
        set need [list tap {nsubdiff nsubdiffcont} li {locali nsubdiffcont viali} m1 {metal1 viali via1} contact {nsubdiffcont} mcon {viali} nwell {nwell nsubdiff nsubdiffcont}]
    }
    set sides [list bottom [list 1 $cy1 $cx1 $cx2] top [list 1 $cy2 $cx1 $cx2] left [list 0 $cx1 $cy1 $cy2] right [list 0 $cx2 $cy1 $cy2]]
    set probs {}; set seeds {}
    dict for {s geo} $sides {
        lassign $geo horiz c lo hi
        set segs [list [list $lo $hi]]
        if {$s eq $gap} {
            set m [expr {($lo+$hi)/2}]; set gw [i [expr {$gapw/2.0 + 0.3}]]
            set segs [list [list $lo [expr {$m-$gw}]] [list [expr {$m+$gw}] $hi]]
        }
        foreach seg $segs {
            lassign $seg a b
            dict for {what ls} $need {
                lassign [covered $ls $horiz $c $a $b] f holes
                set min [expr {$what in {contact mcon} ? 0.5 : 1.0}]
                if {$f < $min - 1e-9} {
                    set hh [lindex $holes 0]
                    set at [expr {$horiz ? "x=[expr {[lindex $hh 0]/double($::ipu)}]..[expr {[lindex $hh 1]/double($::ipu)}] y=[expr {$c/double($::ipu)}]" : "y=[expr {[lindex $hh 0]/double($::ipu)}]..[expr {[lindex $hh 1]/double($::ipu)}] x=[expr {$c/double($::ipu)}]"}]
                    lappend probs "$s side $what [format %.0f [expr {100*$f}]]% covered (hole at $at um)"
                }
            }
            set mid [expr {($a+$b)/2}]
            set k [expr {$horiz ? [node_at m1 $mid $c] : [node_at m1 $c $mid]}]
            lappend seeds [list $s $k]
        }
    }
    if {[llength $probs]} {
        report 0 "ring $name" "missing or open: [join [lrange $probs 0 3] {; }]"
        continue
    }
    # closure / one piece: every side's m1 in the same component; and a label NET on it.
    set k0 [lindex $seeds 0 1]
    set comp [component $k0]
    set apart {}
    foreach sk $seeds {if {[lindex $sk 1] < 0 || [lindex $sk 1] ni $comp} {lappend apart [lindex $sk 0]}}
    if {[llength $apart]} {report 0 "ring $name" "not one connected piece: side(s) [join $apart ,] not joined on m1"; continue}
    # every label on a conductor of the ring's piece: its own net must be among them, no other net may be
    # (a ring on the wrong supply, or tied to its own and another net, is a fault of the ring).
    set incomp [dict create]
    foreach k $comp {dict set incomp $k 1}
    set onring {}
    foreach lb $labnodes {
        lassign $lb txt ks
        foreach k $ks {if {[dict exists $incomp $k]} {lappend onring $txt; break}}
    }
    set onring [lsort -unique $onring]
    # another net is a label of the cell itself (flattened subcell labels carry their instance's prefix
    # and name a subcell pin, which the cell may tie to anything)
    set other {}
    foreach t $onring {if {$t ne $net && [dict exists $toplabels $t]} {lappend other $t}}
    if {$net ni $onring} {
        report 0 "ring $name" "present and closed but not connected to a label $net[expr {[llength $other] ? " (connected to [join $other ,]: on the wrong net)" : ""}]"
        continue
    }
    if {[llength $other]} {
        report 0 "ring $name" "present and closed, recorded on $net but also connected to [join $other ,]: on the wrong net"
        continue
    }
    report 1 "ring $name" "$kind ring closed on 4 sides[expr {$gap ne "none" ? " (gap $gap)" : ""}], connected to $net"
}

# ---- dummies: devices from the flat extraction ----
set devs {}
foreach line [expr {[file exists $extf] ? [split [readf $extf] \n] : {}}] {
    if {![string match "device *" $line]} continue
    set w [regexp -inline -all {"[^"]*"|\S+} $line]
    set type [lindex $w 2]
    set x [lindex $w 3]; set y [lindex $w 4]
    if {![string is integer -strict $x] || ![string is integer -strict $y]} {die "$flat.ext: device line not understood: $line"}
    set q [lmap t $w {if {[string index $t 0] eq "\""} {string trim $t \"} else continue}]
    lappend devs [list $type $x $y $q]
}
foreach dm [dict get $rec dummies] {
    set name [dict get $dm name]; set tied [dict get $dm tied]
    lassign [dict get $dm bbox] x1 y1 x2 y2
    set dev [expr {[dict exists $dm device] ? [dict get $dm device] : ""}]
    set hit {}
    foreach d $devs {
        lassign $d type x y q
        if {$x >= [i $x1] && $x <= [i $x2] && $y >= [i $y1] && $y <= [i $y2]} {
            if {$dev eq "" || [string match *$dev* $type] || [string match *$type* $dev]} {lappend hit $d}
        }
    }
    if {![llength $hit]} {report 0 "dummy $name" "no [expr {$dev ne "" ? $dev : "device"}] found in bbox {$x1 $y1 $x2 $y2}"; continue}
    set bad {}
    foreach d $hit {
        lassign $d type - - q
        # first quoted node is the bulk / substrate terminal; for a resistor the second is
        # the resistor body (the extractor's "gate" node), not a terminal.
        set skip [expr {[string match -nocase *res* $type] ? 2 : 1}]
        # nets the record declares free for this dummy (a pnp's collector is the substrate, and its
        # base may stay on the shared base net) are skipped; at least one terminal must be on the tie.
        set free [expr {[dict exists $dm free] ? [dict get $dm free] : {}}]
        set ontie 0
        foreach t [lrange $q $skip end] {
            set t [string trimright $t !]
            if {$t eq $tied} {incr ontie} elseif {$t ni $free} {lappend bad $t}
        }
        if {!$ontie} {lappend bad "(no terminal on $tied)"}
    }
    if {[llength $bad]} {report 0 "dummy $name" "device terminal(s) on [lsort -unique $bad], not tied to $tied"; continue}
    report 1 "dummy $name" "[llength $hit] device(s) in bbox, terminals tied to $tied"
}
if {![llength [dict get $rec rings]] && ![llength [dict get $rec dummies]]} {puts "PASS (record lists no rings or dummies)"}
if {[llength $fails]} {
    puts "structure FAIL $cell: [join $fails { | }]"
    exit 1
}
puts "structure PASS $cell: [llength [dict get $rec rings]] ring(s), [llength [dict get $rec dummies]] dummy(ies)"
exit 0
