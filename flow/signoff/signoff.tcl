#!/usr/bin/env tclsh
# Sign-off driver:  tclsh flow/signoff/signoff.tcl CELLDIR CELL ?-steps drc,kdrc,lvs,pex?
#   drc  : Magic drc(full) on a flattened copy (error boxes of `drc listall why`, per rule)
#   kdrc : GDS write (magic) + KLayout sky130A_mr.drc feol beol offgrid (count <item>s; exit 0 required)
#   lvs  : extraction + netgen against CELL.ref.spice, strict pass rule (see notes)
#   pex  : C-only and R+C extracted netlists (CELL_pex.spice, CELL_rcx.spice); in the R+C one, drain = source
#          fets get their second junction island back (flow/signoff/sdfix.tcl)
# Prints one line per step "STEP PASS|FAIL details", logs in CELLDIR, exit 1 on any failure.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow pdk.tcl]
source [file join $root flow signoff sdfix.tcl]
source [file join $root flow signoff fingers.tcl]
if {[catch {set PDK_ROOT $env(PDK_ROOT)}]} {set PDK_ROOT /opt/pdk}
set pdk [file join $PDK_ROOT sky130A]
proc usage {} {puts stderr "usage: tclsh flow/signoff/signoff.tcl CELLDIR CELL ?-steps drc,kdrc,lvs,pex? ?-netlist FILE?"; exit 2}
if {[llength $argv] < 2 || [llength $argv] % 2} usage
set opts [dict create steps drc,kdrc,lvs netlist ""]
foreach {k v} [lrange $argv 2 end] {
    set k [string trimleft $k -]
    if {![dict exists $opts $k]} {puts stderr "signoff: unknown option -$k: legal -steps, -netlist"; exit 2}
    dict set opts $k $v
}
lassign $argv celldir cell
set steps [split [dict get $opts steps] ,]
foreach s $steps {
    if {$s ni {drc kdrc lvs pex}} {puts stderr "signoff: parameter -steps=$s out of range: legal drc,kdrc,lvs,pex"; exit 2}
}
# -netlist FILE: the LVS step compares FILE, an extraction of this same layout made before (CELL.lvs.spice of
# an earlier lvs step), instead of extracting again: for damaged copies of the reference netlist, whose
# layout is unchanged. Only with -steps lvs.
set lvsnet [dict get $opts netlist]
if {$lvsnet ne ""} {
    if {$steps ne "lvs"} {puts stderr "signoff: parameter -netlist needs -steps lvs alone (got -steps [join $steps ,])"; exit 2}
    set lvsnet [file normalize $lvsnet]
    if {![file isfile $lvsnet]} {puts stderr "signoff: parameter -netlist=$lvsnet out of range: legal an existing extracted netlist"; exit 2}
}
set celldir [file normalize $celldir]
if {![file exists [file join $celldir $cell.mag]]} {puts stderr "signoff: no $cell.mag in $celldir"; exit 2}

# Run a magic script (text) in CELLDIR; returns the log path. Script writes its own result files.
proc magic_run {tag body} {
    global celldir root cell
    set scr [file join $celldir _so_$tag.tcl]
    set fh [open $scr w]
    puts $fh "cd [list $celldir]"
    puts $fh "if {\[catch {\n$body\n} err\]} {set f \[open [list [file join $celldir $cell.$tag.err]] w\]; puts \$f \$err; close \$f}"
    puts $fh "quit -noprompt"
    close $fh
    set log [file join $celldir $cell.$tag.log]
    file delete -force [file join $celldir $cell.$tag.err]
    set rc [catch {exec magic -dnull -noconsole -rcfile [file join $root kit magicrc] $scr < /dev/null > $log 2>@1} msg opts]
    file delete $scr
    if {[file exists [file join $celldir $cell.$tag.err]]} {
        error "magic ($tag): [string trim [readf [file join $celldir $cell.$tag.err]]]"
    }
    # a tool that exits non-zero is never read as a result, whatever files it left
    if {$rc} {error "magic ($tag) exited abnormally ([exitinfo $opts $msg]; see [file tail $log])"}
    return $log
}
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
# Exit status of a failed exec, for a message: "exit N" or the signal or the error text.
proc exitinfo {opts msg} {
    set ec [dict get $opts -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS {return "exit [lindex $ec 2]"}
        CHILDKILLED {return "killed by [lindex $ec 2]"}
        default {return [string trim [lindex [split $msg \n] 0]]}
    }
}
proc writef {f d} {set fh [open $f w]; puts -nonewline $fh $d; close $fh}
proc first {lst n} {return [join [lrange $lst 0 [expr {$n-1}]] "; "]}

