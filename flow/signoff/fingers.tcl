# Matched fingers: the devices that netgen merges into one must be identical, finger by finger.
#
# netgen (the kit's setup, $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl) merges parallel MOSFETs
# of equal L (W adds), parallel resistors of equal L (W adds), series resistors of equal W (L adds) and
# parallel MIM capacitors, and holds only the merged device to its 1 % tolerance. One finger of sixteen drawn
# 2 % wide moves the merged W by 0.125 % and passes it. This check, run by the LVS step of
# flow/signoff/signoff.tcl on the extracted layout netlist, groups the devices the way netgen merges them
# and requires every member of a group to have the same W and L (to the 5 nm grid; written in um):
#   MOSFET      same model, gate, bulk and {drain, source} (drain = source devices, dummies and junction
#               replicas, are left out: they are not fingers of one device), same L -> W equal
#   resistor    parallel: same model and {end, end}, same L -> W equal;
#               series: a chain of units whose inner nodes touch exactly two resistor ends and nothing else
#               (and are no port of the top cell) -> W and L equal
#   capacitor   same model and {top, bottom} -> W and L equal (top = bottom dummies left out)
#
#   source flow/signoff/fingers.tcl; ::fingers::check SPICE TOPCELL   -> list of problems ({} = clean)
# Errors (a netlist that can't be read) are raised, never turned into a pass.
namespace eval ::fingers {}

proc ::fingers::readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}

# {subckt-name {ports lines}} of a SPICE text, '+' lines joined, comments dropped.
proc ::fingers::parse {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {lset lines end "[lindex $lines end] [string range $l 1 end]"; continue}
        lappend lines $l
    }
    set subs [dict create]; set cur ""
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            set ports {}
            foreach p [lrange $w 2 end] {if {[string match *=* $p]} break; lappend ports $p}
            dict set subs $cur [list $ports {}]
            continue
        }
        if {$k eq ".ends"} {set cur ""; continue}
        if {$cur eq "" || [string index $k 0] eq "."} continue
        set e [dict get $subs $cur]
        lset e 1 [concat [lindex $e 1] [list $w]]
        dict set subs $cur $e
    }
    return $subs
}

# Flat device list of TOP: {model nets params} with nets renamed by the hierarchy (inner nets get a path prefix).
proc ::fingers::flatten {subs top} {
    if {![dict exists $subs $top]} {error "fingers: no .subckt $top in the netlist"}
    set out {}
    ::fingers::_flat $subs $top [dict create] "" out 0
    return $out
}
proc ::fingers::_flat {subs cell map prefix outvar depth} {
    upvar 1 $outvar out
    if {$depth > 50} {error "fingers: hierarchy deeper than 50 at $cell (recursive subckt?)"}
    lassign [dict get $subs $cell] ports body
    foreach w $body {
        set name [lindex $w 0]
        if {![string match -nocase x* $name]} {
            # R, C, ... lines of an extracted netlist: parasitic or ideal elements, not devices netgen merges here
            continue
        }
        set nets {}; set params {}; set model ""
        set toks [lrange $w 1 end]
        set i 0
        foreach t $toks {if {[string match *=* $t]} break; incr i}
        set model [lindex $toks [expr {$i - 1}]]
        set nets [lrange $toks 0 [expr {$i - 2}]]
        foreach t [lrange $toks $i end] {
            if {[regexp {^([^=]+)=(.*)$} $t - k v]} {dict set params [string tolower $k] $v}
        }
        set gn [lmap n $nets {
            if {[dict exists $map $n]} {dict get $map $n} else {string cat $prefix $n}
        }]
        if {[dict exists $subs $model]} {
            set sp [lindex [dict get $subs $model] 0]
            if {[llength $sp] != [llength $gn]} {error "fingers: instance $prefix$name of $model has [llength $gn] nets, the subckt [llength $sp] pins"}
            set m [dict create]
            foreach p $sp n $gn {dict set m $p $n}
            ::fingers::_flat $subs $model $m "$prefix$name/" out [expr {$depth + 1}]
        } else {
            lappend out [list $model $gn $params "$prefix$name"]
        }
    }
}

proc ::fingers::num {v} {
    # SPICE value with an optional scale suffix; the extracted netlists write plain numbers in um
    if {[string is double -strict $v]} {return [expr {double($v)}]}
    if {[regexp -nocase {^([-+0-9.eE]+)(u|n|m|p|f|k)$} $v - x s]} {
        return [expr {$x * [dict get {u 1e-6 n 1e-9 m 1e-3 p 1e-12 f 1e-15 k 1e3} [string tolower $s]]}]
    }
    error "fingers: value '$v' is not a number"
}
# W and L of a device as strings rounded to 0.1 nm (they are drawn on a 5 nm grid)
# ("-" for a size the line leaves to the model, e.g. w of res_xhigh_po_0p35 in a schematic; "" without W and L)
proc ::fingers::wl {params name} {
    set n 0
    foreach k {w l} {
        set $k -
        if {[dict exists $params $k]} {set $k [format %.4f [::fingers::num [dict get $params $k]]]; incr n}
    }
    if {!$n} {return ""}
    return [list $w $l]
}

