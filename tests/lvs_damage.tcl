# LVS on damaged copies (issue 35): sourced by the block suites after their own LVS case.
#
#   source tests/lvs_damage.tcl;  ::lvsd::cases CELLDIR CELL ?PREFIX?
#
# CELLDIR holds a layout that passed `flow/signoff/signoff.tcl CELLDIR CELL -steps lvs` (so CELL.lvs.spice,
# its extraction, is there). Each damage below is an edit of a COPY of the LVS reference CELL.ref.spice (the
# schematic side), written to build/lvs_damage/CELL/<damage>/ with a first line saying it is a deliberate test
# bug; then LVS alone (signoff.tcl -steps lvs -netlist CELLDIR/CELL.lvs.spice: the layout is unchanged, so its
# extraction is reused) must fail, or pass where it says so. The tolerance is read from the kit's netgen setup
# file at test time. The same fixed list runs on every design:
#   undamaged            the copy as it is                                                    -> PASS
#   w-past / w-inside    one device (every finger of one merged device) W x (1 + tol +/- 0.1 %) -> FAIL (netgen
#                        "Property errors") / PASS
#   l-past / l-inside    the same on L
#                        (a cell of fixed-layout devices only, the pnp array: model-size, one device of the other size)
#   fet-fingers-* / res-units-*   one finger of the largest parallel fet (n fingers) / one unit of the longest series
#                        resistor chain (n units), each where the cell has one:
#     sum-past           changed by n x (tol + 0.1 %): the merged W (L) moves just past the tolerance -> FAIL, netgen
#                        "Property errors" (the setup sees the merged sum)
#     sum-inside         changed by n x (tol - 0.1 %): the merged W (L) moves just inside, netgen finds no property
#                        error; LVS FAILS on "merged fingers not identical" (flow/signoff/fingers.tcl)
#     2pc                2 % wide (long): netgen passes it (the sum moves 2/n %); LVS FAILS on "merged fingers not
#                        identical"
#   ports-swapped        the first two pins of the reference's .subckt line swapped -> FAIL "port order differs"
#                        (a one-pin cell, the ring: port-renamed)
namespace eval ::lvsd {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $::lvsd::root flow signoff fingers.tcl]
proc ::lvsd::readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc ::lvsd::writef {f d} {set fh [open $f w]; puts -nonewline $fh $d; close $fh}

# model -> {w TOL l TOL} from the kit's netgen setup file (the `tolerance` lines of each device list)
proc ::lvsd::tolerances {setup} {
    if {![file readable $setup]} {error "netgen setup $setup not readable"}
    set tol [dict create]; set devs {}
    foreach l [split [::lvsd::readf $setup] \n] {
        set l [string trim $l]
        if {[regexp {^set devices \{\}} $l]} {set devs {}; continue}
        if {[regexp {^lappend devices (.*)$} $l - ds]} {lappend devs {*}$ds; continue}
        if {[regexp {^property "-circuit2 \$dev" tolerance (.*)$} $l - t]} {
            set d {}
            foreach p $t {dict set d [lindex $p 0] [lindex $p 1]}
            foreach m $devs {dict set tol $m $d}
        }
    }
    if {![dict size $tol]} {error "no tolerance line read from $setup"}
    return $tol
}

# Device lines of a SPICE text: list of {lineno subckt name model nets params}, params a dict with lower-case
# keys -> value; '+' continuation lines are not used by the kit's references (error if a device line has one).
proc ::lvsd::devices {text} {
    set out {}; set cur ""; set i -1
    set lines [split $text \n]
    foreach l $lines {
        incr i
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $t]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {set cur [lindex $w 1]; continue}
        if {$k eq ".ends"} {set cur ""; continue}
        if {$k eq "+"} {error "continuation line $i: not handled"}
        if {$cur eq "" || ![string match x* $k]} continue
        set mi -1
        for {set j 1} {$j < [llength $w]} {incr j} {if {[string match sky130_fd_pr__* [lindex $w $j]]} {set mi $j; break}}
        if {$mi < 0} continue
        set p [dict create]
        foreach kv [lrange $w [expr {$mi + 1}] end] {
            if {[regexp {^([^=]+)=(.*)$} $kv - a b]} {dict set p [string tolower $a] $b}
        }
        lappend out [list $i $cur [lindex $w 0] [lindex $w $mi] [lrange $w 1 [expr {$mi - 1}]] $p]
    }
    return $out
}

