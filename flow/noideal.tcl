#!/usr/bin/env tclsh
# No ideal element in a signed-off netlist (issue 35):
#   tclsh flow/noideal.tcl NETLIST ?SUBCKT ...?
# Every element line inside the subckts checked must be an X instance of a SKY130 primitive
# (sky130_fd_pr__*) or of a subckt defined in NETLIST. Checked: the named SUBCKTs and every subckt they
# instantiate, down the hierarchy; without SUBCKT, every subckt of the file and any element outside one.
# Any other element (R C L K V I E F G H B D Q M J Z S W T O U A N P ... : an ideal source, a bare
# resistor or capacitor, a SPICE model card device), an X instance of a name neither a sky130_fd_pr
# device nor defined in the file, an X line with no subckt name, or an .include / .lib / .model card
# (what it brings in is not checked) is named, one line each:
#   noideal FAIL NETLIST:LINE subckt NAME: ELEMENT (KIND): TEXT
# then "noideal FAIL NETLIST: N non-device element(s) ...", exit 1.
# Exit 2 (a check that cannot run): NETLIST missing or unreadable, no subckt in it, a named SUBCKT not
# defined, a .subckt without its .ends (or nested), an .ends without a .subckt.
# Exit 0: "noideal PASS NETLIST: ..." with the counts of subckts, device and subckt instances checked.
proc usage {} {puts stderr "usage: tclsh flow/noideal.tcl NETLIST ?SUBCKT ...?"; exit 2}
proc stop {msg} {puts "noideal ERROR $msg"; exit 2}
if {[llength $argv] < 1} usage
set argv [lassign $argv file]
if {![file isfile $file]} {stop "$file: no such file"}
if {[catch {set fh [open $file r]; set text [read $fh]; close $fh} err]} {stop "$file: not readable: $err"}

# Logical lines {lineno text}: '+' continuations joined to the line they continue, comments dropped
# ('*' lines, and the inline '$ ' and ';' comments ngspice accepts).
set lines {}
set n 0
foreach raw [split $text \n] {
    incr n
    set l [string trim $raw]
    regsub {(^|\s)[$;].*$} $l "" l
    set l [string trim $l]
    if {$l eq "" || [string index $l 0] eq "*"} continue
    if {[string index $l 0] eq "+"} {
        if {![llength $lines]} {stop "$file:$n: continuation line with nothing to continue"}
        lset lines end 1 "[lindex $lines end 1] [string range $l 1 end]"
        continue
    }
    lappend lines [list $n $l]
}

# A SPICE line's words (not a Tcl list: quotes and braces are plain characters)
proc words {l} {regexp -all -inline {\S+} $l}
# Subckts: name -> {lines of its body}; top-level elements and cards under the pseudo-subckt "" (none named).
array set body {}
set order {}
set top {}
set cur ""
foreach item $lines {
    lassign $item ln l
    set ws [words $l]
    set w [string tolower [lindex $ws 0]]
    if {$w eq ".subckt"} {
        if {$cur ne ""} {stop "$file:$ln: .subckt [lindex $ws 1] inside .subckt $cur (nested subckts are not checked)"}
        set cur [lindex $ws 1]
        if {$cur eq ""} {stop "$file:$ln: .subckt without a name"}
        if {[info exists body($cur)]} {stop "$file:$ln: .subckt $cur defined twice"}
        set body($cur) {}
        lappend order $cur
        continue
    }
    if {$w eq ".ends"} {
        if {$cur eq ""} {stop "$file:$ln: .ends without a .subckt"}
        set cur ""
        continue
    }
    if {$cur eq ""} {lappend top $item} else {lappend body($cur) $item}
}
if {$cur ne ""} {stop "$file: .subckt $cur has no .ends"}
if {![llength $order]} {stop "$file: no .subckt found"}
set defined [string tolower $order]

