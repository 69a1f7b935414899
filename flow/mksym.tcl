# xschem symbols from the .subckt line, so a symbol's pins stay in step with its netlist.
#   tclsh flow/mksym.tcl -spice FILE -subckt NAME -out FILE.sym
#   tclsh flow/mksym.tcl -all 1 ?-check 0|1?   every symbol of the table below (a missing netlist is
#                                             reported and skipped)
#   -check 1: write nothing, compare each existing .sym with its subckt (exit 1 on a difference)
# The symbol lists its pins (B boxes on layer 5) in the subckt's order, which is the order xschem's
# @pinlist netlists them. Outputs (IREF IPTAT A<k> B<k> Q<k> QB<k>) sit on the right, the rest on the left.
# A symbol's instance netlists as "x<n> <nets in subckt order> <name>" (type=subcircuit).
set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval ::mksym {}

# symbol table: subckt  netlist  symbol (a netlist under build/ is written by the command in ::mksym::gen)
set ::mksym::table {
    iref       blocks/iref/iref.spice             blocks/iref/iref.sym
    latch_bank blocks/latch/latch.spice           blocks/latch/latch_bank.sym
    ladder_n1  build/ladder/ladder_n1.spice       blocks/ladder/ladder_n1.sym
    ladder_n2  build/ladder/ladder_n2.spice       blocks/ladder/ladder_n2.sym
    ladder_n3  build/ladder/ladder_n3.spice       blocks/ladder/ladder_n3.sym
    bias_top   build/bias_top/bias_top.spice     blocks/bias_top/bias_top.sym
}
set ::mksym::gen {
    build/ladder     {tclsh blocks/ladder/gen_ladder_netlist.tcl}
    build/bias_top   {tclsh blocks/bias_top/gen_top.tcl}
}

# pins of .subckt NAME in FILE ('+' continuation lines joined, params after '=' dropped)
proc ::mksym::subckt_pins {file name} {
    if {![file readable $file]} {error "netlist not found: $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {lappend lines $l}
    }
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} {
            set pins {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p] || [string tolower $p] eq "params:"} break
                lappend pins $p
            }
            if {![llength $pins]} {error "$file: .subckt $name has no pins"}
            return $pins
        }
    }
    error "$file: no .subckt $name"
}

# pins of an xschem symbol, in file order (B 5 boxes with name=...)
proc ::mksym::sym_pins {file} {
    if {![file readable $file]} {error "symbol not found: $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    set pins {}
    foreach l [split $text \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{.*\mname=(\S+?)[ \}]} $l -> p]} {lappend pins $p}
    }
    return $pins
}

proc ::mksym::is_output {p} {regexp {^(IREF|IPTAT|A[0-9]+|B[0-9]+|Q[0-9]+|QB[0-9]+)$} $p}
proc ::mksym::dir {p} {
    if {[is_output $p]} {return out}
    if {[regexp {^(D[0-9]+|WE)$} $p]} {return in}
    return inout
}

proc ::mksym::symbol_text {name pins} {
    set left {}; set right {}
    foreach p $pins {if {[is_output $p]} {lappend right $p} else {lappend left $p}}
    set n [expr {max([llength $left], [llength $right])}]
    set hw [expr {max(60, 8 * max([string length $name], 6) + 10)}]
    set ht [expr {10 * $n + 20}]
    set t "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    append t "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append t "P 4 5 -$hw -$ht $hw -$ht $hw $ht -$hw $ht -$hw -$ht {}\n"
    foreach p $pins {
        if {[is_output $p]} {set i [lsearch -exact $right $p]; set s 1} else {set i [lsearch -exact $left $p]; set s -1}
        set y [expr {-$ht + 20 + 20 * $i}]
        set x0 [expr {$s * $hw}]; set x1 [expr {$s * ($hw + 20)}]
        append t "L 4 [expr {min($x0,$x1)}] $y [expr {max($x0,$x1)}] $y {}\n"
        append t "B 5 [expr {$x1 - 2.5}] [expr {$y - 2.5}] [expr {$x1 + 2.5}] [expr {$y + 2.5}] {name=$p dir=[dir $p]}\n"
        set tx [expr {$x0 - $s * 5}]
        append t "T {$p} $tx [expr {$y - 6}] 0 [expr {$s > 0 ? 1 : 0}] 0.2 0.2 {}\n"
    }
    append t "T {@symname} -[expr {$hw - 5}] [expr {$ht + 5}] 0 0 0.3 0.3 {}\n"
    append t "T {@name} -[expr {$hw - 5}] [expr {-$ht - 20}] 0 0 0.2 0.2 {}\n"
    return $t
}

proc ::mksym::write {spice name out} {
    set pins [subckt_pins $spice $name]
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]; puts -nonewline $fh [symbol_text $name $pins]; close $fh
    file rename -force $out.tmp $out
    return $pins
}

if {[info exists ::mksym::library]} return

set usage "tclsh flow/mksym.tcl -spice FILE -subckt NAME -out FILE.sym | -all 1 ?-check 0|1?"
set o [dict create spice "" subckt "" out "" all 0 check 0]
if {[llength $argv] % 2} {puts stderr "mksym.tcl: usage: $usage"; exit 2}
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $o $k]} {puts stderr "mksym.tcl: unknown option -$k; usage: $usage"; exit 2}
    dict set o $k $v
}
foreach k {all check} {
    if {[dict get $o $k] ni {0 1}} {puts stderr "mksym.tcl: parameter -$k=[dict get $o $k] out of range: legal 0 or 1"; exit 2}
}
if {[dict get $o all]} {
    set rc 0
    foreach {name spice sym} $::mksym::table {
        set sp [file join $root $spice]; set sy [file join $root $sym]
        if {[catch {::mksym::subckt_pins $sp $name} pins]} {puts "mksym.tcl: $name skipped: $pins"; continue}
        if {[dict get $o check]} {
            if {[catch {::mksym::sym_pins $sy} sp2]} {puts "mksym.tcl: $name: $sp2"; set rc 1; continue}
            if {$sp2 ne $pins} {puts "mksym.tcl: $name: $sym pins {$sp2} differ from .subckt {$pins}"; set rc 1} \
            else {puts "mksym.tcl: $name: $sym matches ([llength $pins] pins)"}
        } else {
            ::mksym::write $sp $name $sy
            puts "mksym.tcl: wrote $sym ([llength $pins] pins: $pins)"
        }
    }
    exit $rc
}
foreach k {spice subckt out} {
    if {[dict get $o $k] eq ""} {puts stderr "mksym.tcl: -$k is required; usage: $usage"; exit 2}
}
if {[catch {::mksym::write [dict get $o spice] [dict get $o subckt] [dict get $o out]} pins]} {
    puts stderr "mksym.tcl: $pins"; exit 1
}
puts "mksym.tcl: wrote [dict get $o out] ([llength $pins] pins)"