# Magic drc(full) on a flattened copy. The result file holds Magic's own count (`count N`, from
# `drc list count total`), one line per rule of `drc listall why` ({why} boxes firstbox) and `end`.
# The verdict counts error boxes: the sum of the per-rule box counts, the one number printed (Magic's
# `count total` merges the error tiles of overlapping rules, e.g. 1 for a met1.2 pair (2 boxes) inside an
# nwell.4 well (1 box), so it is only held against the boxes for zero / non-zero).
# A result without its count line, truncated, with an unparsed line, or of an empty layout is an error.
proc step_drc {} {
    global celldir cell
    set res [file join $celldir $cell.drc.txt]
    file delete -force $res
    magic_run drc [string map [list @C@ $cell @R@ [list $res]] {
load @C@ -silent
select top cell
flatten @C@_drcflat
load @C@_drcflat -silent
select top cell
select area
set paint [lindex [what -list] 0]
select clear
if {![llength $paint]} {error "layout @C@ has no shapes (empty, unreadable or missing @C@.mag)"}
drc style drc(full)
if {[drc list style] ne "drc(full)"} {error "drc style drc(full) not set (style is [drc list style])"}
select top cell
drc check
drc catchup
set n [drc list count total]
set f [open @R@ w]
puts $f "count $n"
foreach {why boxes} [drc listall why] {puts $f [list $why [llength $boxes] [lindex $boxes 0]]}
puts $f "end"
close $f
}]
    if {![file exists $res]} {error "magic DRC wrote no result"}
    set lines [split [string trim [readf $res]] \n]
    if {![regexp {^count (\d+)$} [lindex $lines 0] - n]} {
        error "magic DRC result [file tail $res] has no count line (first line: '[lindex $lines 0]')"
    }
    if {[lindex $lines end] ne "end" || [llength $lines] < 2} {error "magic DRC result [file tail $res] is truncated (no end line)"}
    set boxes 0; set rules {}
    foreach l [lrange $lines 1 end-1] {
        if {[catch {llength $l} k] || $k != 3 || ![string is integer -strict [lindex $l 1]] || [lindex $l 1] < 1} {
            error "magic DRC result [file tail $res]: unparsed line '$l'"
        }
        lassign $l why k
        # the rule name ends Magic's text, e.g. "Metal1 spacing < 0.14um (met1.2)"
        set id [expr {[regexp {\(([^()]+)\)\s*$} $why - r] ? $r : $why}]
        dict incr rules $id $k
        incr boxes $k
    }
    if {($n == 0) != ($boxes == 0)} {
        error "magic DRC result [file tail $res] inconsistent: drc list count total $n, drc listall why $boxes error boxes"
    }
    if {$boxes == 0} {return [list 1 "magic drc(full) 0 error boxes"]}
    set l {}; dict for {id k} $rules {lappend l "$id ($k)"}
    set more [expr {[llength $l] > 8 ? "; [expr {[llength $l] - 8}] more rules" : ""}]
    set nr [dict size $rules]
    set what "$boxes error box[expr {$boxes > 1 ? "es" : ""}] in $nr rule[expr {$nr > 1 ? "s" : ""}]"
    return [list 0 "magic drc(full) $what: [first $l 8]$more"]
}

