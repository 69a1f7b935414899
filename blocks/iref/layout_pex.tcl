#!/usr/bin/env tclsh
# Extraction of the iref layout for the benches' pex view:
#   tclsh blocks/iref/layout_pex.tcl ?CELLDIR? ?SCHEMATIC?   (defaults build/iref, blocks/iref/iref.spice)
# Runs flow/signoff/signoff.tcl CELLDIR iref -steps pex (C-only iref_pex.spice, R+C on a flat copy
# iref_rcx.spice), then renames the R+C subckt (iref_rcflat) to iref and writes its pin list in
# the schematic's order; fails when the pin sets differ. Writes to a temporary file, renamed on
# success.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow pdk.tcl]
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc die {m} {puts stderr "layout_pex: $m"; exit 1}
lassign $argv celldir sch
if {$celldir eq ""} {set celldir [file join $root build iref]}
if {$sch eq ""} {set sch [file join $root blocks iref iref.spice]}
set celldir [file normalize $celldir]
if {![file exists [file join $celldir iref.mag]]} {die "parameter CELLDIR=$celldir out of range: legal a directory holding iref.mag"}
if {![file exists $sch]} {die "parameter SCHEMATIC=$sch out of range: legal an existing file with .subckt iref"}
# schematic pins (continuation lines joined)
set txt [string map {"\n+" " "} [readf $sch]]
if {![regexp -line -nocase {^\.subckt\s+iref\s+(.*)$} $txt - spins]} {die "no .subckt iref in $sch"}
set spins [regsub -all {\s+\S+=\S+} $spins ""]
set t0 [clock milliseconds]
catch {exec tclsh [file join $root flow signoff signoff.tcl] $celldir iref -steps pex 2>@1} so
puts [string trim $so]
set rc [file join $celldir iref_rcx.spice]
if {![regexp {pex\s+PASS} $so] || ![file exists $rc]} {die "PEX failed"}
set d [string map {"\n+" " "} [readf $rc]]
if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $d line name lpins]} {die "no .subckt in $rc"}
if {[lsort $lpins] ne [lsort $spins]} {die "pins differ: layout {$lpins} schematic {$spins}"}
set d [string map [list $line ".subckt iref [join $spins { }]"] $d]
set d [regsub -all -line "^\\.ends\\s+$name\\s*$" $d ".ends"]
set d [string map [list "created from $name.ext" "created from $name.ext (subckt renamed iref by blocks/iref/layout_pex.tcl)"] $d]
set fh [open $rc.tmp w]; puts -nonewline $fh $d; close $fh
file rename -force $rc.tmp $rc
set nr [regexp -all -line {^R} $d]; set nc [regexp -all -line {^C} $d]; set nx [regexp -all -line {^X} $d]
puts "layout_pex: $rc subckt iref ([join $spins { }]): $nx devices, $nr R, $nc C ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
# Transient copy iref_rcx_tran.spice: the same netlist with every extracted wire resistor below
# 10 kohm shorted (its two nodes merged, a port name kept) and capacitors between merged nodes
# dropped. For the start-up transient only (bench_startup dut_pex): wire R x node C is below 10 ns
# there against a ms settling time, while the 4400-node R network made one pex start-up corner
# take 3-4 min. The DC benches keep the full R+C netlist.
set rthr 1e4
array set par {}
proc find {n} {
    global par
    while {[info exists par($n)] && $par($n) ne $n} {set n $par($n)}
    return $n
}
set ports [lrange [regexp -inline -line {^\.subckt\s+iref\s+(.*)$} $d] 1 1]
set ports [lindex $ports 0]
set lines [split $d \n]
foreach l $lines {
    if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l - a b v]} continue
    if {![string is double -strict $v] || $v >= $rthr} continue
    set ra [find $a]; set rb [find $b]
    if {$ra eq $rb} continue
    # a port (or a plain net name) wins as the representative
    if {$rb in $ports || ($ra ni $ports && [string first . $ra] >= 0 && [string first . $rb] < 0)} {set par($ra) $rb} else {set par($rb) $ra}
}
set outl {}
set nr 0; set nc 0
foreach l $lines {
    if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l - a b v] && [string is double -strict $v] && $v < $rthr} continue
    if {[regexp {^[RCX]} $l]} {
        set w [split $l " "]
        set i [expr {[string match X* $l] ? [llength $w] : 3}]
        set nw [list [lindex $w 0]]
        for {set k 1} {$k < [llength $w]} {incr k} {
            set t [lindex $w $k]
            if {$k < $i && ![string match *=* $t] && ![string match sky130* $t] && ![string is double -strict $t]} {set t [find $t]}
            if {[string match sky130* $t]} {set i 0}
            lappend nw $t
        }
        if {[regexp {^[RC]} $l] && [lindex $nw 1] eq [lindex $nw 2]} continue
        if {[string match R* $l]} {incr nr}
        if {[string match C* $l]} {incr nc}
        set l [join $nw " "]
    }
    lappend outl $l
}
set tr [file join $celldir iref_rcx_tran.spice]
set fh [open $tr.tmp w]; puts -nonewline $fh [join $outl \n]; close $fh
file rename -force $tr.tmp $tr
puts "layout_pex: $tr (wire R < [expr {$rthr/1e3}] kohm shorted): $nr R, $nc C"
