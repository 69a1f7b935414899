#!/usr/bin/env tclsh
# Extracted view of the ladder distributor for the benches' pex view:
#   tclsh blocks/ladder/layout_pex.tcl ?-view rc|c? ?-rmodel kit|generic? ?-nodeset 1|0? ?CELLDIR? ?OUT?
#       -view rc (default): the R+C extraction of a flat copy (~4900 wire R, ~5500 C, 6020 nodes);
#       -view c: the C-only extraction (hierarchical, devices as drawn + wiring C).
#       -rmodel kit (default): the extracted res_xhigh_po units keep the name Magic gives them
#       (sky130_fd_pr__res_xhigh_po_0p35 l=5), the card the schematic (gen_ladder_netlist.tcl), the
#       reference's R1 and the benches' input resistor use: one card everywhere, no mapping.
#       -rmodel generic writes them as sky130_fd_pr__res_xhigh_po w=0.35 (the generic card, ~20 % higher
#       per unit in libs.tech/ngspice than the _0p35 card, whose units are res_xhigh_po__base: 2000/0.35
#       ohm per um + 588 ohm per head); kept only to compare with the earlier mixed-card design
#       (the schematic used the generic card until 2026-12-16, the default then mapped to it).
#       -nodeset 1 (default): .nodeset lines inside .subckt ladder_n1 (ladder_n1-level analog nodes, i.e.
#       the schematic DAC/input nodes off the rails and the core's pins) from an op of the schematic ladder_n1 at
#       tt 27 C 1.80 V, code 16, in the bench_taps_pex circuit. Start values only: the solution does not
#       depend on them (checked: same tap currents to 1e-5 as gmin stepping); Newton from there takes
#       ~20 iterations instead of ~400-500 of gmin stepping (the cause of the "does not converge":
#       one op took 100-150 s with the sparse solver, 32 codes x 3 corners of bench_taps never ended).
#       (defaults build/ladder_lay/ladder_n1_core, build/ladder_lay/ladder_all_pex.spice)
# 1. flow/signoff/signoff.tcl CELLDIR ladder_n1_core -steps pex (C-only and R+C on a flat copy),
#    the extracted subckt renamed ladder_n1_core with the pins of CELLDIR/ladder_n1_core.sch.spice
#    (the core cut out of the schematic); fails when the pin sets differ.
#    The R+C view's drain = source MOSFETs get their second island there (flow/signoff/sdfix.tcl;
#    README "S = D junctions in the flat extraction"), and here after a repeated extraction.
# 2. OUT = build/ladder/ladder_all.spice with, inside .subckt ladder_n1, the core's devices
#    (ladders, taps, cascodes, masters) replaced by one instance of that extracted subckt.
#    PARTIAL VIEW: only the core of N=1 is extracted; the trim DAC, decoder and input pfets of
#    ladder_n1 and the whole ladder_n2 / ladder_n3 stay schematic (they have no layout yet), so
#    only the n1 rows of a bench run on OUT describe layout parasitics (bench_taps_pex runs n1 only).
#    OUT may be CELLDIR/ladder_n1_core_rcx.spice itself (the fault runner's pex contract): it is then
#    replaced by the self-contained hybrid netlist.
# Writes to temporary files, renamed on success.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow pdk.tcl]
source [file join $root flow signoff sdfix.tcl]
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc writef {f d} {set fh [open $f.tmp w]; puts -nonewline $fh $d; close $fh; file rename -force $f.tmp $f}
proc die {m} {puts stderr "layout_pex: $m"; exit 1}
set view rc; set rmodel kit; set nodeset 1
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv k v]
    switch -- $k {
        -view {set view $v} -rmodel {set rmodel $v} -nodeset {set nodeset $v}
        default {die "unknown option $k: legal -view, -rmodel, -nodeset"}
    }
}
if {$view ni {c rc}} {die "parameter -view=$view out of range: legal c|rc"}
if {$rmodel ni {kit generic}} {die "parameter -rmodel=$rmodel out of range: legal kit|generic"}
if {$nodeset ni {0 1}} {die "parameter -nodeset=$nodeset out of range: legal 0|1"}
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
# Ports shorted in the layout (a fault, or a drawing error): Magic 8.3's extresist crashes
# (segfault) on a net that carries two port labels, so the R+C netlist is not written. Then the R+C
# extraction is repeated here with the same recipe (signoff.tcl step_pex) on a flat copy in which
# the second port label of each shorted pair is erased; the lost pin is the same net as the kept
# one, so ladder_n1's node of that name is renamed to the kept name in the hybrid netlist.
set alias {}
if {$view eq "rc" && ![file exists $rc]} {
    set lg [file join $celldir $cell.rcx.log]
    set pairs [expr {[file exists $lg] ? [regexp -all -inline {Ports "(\S+)" and "(\S+)" are electrically shorted} [readf $lg]] : {}}]
    if {![llength $pairs]} {die "PEX failed"}
    set er ""
    foreach {- a b} $pairs {
        if {[dict exists $alias $b] || $b eq $a} continue
        dict set alias $b $a
        append er "findlabel $b\nerase labels\n"
    }
    puts "layout_pex: R+C extraction crashed on shorted ports ([join [lmap {k v} $alias {string cat $k=$v}] {, }]): repeated with the label(s) [join [dict keys $alias] {, }] erased"
    set sd [file join $celldir rcx]; file mkdir $sd
    set scr [file join $celldir _lp_rcx.tcl]
    set fh [open $scr w]
    puts $fh "cd [list $celldir]\nload $cell -silent\nselect top cell\nflatten ${cell}_rcflat\nload ${cell}_rcflat -silent\nselect top cell\n${er}select top cell\ncd [list $sd]"
    puts $fh "extract do resistance\nextract all\next2sim labels on\next2sim\nextresist tolerance 10\nextresist all\next2spice lvs\next2spice cthresh 0\next2spice extresist on\next2spice -o [list $rc]\nquit -noprompt"
    close $fh
    catch {exec magic -dnull -noconsole -rcfile [file join $root kit magicrc] $scr < /dev/null > [file join $celldir $cell.rcx2.log] 2>@1}
    file delete $scr
    if {![file exists $rc]} {die "PEX failed (also with the shorted port labels erased; see $celldir/$cell.rcx2.log)"}
    if {[catch {::sdfix::apply $rc [file join $sd ${cell}_rcflat.ext] [file join $celldir pex]} r]} {die $r}
    puts "layout_pex: S = D devices of the repeated extraction, as/ps set to the drawn second island: [lindex $r 0]"
} elseif {![regexp {pex\s+PASS} $so] || ![file exists $rc]} {die "PEX failed"}
set d [string map {"\n+" " "} [readf $rc]]
if {![regexp -line "^\\.subckt\\s+(${cell}_rcflat|$cell)\\s+(.*)\$" $d line name lpins]} {die "no .subckt $cell in $rc"}
set cpins_l [lmap p $cpins {expr {[dict exists $alias $p] ? [continue] : $p}}]
if {[lsort $lpins] ne [lsort $cpins_l]} {die "pins differ: layout {$lpins} core reference {$cpins_l}"}
set d [string map [list $line ".subckt $cell [join $cpins_l { }]"] $d]
set d [regsub -all -line "^\\.ends\\s+$name\\s*$" $d ".ends"]
# Capacitors on nodes that nothing but capacitors touch (ext2spice -hierarchy writes parent-level
# coupling caps to ladder-cell internal nodes it does not export as subckt pins): those nodes float,
# and a DC operating point is singular. Dropped and counted. Nodes joined by a wire R count as
# connected (the flat R+C netlist has none floating; before, its 1224 wire-node caps were dropped).
proc floating_caps {d} {
    set cur ""; set x {}; set out {}; set nd 0
    set lines [split $d \n]
    foreach l $lines {
        if {[regexp {^\.subckt (\S+) (.*)} $l - cur p]} {foreach n $p {dict set x $cur,$n 1}; continue}
        if {[string match .ends* $l]} {set cur ""; continue}
        if {$cur ne "" && [string match X* $l]} {foreach n [lrange $l 1 end-1] {dict set x $cur,$n 1}}
        if {$cur ne "" && [string match R* $l]} {foreach n [lrange $l 1 2] {dict set x $cur,$n 1}}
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
set nmap [regexp -all -line {^X\S+ .* sky130_fd_pr__res_xhigh_po_0p35 } $d]
if {$rmodel eq "generic"} {
    set nmap [regsub -all -line {^(X\S+ .*) sky130_fd_pr__res_xhigh_po_0p35 } $d {\1 sky130_fd_pr__res_xhigh_po w=0.35 } d]
}
writef $rc $d

# hybrid ladder_all: core devices of ladder_n1 -> Xcore
set lines [split [string map {"\n+" " "} [readf $all]] \n]
set o {}; set in 0; set nrem 0
foreach l $lines {
    set w [string tolower [lindex $l 0]]
    if {$w eq ".subckt" && [lindex $l 1] eq "ladder_n1"} {set in 1; lappend o $l; continue}
    if {$in && $w eq ".ends"} {
        lappend o "* extracted core (blocks/ladder/layout_pex.tcl): ladders, taps, cascodes, masters"
        lappend o "Xcore [join $cpins_l { }] $cell"
        lappend o $l; set in 0; continue
    }
    if {$in && [lindex $l 0] in $cdevs} {incr nrem; continue}
    if {$in && [dict size $alias] && [regexp {^[A-Za-z]} $l]} {
        set l [join [lmap t [split $l " "] {expr {[dict exists $alias $t] ? [dict get $alias $t] : $t}}] " "]
    }
    lappend o $l
}
if {$nrem != [llength $cdevs]} {die "removed $nrem of [llength $cdevs] core devices from ladder_n1 in $all"}
if {$nodeset} {
    # op of the schematic ladder_n1 in the bench_taps_pex circuit at tt 27 C 1.80 V, code 16
    source [file join $root flow simlib.tcl]
    set nd [file join [file dirname $out] [file rootname [file tail $out]]_nodeset]
    file delete -force $nd; file mkdir $nd
    ::sim::write_models [file join $nd models.spice] tt tt
    ::sim::spiceinit $nd
    set b [readf [file join $root blocks ladder bench_taps_pex.spice]]
    set b [string range $b 0 [string first .control $b]-1]
    set b [string map [list {{{MODELS}}} ".include models.spice" {{{DUT}}} ".include $all" {{{TEMP}}} 27 {{{VDD}}} 1.8 {{{COND}}} tt_27_1v80 "V14 c14 0 0" "V14 c14 0 1.8"] $b]
    append b ".option noopiter\n.control\nop\nprint all > allv.txt\n.endc\n.end\n"
    set fh [open [file join $nd deck.spice] w]; puts -nonewline $fh $b; close $fh
    # through the runners' pool: under SIM_SLOTS (the fault runner, the test suites) this run takes a shared slot too
    ::sim::run_pool [list [list op $nd]] 1 {apply {{label rundir rc} {}}} nodeset
    if {![file exists [file join $nd allv.txt]]} {die "nodeset op wrote no allv.txt (see $nd/ngspice.log)"}
    array set vs {}
    foreach l [split [readf [file join $nd allv.txt]] \n] {
        if {[regexp {^x1\.([^ .#]+) = (\S+)$} $l - n v]} {set vs($n) $v}
    }
    # ladder_n1-level nodes of the hybrid
    set nodes {}
    set in 0
    foreach l $o {
        if {[regexp {^\.subckt ladder_n1 } $l]} {set in 1; continue}
        if {$in && [string match -nocase .ends* $l]} break
        if {!$in || ![regexp {^[XMRC]} $l]} continue
        foreach t [lrange $l 1 end] {
            if {[string match *=* $t] || [string match sky130* $t] || $t eq $cell} break
            lappend nodes [string tolower $t]
        }
    }
    set nsl {}
    # analog nodes only: a node within 20 mV of a rail is a decoder/switch node whose state the
    # code sets (a code-16 value there made Newton fail at codes 15 and 17 and fall back to gmin stepping)
    foreach n [lsort -unique $nodes] {
        if {[info exists vs($n)] && $vs($n) > 0.02 && $vs($n) < 1.78} {lappend nsl ".nodeset v($n)=$vs($n)"}
    }
    if {[llength $nsl] < 16} {die "only [llength $nsl] nodeset values found (see $nd)"}
    set o2 {}; set in 0
    foreach l $o {
        if {[regexp {^\.subckt ladder_n1 } $l]} {set in 1}
        if {$in && [string match -nocase .ends* $l]} {
            lappend o2 "* start values for the op (schematic op tt 27 C 1.80 V code 16, blocks/ladder/layout_pex.tcl -nodeset 1)"
            lappend o2 {*}$nsl
            set in 0
        }
        lappend o2 $l
    }
    set o $o2
}
set txt "* ladder_all with the extracted core of ladder_n1 (partial pex view, see blocks/ladder/layout_pex.tcl; -view $view -rmodel $rmodel -nodeset $nodeset)\n"
append txt [join $o \n] \n
append txt "* ---- R+C extraction of $cell (flow/signoff/signoff.tcl -steps pex)\n"
append txt $d
writef $out $txt
set nr [regexp -all -line {^R} $d]; set nc [regexp -all -line {^C} $d]
puts "layout_pex: $out (ladder_n1 core extracted ($view): $nr R, $nc C, $ndrop C on floating nodes dropped, $nmap res_xhigh_po units on the [expr {$rmodel eq "generic" ? "generic card (mapped)" : "kit _0p35 card (as extracted)"}], [expr {$nodeset ? [llength $nsl] : 0}] nodesets; [llength $cdevs] schematic devices replaced) ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