# GDS of the cell (written by magic, refused when the layout has no shapes) through KLayout's sky130A_mr
# deck. KLayout must exit 0 and its report must be a whole report database of this top cell: XML header,
# <report-database> ... </report-database>, <top-cell>CELL</top-cell>, an <items> section whose every
# <item> has a category; anything else is an error, never a count of 0.
proc step_kdrc {} {
    global celldir cell pdk
    set gds [file join $celldir $cell.gds]
    file delete -force $gds
    magic_run gds [string map [list @C@ $cell @G@ [list $gds]] {
load @C@ -silent
select top cell
select area
lassign [what -list] paint - uses
select clear
if {![llength $paint] && ![llength $uses]} {error "layout @C@ has no shapes (empty, unreadable or missing @C@.mag)"}
gds write @G@
}]
    if {![file exists $gds] || [file size $gds] == 0} {error "GDS write failed"}
    set rep [file join $celldir $cell.kdrc.lyrdb]
    file delete -force $rep
    set log [file join $celldir $cell.kdrc.log]
    set rc [catch {exec klayout -b -r [file join $pdk libs.tech klayout drc sky130A_mr.drc] -rd input=$gds \
        -rd top_cell=$cell -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 > $log 2>@1} msg opts]
    # a tool that exits non-zero is never read as a result, whatever report it left
    if {$rc} {error "klayout exited abnormally ([exitinfo $opts $msg]; see [file tail $log]): report not read"}
    if {![file exists $rep]} {error "klayout wrote no report (see $log)"}
    set d [readf $rep]
    set r [file tail $rep]
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>} $d]} {
        error "klayout report $r is not a report database (XML): starts '[string range [string trim $d] 0 40]'"
    }
    if {![regexp {</report-database>\s*$} $d]} {error "klayout report $r is truncated (no closing </report-database>)"}
    if {![regexp {<top-cell>([^<]*)</top-cell>} $d - top]} {error "klayout report $r names no top cell"}
    if {$top ne $cell} {error "klayout report $r is of top cell '$top', not $cell"}
    if {[regexp {<items\s*/>} $d]} {
        set items ""
    } elseif {![regexp {<items>(.*)</items>} $d - items]} {error "klayout report $r has no <items> section"}
    set n [regexp -all {<item>} $items]
    # Categories of the items: one per item, or the report is not understood.
    set cats {}; set nc 0
    foreach {- c} [regexp -all -inline {<item>\s*(?:<tags/>\s*|<tags>[^<]*</tags>\s*)?<category>([^<]*)</category>} $items] {
        dict incr cats [string trim $c "'"]; incr nc
    }
    if {$nc != $n} {error "klayout report $r: $n items but $nc with a category read"}
    if {$n == 0} {return [list 1 "klayout sky130A_mr feol/beol/offgrid 0 items"]}
    set l {}; dict for {k v} $cats {lappend l "$k ($v)"}
    set more [expr {[llength $l] > 8 ? "; [expr {[llength $l] - 8}] more rules" : ""}]
    return [list 0 "klayout $n items: [first $l 8]$more"]
}

proc extract_lvs {} {
    global celldir cell
    set sp [file join $celldir $cell.lvs.spice]
    file delete -force $sp
    file mkdir [file join $celldir ext]
    magic_run ext [string map [list @C@ $cell @S@ [list $sp] @D@ [list [file join $celldir ext]]] {
load @C@ -silent
select top cell
extract path @D@
extract all
ext2spice lvs
ext2spice -p @D@ -o @S@
}]
    if {![file exists $sp]} {error "extraction wrote no netlist"}
    return $sp
}

# Strict netgen verdict from an output file: returns {ok message}. A report that can't be read (no
# "Final result" line, e.g. truncated or empty) fails; every finding is named in netgen's own words.
proc lvs_verdict {out} {
    set d [readf $out]
    set finals [regexp -all -inline -line {^Final result:.*$} $d]
    set last [lindex $finals end]
    set bad {}
    if {$last eq ""} {
        lappend bad "netgen report without a Final result line ([string length $d] bytes: truncated or not a netgen report)"
    } elseif {![string match "*Circuits match uniquely*" $last]} {
        lappend bad "final: [string trim [string range $last 13 end]]"
    }
    # flat runs end with "Property errors were found."; a hierarchical run reports a subcell's as "Netlists match
    # uniquely with property errors." and its top "Final result" can still read "Circuits match uniquely"
    if {[regexp -nocase -line {^.*property errors.*$} $d m]} {lappend bad [string trim $m]}
    set deltas [regexp -all -inline -line {^\s*\S+\s+circuit1:.*\(delta=[^)]*\)\s*$} $d]
    if {[llength $deltas]} {lappend bad "Property errors: [llength $deltas] value(s) past tolerance, first: [string trim [regsub -all {\s+} [lindex $deltas 0] { }]]"}
    if {[string first "**Mismatch**" $d] >= 0} {lappend bad "**Mismatch** present"}
    if {[regexp -nocase -line {^.*failed pin matching.*$} $d m]} {lappend bad [string trim $m]}
    if {[llength $bad]} {return [list 0 [join $bad "; "]]}
    return [list 1 "netgen: circuits match uniquely"]
}