proc ::fingers::kind {model} {
    if {[regexp {^sky130_fd_pr__[np]fet} $model]} {return fet}
    if {[regexp {^sky130_fd_pr__res_} $model]} {return res}
    if {[regexp {^sky130_fd_pr__cap_mim} $model]} {return cap}
    return other
}

# Problems of the flat device list DEVS (TOPPORTS: the top cell's pins, never inner nodes of a series chain).
# Union-find root of X in the parent dict named PV (of the caller).
proc ::fingers::find {pv x} {
    upvar 1 $pv p
    while {[dict get $p $x] ne $x} {set x [dict get $p $x]}
    return $x
}

# The devices of DEVS ({model nets params name}) grouped as netgen merges them, one-member groups included:
# a list of {key members}, members {name {W L}}; key {fet MODEL GATE BULK {D S} L=..}, {res-parallel MODEL
# {A B} L=..}, {cap MODEL {A B}} (parallel groups first), then {res-series MODEL} per series chain (TOPPORTS:
# the top cell's pins, never inner nodes of a chain).
proc ::fingers::groups {devs topports} {
    set groups [dict create]; set nodeuse [dict create]; set resdevs {}
    foreach d $devs {
        lassign $d model nets params name
        set k [::fingers::kind $model]
        foreach n $nets {dict incr nodeuse $n}
        set wl [::fingers::wl $params $name]
        if {$k eq "fet"} {
            if {[llength $nets] < 4 || $wl eq ""} continue
            lassign $nets dn gn sn bn
            if {$dn eq $sn} continue
            dict lappend groups [list fet $model $gn $bn [lsort [list $dn $sn]] L=[lindex $wl 1]] [list $name $wl]
        } elseif {$k eq "res"} {
            if {[llength $nets] < 2 || $wl eq ""} continue
            lassign $nets a b
            dict lappend groups [list res-parallel $model [lsort [list $a $b]] L=[lindex $wl 1]] [list $name $wl]
            lappend resdevs [list $name $model $a $b $wl]
        } elseif {$k eq "cap"} {
            if {[llength $nets] < 2 || $wl eq ""} continue
            lassign $nets a b
            # a capacitor with both plates on one net (a dummy) is no unit of a merged capacitor
            if {$a eq $b} continue
            dict lappend groups [list cap $model [lsort [list $a $b]]] [list $name $wl]
        }
    }
    set out $groups
    # series chains of resistor units: an inner node is exactly two resistor ends of one model, nothing
    # else on it, not a top pin; the units are joined across inner nodes
    set byend [dict create]
    foreach r $resdevs {
        lassign $r name model a b wl
        dict lappend byend $a $r; dict lappend byend $b $r
    }
    set parent [dict create]
    foreach r $resdevs {dict set parent [lindex $r 0] [lindex $r 0]}
    dict for {n rs} $byend {
        if {[llength $rs] == 2 && [dict get $nodeuse $n] == 2 && $n ni $topports \
            && [lindex $rs 0 1] eq [lindex $rs 1 1] && [lindex $rs 0 0] ne [lindex $rs 1 0]} {
            set a [::fingers::find parent [lindex $rs 0 0]]; set b [::fingers::find parent [lindex $rs 1 0]]
            if {$a ne $b} {dict set parent $a $b}
        }
    }
    set chains [dict create]
    foreach r $resdevs {dict lappend chains [::fingers::find parent [lindex $r 0]] $r}
    dict for {root mem} $chains {
        lappend out [list res-series [lindex $mem 0 1]] [lmap m $mem {list [lindex $m 0] [lindex $m 4]}]
    }
    return $out
}

# Problems of the flat device list DEVS: every group of two or more members whose sizes differ, named with
# its most common size (the first seen of a tie) and its odd members.
proc ::fingers::problems {devs topports} {
    set probs {}
    foreach {key mem} [::fingers::groups $devs $topports] {
        if {[llength $mem] < 2} continue
        set sizes [lsort -unique [lmap m $mem {lindex $m 1}]]
        if {[llength $sizes] < 2} continue
        set cnt [dict create]
        foreach m $mem {dict incr cnt [lindex $m 1]}
        set common [lindex [lsort -stride 2 -index 1 -integer -decreasing $cnt] 0]
        set odd [lmap m $mem {if {[lindex $m 1] eq $common} continue; string cat [lindex $m 0] " (W L " [lindex $m 1] ")"}]
        set tail "[llength $sizes] sizes, most W L $common, odd: [join [lrange $odd 0 3] {; }]"
        if {[lindex $key 0] eq "res-series"} {
            lappend probs "res-series [lindex $key 1]: chain of [llength $mem] units, $tail"
        } else {
            lappend probs "[lindex $key 0] [lindex $key 1] on {[lrange $key 2 end]}: [llength $mem] merged fingers, $tail"
        }
    }
    return $probs
}

proc ::fingers::check {spice top} {
    if {![file readable $spice]} {error "fingers: no netlist $spice"}
    set subs [::fingers::parse [::fingers::readf $spice]]
    set devs [::fingers::flatten $subs $top]
    if {![llength $devs]} {error "fingers: no device in .subckt $top of $spice"}
    return [list [llength $devs] [::fingers::problems $devs [lindex [dict get $subs $top] 0]]]
}