# Set parameter KEY (any case) of the device on line I of TEXT to VALUE (the key must be on the line).
proc ::lvsd::setparam {text i key value} {
    set lines [split $text \n]
    set l [lindex $lines $i]
    set n [regsub -nocase "(\\s)${key}=\\S+" $l "\\1${key}=$value" l2]
    if {$n != 1} {error "line $i has no single $key=: $l"}
    lset lines $i $l2
    return [join $lines \n]
}

# Merged devices of the reference, grouped as the LVS step's finger check groups them (::fingers::groups of
# flow/signoff/fingers.tcl, on the device lines of each subckt, its nets and pins named SUBCKT/NET):
#   fet: same model, gate, bulk, {drain source} and L (drain = source ones left out)
#   cap: MIM capacitors of one model on the same two nets (both plates on one net, dummies, left out)
#   res: series chains of units (inner node on exactly two unit ends and nothing else, not a pin)
# A group holding a line with m= / mult= other than 1 (one line, many fingers) is left out.
# Returns a list of {kind param lines}: PARAM the one that adds (w for fets and capacitors, l for resistor
# chains), LINES the line numbers.
proc ::lvsd::merged {text} {
    set pins {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt"} {foreach p [lrange $w 2 end] {lappend pins "[lindex $w 1]/$p"}}
    }
    set devs {}; set multi [dict create]
    foreach d [::lvsd::devices $text] {
        lassign $d i sub name model nets p
        foreach k {m mult} {if {[dict exists $p $k] && [dict get $p $k] != 1} {dict set multi $i 1}}
        lappend devs [list $model [lmap n $nets {string cat $sub/ $n}] $p $i]
    }
    set out {}
    foreach {key mem} [::fingers::groups $devs $pins] {
        set lines [lmap m $mem {lindex $m 0}]
        if {[llength [lmap i $lines {if {[dict exists $multi $i]} {set i} else continue}]]} continue
        switch [lindex $key 0] {
            fet - cap {lappend out [list [lindex $key 0] w $lines]}
            res-series {lappend out [list res l [lsort -integer $lines]]}
        }
    }
    return $out
}