# Ports and element count of subckt CELL in a SPICE file: {ports count}. Errors on a file that is
# missing or holds no .subckt CELL (an empty extraction).
proc subckt_info {file cell} {
    if {![file exists $file]} {error "no netlist $file"}
    set in 0; set ports {}; set n 0; set found 0
    foreach line [split [readf $file] \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [string tolower [lindex [split $l] 0]]
        if {$w eq ".subckt" && [lindex [split $l] 1] eq $cell} {
            set in 1; set found 1
            foreach p [lrange [regexp -all -inline {\S+} $l] 2 end] {if {[string match *=* $p]} break; lappend ports $p}
            continue
        }
        if {!$in} continue
        if {$w eq ".ends"} {set in 0; continue}
        if {[string index $l 0] eq "+"} {
            if {$n == 0} {foreach p [lrange [regexp -all -inline {\S+} $l] 1 end] {if {[string match *=* $p]} break; lappend ports $p}}
            continue
        }
        incr n
    }
    if {!$found} {error "no .subckt $cell in [file tail $file] (empty or broken netlist, [file size $file] bytes)"}
    return [list $ports $n]
}

# The block's xschem symbol, where it has one (flow/mksym.tcl's table; the path under the checkout): "" if none.
proc symbol_of {cell} {
    set top $::root
    if {![info exists ::mksym::table]} {
        namespace eval ::mksym {variable library 1}
        # sourced in this proc's scope: the script's own `set root` stays a local variable here
        source [file join $top flow mksym.tcl]
    }
    foreach {name spice sym} $::mksym::table {
        if {$name eq $cell} {return [file join $top $sym]}
    }
    return ""
}

# The kit's netgen setup file (its device tolerances are read from it by the LVS tests).
proc netgen_setup {} {
    global pdk
    return [file join $pdk libs.tech netgen sky130A_setup.tcl]
}

# LVS of the extracted netlist SP against the reference REF (both with .subckt CELL): netgen, then the checks
# netgen does not make. netgen pairs the top cell's pins by name, so the pin ORDER (what every parent netlist,
# symbol and extracted-view bench connects by) is compared here: layout .subckt line = reference .subckt
# line = the block's symbol. netgen holds merged devices to its tolerance, so the fingers it merges are held
# identical here (flow/signoff/fingers.tcl).
proc lvs_compare {sp ref} {
    global celldir cell
    set out [file join $celldir $cell.lvs.txt]
    file delete -force $out
    # both netlists must hold the cell (an empty extraction is an error, before netgen sees it)
    set a [subckt_info $sp $cell]; set b [subckt_info $ref $cell]
    set log [file join $celldir $cell.netgen.log]
    set rc [catch {exec netgen -batch lvs "$sp $cell" "$ref $cell" [netgen_setup] $out > $log 2>@1} msg opts]
    if {$rc} {error "netgen exited abnormally ([exitinfo $opts $msg]; see [file tail $log])"}
    if {![file exists $out]} {error "netgen wrote no report (see [file tail $log])"}
    set bad {}
    if {[lindex $a 0] ne [lindex $b 0]} {
        lappend bad "port order differs: layout {[lindex $a 0]} schematic {[lindex $b 0]}"
    }
    set sym [symbol_of $cell]
    if {$sym ne ""} {
        if {[catch {::mksym::sym_pins $sym} sp2]} {error "symbol: $sp2"}
        if {$sp2 ne [lindex $b 0]} {lappend bad "port order differs: symbol [file tail $sym] {$sp2} schematic {[lindex $b 0]}"}
    }
    if {[lindex $a 1] == 0 && [lindex $b 1] == 0} {
        # netgen does not compare cells without devices ("Not checked"). For such a cell (a bare
        # ring) both netlists must be device-free and carry the same ports (in order, above).
        set msg "device-free cell: no devices in layout or reference, ports {[lindex $a 0]}"
    } else {
        lassign [lvs_verdict $out] ok msg
        if {!$ok} {lappend bad $msg}
        set fok 1
        foreach {side f} [list layout $sp schematic $ref] {
            lassign [::fingers::check $f $cell] ndev fp
            if {[llength $fp]} {set fok 0; lappend bad "$side: merged fingers not identical: [join [lrange $fp 0 2] { | }]"}
        }
        if {$fok} {append msg "; merged fingers identical (layout and schematic)"}
    }
    if {[llength $bad]} {return [list 0 [join $bad "; "]]}
    return [list 1 "$msg; port order {[lindex $a 0]}[expr {$sym ne "" ? " = symbol" : ""}]"]
}

