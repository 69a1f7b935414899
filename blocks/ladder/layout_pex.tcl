#!/usr/bin/env tclsh
# Extracted view of the ladder distributor for the benches' pex view:
#   tclsh blocks/ladder/layout_pex.tcl ?-view c|rc? ?CELLDIR? ?OUT?
#       -view c (default): the C-only extraction (hierarchical, devices as drawn + wiring C);
#       -view rc: the R+C extraction of a flat copy (about 4900 R: a DC operating point of the
#       benches did not converge within 15 min on it, gmin stepping)
#       (defaults build/ladder_lay/ladder_n1_core, build/ladder_lay/ladder_all_pex.spice)
# 1. flow/signoff/signoff.tcl CELLDIR ladder_n1_core -steps pex (C-only and R+C on a flat copy),
#    the R+C subckt renamed ladder_n1_core with the pins of CELLDIR/ladder_n1_core.sch.spice
#    (the core cut out of the schematic); fails when the pin sets differ.
# 2. OUT = build/ladder/ladder_all.spice with, inside .subckt ladder_n1, the core's devices
#    (ladders, taps, cascodes, masters) replaced by one instance of that extracted subckt.
#    PARTIAL VIEW: only the core of N=1 is extracted; the trim DAC, decoder and input pfets of
#    ladder_n1 and the whole ladder_n2 / ladder_n3 stay schematic (they have no layout yet), so
#    only the n1 rows of a bench run on OUT describe layout parasitics.
# Writes to temporary files, renamed on success.
set root [file normalize [file join [file dirname [info script]] .. ..]]
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc writef {f d} {set fh [open $f.tmp w]; puts -nonewline $fh $d; close $fh; file rename -force $f.tmp $f}
proc die {m} {puts stderr "layout_pex: $m"; exit 1}
set view c
if {[lindex $argv 0] eq "-view"} {set argv [lassign $argv - view]}
if {$view ni {c rc}} {die "parameter -view=$view out of range: legal c|rc"}
lassign $argv celldir out
set cell ladder_n1_core
if {$celldir eq ""} {set celldir [file join $root build ladder_lay $cell]}
if {$out eq ""} {set out [file join $root build ladder_lay ladder_all_pex.spice]}
set celldir [file normalize $celldir]; set out [file normalize $out]
if {![file exists [file join $celldir $cell.mag]]} {die "parameter CELLDIR=$celldir out of range: legal a directory holding $cell.mag (tclsh blocks/ladder/layout_ladder.tcl)"}
if {[string first [file join $root build]/ $out] != 0} {die "parameter OUT=$out out of range: legal a file under [file join $root build]"}
set all [file join $root build ladder ladder_all.spice]
if {![file exists $all]} {die "no $all (tclsh blocks/ladder/gen_ladder_netlist.tcl)"}
set core [file join $celldir $cell.sch.spice]
if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" [readf $core] - cpins]} {die "no .subckt $cell in $core"}
set cdevs {}
foreach l [split [readf $core] \n] {if {[string match X* $l]} {lappend cdevs [lindex $l 0]}}

set t0 [clock milliseconds]
catch {exec tclsh [file join $root flow signoff signoff.tcl] $celldir $cell -steps pex 2>@1} so
puts [string trim $so]
set rc [file join $celldir [expr {$view eq "rc" ? "${cell}_rcx.spice" : "${cell}_pex.spice"}]]
if {![regexp {pex\s+PASS} $so] || ![file exists $rc]} {die "PEX failed"}
set d [string map {"\n+" " "} [readf $rc]]
if {![regexp -line "^\\.subckt\\s+(${cell}_rcflat|$cell)\\s+(.*)\$" $d line name lpins]} {die "no .subckt $cell in $rc"}
if {[lsort $lpins] ne [lsort $cpins]} {die "pins differ: layout {$lpins} core reference {$cpins}"}
set d [string map [list $line ".subckt $cell [join $cpins { }]"] $d]
set d [regsub -all -line "^\\.ends\\s+$name\\s*$" $d ".ends"]
# Capacitors on nodes that nothing but capacitors touch (ext2spice -hierarchy writes parent-level
# coupling caps to ladder-cell internal nodes it does not export as subckt pins): those nodes float,
# and a DC operating point is singular. Dropped and counted.
proc floating_caps {d} {
    set cur ""; set x {}; set out {}; set nd 0
    set lines [split $d \n]
    foreach l $lines {
        if {[regexp {^\.subckt (\S+) (.*)} $l - cur p]} {foreach n $p {dict set x $cur,$n 1}; continue}
        if {[string match .ends* $l]} {set cur ""; continue}
        if {$cur ne "" && [string match X* $l]} {foreach n [lrange $l 1 end-1] {dict set x $cur,$n 1}}
    }
    set cur ""
    foreach l $lines {
        if {[regexp {^\.subckt (\S+)} $l - cur]} {lappend out $l; continue}
        if {[string match .ends* $l]} {set cur ""; lappend out $l; continue}
        if {$cur ne "" && [string match C* $l]} {
            set fl 0
            foreach n [lrange $l 1 2] {if {$n ne "0" && ![dict exists $x $cur,$n]} {set fl 1}}
            if {$fl} {incr nd; continue}
        }
        lappend out $l
    }
    return [list [join $out \n] $nd]
}
lassign [floating_caps $d] d ndrop
writef $rc $d

# hybrid ladder_all: core devices of ladder_n1 -> Xcore
set lines [split [string map {"\n+" " "} [readf $all]] \n]
set o {}; set in 0; set nrem 0
foreach l $lines {
    set w [string tolower [lindex $l 0]]
    if {$w eq ".subckt" && [lindex $l 1] eq "ladder_n1"} {set in 1; lappend o $l; continue}
    if {$in && $w eq ".ends"} {
        lappend o "* extracted core (blocks/ladder/layout_pex.tcl): ladders, taps, cascodes, masters"
        lappend o "Xcore [join $cpins { }] $cell"
        lappend o $l; set in 0; continue
    }
    if {$in && [lindex $l 0] in $cdevs} {incr nrem; continue}
    lappend o $l
}
if {$nrem != [llength $cdevs]} {die "removed $nrem of [llength $cdevs] core devices from ladder_n1 in $all"}
set txt "* ladder_all with the extracted core of ladder_n1 (partial pex view, see blocks/ladder/layout_pex.tcl)\n"
append txt [join $o \n] \n
append txt "* ---- R+C extraction of $cell (flow/signoff/signoff.tcl -steps pex)\n"
append txt $d
writef $out $txt
set nr [regexp -all -line {^R} $d]; set nc [regexp -all -line {^C} $d]
puts "layout_pex: $out (ladder_n1 core extracted: $nr R, $nc C, $ndrop C on floating nodes dropped; [llength $cdevs] schematic devices replaced) ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