# The fixed damage list for TEXT with tolerances TOL: list of {name expect text note}; EXPECT is PASS or a
# regexp the FAIL line must match. What applies to the cell's devices runs (an error when none of the size
# damages applies: every design gets at least one):
#   size:     one merged fet (else MIM capacitor, else series resistor chain): W and L past / inside (a
#             res_xhigh_po_0p35 line has no W: its width is its model name); a fixed-layout device (the pnp)
#             instead gets the other size of its model (W0p68L0p68 <-> W3p40L3p40);
#   fingers:  the largest parallel fet (fet-fingers-*) and the longest series resistor chain (res-units-*);
#   ports:    two pins swapped, or, for a one-pin cell, the pin renamed.
proc ::lvsd::damages {text tol cell} {
    set devs [::lvsd::devices $text]
    set byline [dict create]
    foreach d $devs {dict set byline [lindex $d 0] $d}
    set groups [::lvsd::merged $text]
    set out {}
    lappend out [list undamaged PASS $text "as it is"]
    set sized 0
    # one device: the merged fet with the fewest fingers (first in file order among those); else a merged MIM
    # capacitor; else a series resistor chain (its L: every unit scaled; its W where the lines give one, a
    # res_xhigh_po_0p35 / _0p69 .. width being its model name)
    set one ""
    foreach kind {fet cap res} {
        set gs [lmap g $groups {if {[lindex $g 0] ne $kind} continue; set g}]
        if {![llength $gs]} continue
        set one [lindex [lsort -integer -index 0 [lmap g $gs {list [llength [lindex $g 2]] [lindex $g 2 0] $g}]] 0 2 2]
        break
    }
    if {$one ne ""} {
        set model [lindex [dict get $byline [lindex $one 0]] 3]
        foreach par {w l} {
            if {![dict exists [lindex [dict get $byline [lindex $one 0]] 5] $par]} continue
            if {![dict exists $tol $model $par]} {error "no $par tolerance for $model in the netgen setup"}
            set t [dict get $tol $model $par]
            foreach {side f} [list past [expr {1 + $t + 0.001}] inside [expr {1 + $t - 0.001}]] {
                set txt $text; set names {}
                foreach i $one {
                    set d [dict get $byline $i]
                    set v [dict get [lindex $d 5] $par]
                    set txt [::lvsd::setparam $txt $i $par [format %.6g [expr {$v * $f}]]]
                    lappend names [lindex $d 2]
                }
                set exp [expr {$side eq "past" ? {Property errors} : "PASS"}]
                lappend out [list $par-$side $exp $txt "$model [join [lrange $names 0 3] ,][expr {[llength $names] > 4 ? ",.." : ""}] (one merged device, [llength $names] finger(s) / unit(s)): $par x [format %.4f $f] (tolerance $t)"]
            }
            set sized 1
        }
    }
    # fixed-layout devices (no W / L property): the other size of the model
    if {!$sized} {
        foreach d $devs {
            set m [lindex $d 3]
            if {[regexp {W0p68L0p68} $m]} {set m2 [string map {W0p68L0p68 W3p40L3p40} $m]} elseif {[regexp {W3p40L3p40} $m]} {set m2 [string map {W3p40L3p40 W0p68L0p68} $m]} else continue
            set lines [split $text \n]
            set l [lindex $lines [lindex $d 0]]
            lset lines [lindex $d 0] [string map [list $m $m2] $l]
            lappend out [list model-size {Netlists do not match|Property errors|\*\*Mismatch\*\*} [join $lines \n] "[lindex $d 2] in subckt [lindex $d 1]: $m -> $m2 (a fixed-layout device of the other size)"]
            set sized 1
            break
        }
    }
    if {!$sized && [llength $devs]} {error "no device in the reference of $cell whose size a damage can change"}
    # finger cases: the largest parallel fet and the longest series resistor chain
    foreach {kind tag what} {fet fet-fingers "parallel fingers" res res-units "series units"} {
        set gs [lmap g $groups {if {[lindex $g 0] ne $kind || [llength [lindex $g 2]] < 2} continue; set g}]
        if {![llength $gs]} continue
        set big [lindex [lsort -integer -decreasing -index 0 [lmap g $gs {list [llength [lindex $g 2]] [lindex $g 2 0] $g}]] 0 2]
        set n [llength [lindex $big 2]]
        set par [lindex $big 1]
        set i [lindex $big 2 0]
        set d [dict get $byline $i]
        set model [lindex $d 3]
        if {![dict exists $tol $model $par]} {error "no $par tolerance for $model in the netgen setup"}
        set t [dict get $tol $model $par]
        set v [dict get [lindex $d 5] $par]
        foreach {name f exp} [list \
                sum-past [expr {1 + $n * ($t + 0.001)}] {Property errors} \
                sum-inside [expr {1 + $n * ($t - 0.001)}] {merged fingers not identical} \
                2pc 1.02 {merged fingers not identical}] {
            set txt [::lvsd::setparam $text $i $par [format %.6g [expr {$v * $f}]]]
            set moved [expr {100.0 * ($f - 1) / $n}]
            lappend out [list $tag-$name $exp $txt "$model [lindex $d 2]: one of $n $what, $par x [format %.4f $f] (merged $par moves [format %.3f $moved] %, tolerance [expr {100 * $t}] %)"]
        }
    }
    # ports: the first two pins of the .subckt CELL line swapped (a one-pin cell: the pin renamed)
    set lines [split $text \n]; set k -1; set done 0
    foreach l $lines {
        incr k
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            if {[llength $w] >= 4} {
                set a [lindex $w 2]; set b [lindex $w 3]
                lset lines $k [join [concat [lrange $w 0 1] [list $b $a] [lrange $w 4 end]] " "]
                lappend out [list ports-swapped {port order differs} [join $lines \n] "pins $a and $b swapped on the .subckt $cell line"]
            } elseif {[llength $w] == 3} {
                set a [lindex $w 2]
                lset lines $k [join [list [lindex $w 0] $cell ${a}_X] " "]
                lappend out [list port-renamed {port order differs|ports differ|pin} [join $lines \n] "the one pin $a renamed ${a}_X on the .subckt $cell line"]
            } else {error "the .subckt $cell line has no pin"}
            set done 1; break
        }
    }
    if {!$done} {error "no .subckt $cell line in the reference"}
    return $out
}