proc step_lvs {} {
    global celldir cell lvsnet
    set ref [file join $celldir $cell.ref.spice]
    if {![file exists $ref]} {error "no reference netlist $ref"}
    if {$lvsnet ne ""} {
        lassign [lvs_compare $lvsnet $ref] ok msg
        return [list $ok "$msg (extraction reused: [file tail $lvsnet])"]
    }
    set sp [extract_lvs]
    return [lvs_compare $sp $ref]
}

proc step_pex {} {
    global celldir cell
    set c [file join $celldir ${cell}_pex.spice]
    set rc [file join $celldir ${cell}_rcx.spice]
    file delete -force $c $rc
    file mkdir [file join $celldir pex]
    magic_run pex [string map [list @C@ $cell @S@ [list $c] @D@ [list [file join $celldir pex]]] {
load @C@ -silent
select top cell
extract path @D@
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p @D@ -o @S@
}]
    file mkdir [file join $celldir rcx]
    magic_run rcx [string map [list @C@ $cell @S@ [list $rc] @D@ [list [file join $celldir rcx]]] {
load @C@ -silent
select top cell
flatten @C@_rcflat
load @C@_rcflat -silent
select top cell
cd @D@
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @S@
}]
    foreach f [list $c $rc] {if {![file exists $f]} {error "PEX wrote no [file tail $f]"}}
    # drain = source devices: the flat extraction keeps one of their two islands (flow/signoff/sdfix.tcl)
    if {[catch {::sdfix::apply $rc [file join $celldir rcx ${cell}_rcflat.ext] [file join $celldir pex]} sd]} {
        file delete -force $rc
        error $sd
    }
    set nc [regexp -all -line {^C} [readf $c]]
    set nrc [regexp -all -line {^C} [readf $rc]]
    set nr [regexp -all -line {^R} [readf $rc]]
    # both extracted views connect by position, like the LVS netlist: their pins in the reference's order
    set bad {}
    set ref [file join $celldir $cell.ref.spice]
    if {[file exists $ref]} {
        set want [lindex [subckt_info $ref $cell] 0]
        foreach {f sub} [list $c $cell $rc ${cell}_rcflat] {
            set got [lindex [subckt_info $f $sub] 0]
            if {$got ne $want} {lappend bad "[file tail $f]: port order differs: layout {$got} schematic {$want}"}
        }
    }
    if {[llength $bad]} {return [list 0 [join $bad "; "]]}
    return [list 1 "C-only $nc caps; R+C $nr resistors $nrc caps; [lindex $sd 0] S = D fets given their second island (as/ps = ad/pd)[expr {[file exists $ref] ? "; ports in the reference's order" : ""}]"]
}

set fail 0
foreach s $steps {
    set t0 [clock milliseconds]
    if {[catch {step_$s} r]} {set r [list 0 "error: $r"]}
    lassign $r ok msg
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts [format "%-4s %s %s  %s (%.1f s)" $s [expr {$ok ? "PASS" : "FAIL"}] $cell $msg $dt]
    flush stdout
    if {!$ok} {set fail 1}
}
exit $fail
