#!/usr/bin/env tclsh
# Extraction of the whole-block layout (bias_top) for the benches' pex view:
#   tclsh blocks/bias_top/layout_pex.tcl ?CELLDIR? ?SCHEMATIC?  (defaults build/bias_top/layout, build/bias_top/bias_top.spice)
# Runs flow/signoff/signoff.tcl CELLDIR bias_top -steps pex (C-only bias_top_pex.spice, R+C on a flat copy
# bias_top_rcx.spice), then renames the R+C subckt (bias_top_rcflat) to bias_top and writes its pin list in
# the schematic's order; fails when the pin sets differ. Writes to a temporary file, renamed on
# success.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow pdk.tcl]
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc die {m} {puts stderr "layout_pex: $m"; exit 1}
lassign $argv celldir sch
if {$celldir eq ""} {set celldir [file join $root build bias_top layout]}
if {$sch eq ""} {set sch [file join $root build bias_top bias_top.spice]}
set celldir [file normalize $celldir]
if {![file exists [file join $celldir bias_top.mag]]} {die "parameter CELLDIR=$celldir out of range: legal a directory holding bias_top.mag"}
if {![file exists $sch]} {die "parameter SCHEMATIC=$sch out of range: legal an existing file with .subckt bias_top"}
# schematic pins (continuation lines joined)
set txt [string map {"\n+" " "} [readf $sch]]
if {![regexp -line -nocase {^\.subckt\s+bias_top\s+(.*)$} $txt - spins]} {die "no .subckt bias_top in $sch"}
set spins [regsub -all {\s+\S+=\S+} $spins ""]
set t0 [clock milliseconds]
catch {exec tclsh [file join $root flow signoff signoff.tcl] $celldir bias_top -steps pex 2>@1} so
puts [string trim $so]
set rc [file join $celldir bias_top_rcx.spice]
if {![regexp {pex\s+PASS} $so] || ![file exists $rc]} {die "PEX failed"}
set d [string map {"\n+" " "} [readf $rc]]
if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $d line name lpins]} {die "no .subckt in $rc"}
if {[lsort $lpins] ne [lsort $spins]} {die "pins differ: layout {$lpins} schematic {$spins}"}
set d [string map [list $line ".subckt bias_top [join $spins { }]"] $d]
set d [regsub -all -line "^\\.ends\\s+$name\\s*$" $d ".ends"]
set d [string map [list "created from $name.ext" "created from $name.ext (subckt renamed bias_top by blocks/bias_top/layout_pex.tcl)"] $d]
set fh [open $rc.tmp w]; puts -nonewline $fh $d; close $fh
file rename -force $rc.tmp $rc
set nr [regexp -all -line {^R} $d]; set nc [regexp -all -line {^C} $d]; set nx [regexp -all -line {^X} $d]
puts "layout_pex: $rc subckt bias_top ([join $spins { }]): $nx devices, $nr R, $nc C ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
