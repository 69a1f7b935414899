# Source = drain junctions of the flat R+C extraction (used by signoff.tcl step_pex, and by any script that
# repeats that extraction itself, e.g. blocks/ladder/layout_pex.tcl after shorted ports).
#
# Magic 8.3.629, flat extraction: a MOSFET whose two diffusion islands are one net (a dummy or a junction
# replica with drain = source) gets a single S/D terminal that carries the gate-edge length of both sides
# (2 w) but the area/perimeter of ONE island; the other terminal is written "0 0" in the .ext and
# `as=0 ps=0` by ext2spice. No extract/ext2spice option changes it (the loss is in the .ext). The
# hierarchical extraction (the C-only view, pex/) extracts every nf=1 gencell on its own, where the two
# islands are separate nodes and both keep their area. The silicon has both islands, so the extracted
# view under-counts those junctions (measured on the ladder core: the leakage-compensation replica at half
# its junction, ratio_sys ff_85_1v98 +1.57 % instead of -0.38 %; blocks/ladder/README.md
# "S = D junctions in the flat extraction").
#
# ::sdfix::apply RCSPICE FLATEXT HIERDIR: for every fet line of RCSPICE with drain = source (node names
# without extresist's .tN suffix) and as=0 ps=0, sets as/ps := ad/pd, after checking against the drawn
# geometry that (1) each S = D device of FLATEXT has one terminal "0 0" and the other 2 w long, (2) the
# gencell of that model/w/l in HIERDIR has two equal islands, equal to the one extracted, and (3) the
# counts of (1) and of the corrected spice lines agree. Only the gencells of the model/w/l of an S = D
# device are held to (2): a multi-finger gencell (its outer islands differ from the shared inner ones) of
# any other size is no concern of the fix, and a layout with no S = D device is left as extracted (0 fixed;
# issue 35: a foreign cell with four-finger gencells failed here before). RCSPICE is rewritten in place
# (written to a temporary file, then renamed). Returns {count summary}; errors (nothing written) when a
# check fails.
namespace eval ::sdfix {}
proc ::sdfix::readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc ::sdfix::apply {rcspice flatext hierdir} {
    if {![file exists $flatext]} {error "S = D check: no $flatext"}
    # (1) merged S = D terminals in the flat .ext: {model w l island} of each
    set sd {}
    foreach l [split [readf $flatext] \n] {
        if {![regexp {^device msubckt (\S*fet\S*) \S+ \S+ \S+ \S+ l=(\d+) w=(\d+) (.*)$} $l - m ll ww t]} continue
        lassign $t - - - - n1 len1 a1 n2 len2 a2
        if {$n1 ne $n2} continue
        if {!($len1 == 0 && $a1 eq "0" && $len2 == 2 * $ww) && !($len2 == 0 && $a2 eq "0" && $len1 == 2 * $ww)} {
            error "S = D check: $m ($n1) has terminals $len1 $a1 / $len2 $a2, not one island of a 2 w terminal: $l"
        }
        lappend sd [list $m $ww $ll [expr {$a1 eq "0" ? $a2 : $a1}]]
    }
    set need [lsort -unique [lmap d $sd {lrange $d 0 2}]]
    # (2) islands of the fet gencells of those sizes in the hierarchical extraction: "model w l" -> area,perimeter
    set isl {}
    foreach f [glob -nocomplain -directory $hierdir sky130_fd_pr__*fet*.ext] {
        foreach l [split [readf $f] \n] {
            if {![regexp {^device msubckt (\S+) \S+ \S+ \S+ \S+ l=(\d+) w=(\d+) (.*)$} $l - m ll ww t]} continue
            if {[list $m $ww $ll] ni $need} continue
            lassign $t - - - - - - a1 - - a2
            if {$a1 ne $a2} {error "S = D check: gencell $f has unequal islands ($a1 / $a2): not the symmetric nf=1 finger (a drain = source device of $m w=$ww l=$ll is in $flatext)"}
            dict set isl "$m $ww $ll" $a1
        }
    }
    set next 0
    foreach d $sd {
        lassign $d m ww ll a
        set drawn [expr {[dict exists $isl "$m $ww $ll"] ? [dict get $isl "$m $ww $ll"] : "none"}]
        if {$drawn ne $a} {error "S = D check: $m w=$ww l=$ll extracted island $a is not a drawn gencell island ($drawn)"}
        incr next
    }
    # (3) the spice lines
    set o {}; set nsp 0; set byn {}
    foreach l [split [string map {"\n+" " "} [readf $rcspice]] \n] {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S*fet\S*) (.*)$} $l - x dn gn sn bn m p]} {
            regsub {\.t\d+$} $dn {} dd; regsub {\.t\d+$} $sn {} ss
            if {$dd eq $ss && [regexp {(^| )as=0 ps=0( |$)} $p] && [regexp {ad=(\S+) pd=(\S+)} $p - ad pd]} {
                regsub {(^| )as=0 ps=0( |$)} $p "\\1as=$ad ps=$pd\\2" p
                set l "$x $dn $gn $sn $bn $m $p"
                incr nsp; dict incr byn "$dd $m"
            }
        }
        lappend o $l
    }
    if {$nsp != $next} {error "S = D check: $next merged terminals in $flatext, $nsp spice lines with D = S and as=0"}
    set tmp $rcspice.sdfix.tmp
    set fh [open $tmp w]; puts -nonewline $fh [join $o \n]; close $fh
    file rename -force $tmp $rcspice
    return [list $nsp [join [lsort -dictionary [lmap {k v} $byn {string cat "$k: $v"}]] {, }]]
}