set kinds {
    r resistor c capacitor l inductor k {coupled inductors} v {voltage source} i {current source}
    e {voltage-controlled voltage source} f {current-controlled current source}
    g {voltage-controlled current source} h {current-controlled voltage source} b {behavioural source}
    d diode q {bipolar transistor of a .model card} m {MOSFET of a .model card} j JFET z MESFET s switch w switch
    t {transmission line} o {transmission line} u {RC line} y {transmission line} p {coupled lines}
    a {code model} n {device model}
}
# Check one element / card line: {} when it is allowed, else {element kind}; for an X line of a subckt
# defined in the file, *sub is set to its name (to descend into it).
proc judge {l subvar} {
    global defined kinds
    upvar 1 $subvar sub
    set sub ""
    set l [words $l]
    set name [lindex $l 0]
    set c [string tolower [string index $name 0]]
    if {$c eq "."} {
        set w [string tolower $name]
        if {$w in {.include .inc .lib .model}} {return [list $name "$w card: what it brings in is not checked"]}
        return {}
    }
    if {$c ne "x"} {
        set k [expr {[dict exists $kinds $c] ? [dict get $kinds $c] : "unknown element"}]
        return [list $name $k]
    }
    # X name nodes... SUBCKT ?key=value ...?: the subckt is the last word before the first key=value
    set words [lrange $l 1 end]
    set i [lsearch -regexp $words {=}]
    if {$i >= 0} {set words [lrange $words 0 $i-1]}
    if {[llength $words] < 2} {return [list $name "subcircuit instance with no subckt name"]}
    set s [lindex $words end]
    if {[string match -nocase sky130_fd_pr__* $s]} {return {}}
    if {[string tolower $s] in $defined} {set sub $s; return {}}
    return [list $name "instance of $s, neither a sky130_fd_pr device nor a subckt of this file"]
}

# Which subckts: the named ones and everything below them, or all.
set want {}
foreach s $argv {
    set j [lsearch -exact $defined [string tolower $s]]
    if {$j < 0} {stop "$file: no .subckt $s (defined: [join $order {, }])"}
    lappend want [lindex $order $j]
}
set all [expr {![llength $want]}]
if {$all} {set want $order}
set bad {}
set ndev 0; set nsub 0
set done {}
set queue $want
while {[llength $queue]} {
    set queue [lassign $queue s]
    if {$s in $done} continue
    lappend done $s
    foreach item $body($s) {
        lassign $item ln l
        set r [judge $l sub]
        if {[llength $r]} {lappend bad [list $ln $s {*}$r $l]; continue}
        if {[string tolower [string index [string trim $l] 0]] ne "x"} continue
        if {$sub ne ""} {
            incr nsub
            set j [lsearch -exact $defined [string tolower $sub]]
            lappend queue [lindex $order $j]
        } else {
            incr ndev
        }
    }
}
if {$all} {
    foreach item $top {
        lassign $item ln l
        set w [string tolower [lindex [words $l] 0]]
        # the cards a netlist file may carry outside its subckts
        if {$w in {.end .global .param .title .option .options .temp}} continue
        set r [judge $l sub]
        if {![llength $r]} {set r [list [lindex [words $l] 0] "element outside any subckt"]}
        lappend bad [list $ln "(top level)" {*}$r $l]
    }
}
foreach b $bad {
    lassign $b ln s el kind l
    if {[string length $l] > 120} {set l "[string range $l 0 116]..."}
    puts "noideal FAIL $file:$ln subckt $s: $el ($kind): $l"
}
if {[llength $bad]} {
    puts "noideal FAIL $file: [llength $bad] non-device element(s) in [join $done {, }]: [join [lmap b $bad {lindex $b 2}] {, }]"
    exit 1
}
puts "noideal PASS $file: [llength $done] subckt(s) ([join $done {, }]), $ndev sky130_fd_pr device and $nsub subckt instance(s), no ideal element"
exit 0