# Run the damage list on CELLDIR/CELL; one ::t::case per damage, named PREFIX<damage>.
proc ::lvsd::cases {celldir cell {prefix lvs-damage-}} {
    variable root
    set ext [file join $celldir $cell.lvs.spice]
    set ref [file join $celldir $cell.ref.spice]
    if {![file exists $ext] || ![file exists $ref]} {
        ::t::record ${prefix}list FAIL "no extraction $ext or reference $ref (the LVS case must run first)"
        return
    }
    if {[catch {
        set pdk [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A]
        set tol [::lvsd::tolerances [file join $pdk libs.tech netgen sky130A_setup.tcl]]
        set list [::lvsd::damages [::lvsd::readf $ref] $tol $cell]
    } err]} {
        ::t::record ${prefix}list FAIL "damage list not built: $err"
        return
    }
    set base [file join $root build lvs_damage $cell]
    file delete -force $base
    # the copies, then LVS on each, NPROC at a time
    set jobs {}
    foreach dm $list {
        lassign $dm name exp txt note
        set d [file join $base $name]
        file mkdir $d
        file copy [file join $celldir $cell.mag] $d
        set hdr [expr {$name eq "undamaged" ? "* undamaged copy of $cell.ref.spice (no test bug)" : "* DELIBERATE TEST BUG (tests/lvs_damage.tcl, damage $name): $note"}]
        ::lvsd::writef [file join $d $cell.ref.spice] "$hdr\n$txt"
        lappend jobs [list $name $exp $note $d]
    }
    set nproc [expr {[info exists ::env(NPROC)] && [string is integer -strict $::env(NPROC)] && $::env(NPROC) > 0 ? $::env(NPROC) : [exec nproc]}]
    set cmds [lmap j $jobs {
        lassign $j name exp note d
        list $name [list tclsh [file join $root flow signoff signoff.tcl] $d $cell -steps lvs -netlist $ext]
    }]
    set res [::t::parallel $cmds $nproc]
    foreach j $jobs {
        lassign $j name exp note d
        lassign [dict get $res $name] rc out
        ::t::case $prefix$name {
            set line [lindex [lsearch -inline -all -regexp [split $out \n] {^lvs\s+(PASS|FAIL)}] end]
            if {$line eq ""} {
                list 0 "$note: no lvs line (exit $rc): [string range $out 0 300]"
            } elseif {$exp eq "PASS"} {
                list [expr {$rc == 0 && [regexp {^lvs\s+PASS} $line]}] "$note -> $line"
            } else {
                # a netgen finding, never a crash: the line must be a FAIL naming EXP, without "error:"
                set ok [expr {$rc != 0 && [regexp {^lvs\s+FAIL} $line] && [regexp -- $exp $line] && ![string match "* error: *" $line]}]
                # where the finger check is the finding, netgen itself must have passed the merged device
                if {$exp eq "merged fingers not identical" && [string match "*Property errors*" $line]} {set ok 0}
                list $ok "$note -> $line"
            }
        }
    }
}
