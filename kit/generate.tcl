#!/usr/bin/env tclsh
# tclsh kit/generate.tcl GEN CELL OUTDIR ?key value ...?
# Runs bk::GEN CELL key value ... inside magic (batch, kit/magicrc) on a temporary directory,
# and moves it to OUTDIR only on success. On failure it deletes the temporary directory,
# prints the generator's error message and exits 1 (OUTDIR, if it existed, is left untouched).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow pdk.tcl]
proc die {msg} {puts stderr "generate: $msg"; exit 1}
if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
    die "usage: tclsh kit/generate.tcl GEN CELL OUTDIR ?key value ...?"
}
set argv [lassign $argv gen cell outdir]
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {die "parameter CELL=$cell out of range: legal \[A-Za-z_\]\[A-Za-z0-9_\]*"}
if {![regexp {^[a-z_][a-z0-9_]*$} $gen]} {die "parameter GEN=$gen out of range: legal a generator name"}
set outdir [file normalize $outdir]
file mkdir [file dirname $outdir]
set tmp "$outdir.tmp[pid]"
file delete -force $tmp
file mkdir $tmp
set script [file join $tmp _gen.tcl]
set fh [open $script w]
puts $fh [string map [list @ROOT@ [list $root] @TMP@ [list $tmp] @GEN@ [list $gen] @CELL@ [list $cell] @ARGS@ [list $argv]] {
namespace eval bk {variable outdir @TMP@}
set _rc [catch {
    source [file join @ROOT@ kit kit.tcl]
    if {[info commands ::bk::@GEN@] eq ""} {error "generate: unknown generator @GEN@ (no proc bk::@GEN@)"}
    bk::@GEN@ @CELL@ {*}@ARGS@
} _err]
set _fh [open [file join @TMP@ [expr {$_rc ? "_gen.err" : "_gen.ok"}]] w]
puts $_fh $_err
close $_fh
if {$_rc && [info exists ::env(BK_DEBUG)]} {puts stderr $::errorInfo}
quit -noprompt
}]
close $fh
set log [file join $tmp _gen.log]
set t0 [clock milliseconds]
catch {exec magic -dnull -noconsole -rcfile [file join $root kit magicrc] $script < /dev/null > $log 2>@1}
set ok [file exists [file join $tmp _gen.ok]]
set missing {}
foreach f [list $cell.mag $cell.ref.spice $cell.rec.tcl] {
    if {![file exists [file join $tmp $f]]} {lappend missing $f}
}
if {!$ok || [llength $missing]} {
    if {[file exists [file join $tmp _gen.err]]} {
        set fh [open [file join $tmp _gen.err]]; set msg [string trim [read $fh]]; close $fh
    } elseif {!$ok} {
        set fh [open $log]; set msg "magic ended without result; log tail: [join [lrange [split [read $fh] \n] end-15 end] \n]"; close $fh
    } else {
        set msg "generator bk::$gen wrote no [join $missing {, }]"
    }
    if {[info exists env(BK_DEBUG)]} {catch {puts stderr [exec cat $log]}}
    file delete -force $tmp
    puts stderr $msg
    exit 1
}
file delete [file join $tmp _gen.ok] $script
file rename -force $log [file join $tmp $cell.gen.log]
file delete -force $outdir
file rename $tmp $outdir
puts "generate: $gen $cell -> $outdir ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
