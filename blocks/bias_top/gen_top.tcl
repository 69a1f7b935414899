# Generator of the whole bias block schematic (hand SPICE from the blocks' own sources).
#   tclsh blocks/bias_top/gen_top.tcl ?-N 1|2|3? ?-out DIR? ?-decap ROWSxCOLS? ?-dw UM?
# (also DIR/bias_top_all.spice: the same with subckts bias_top_n1, bias_top_n2, bias_top_n3, for benches)
# writes DIR/bias_top.spice (default DIR build/bias_top, N 1): one self-contained file with
#   the blocks' subcircuits, copied verbatim from their sources at generation time
#     iref        blocks/iref/iref.spice             (with r1chain, r2chain)
#     latch_bank  blocks/latch/latch.spice           (with latch_bit)
#     ladder_n<N> blocks/ladder/gen_ladder_netlist.tcl -N <N> (run now, into DIR/ladder)
#     bias_decap  ROWS x COLS cap_mim_m3_1 units of DW x DW um, VDD to VSS (the bk::mimarray cell)
#   and the top
#     .subckt bias_top VDD VSS D0 D1 D2 D3 D4 WE A0..A7 B0..B7
#       XREF  iref       : IPTAT (sourced PTAT current) -> ladder IIN (net iptat); IREF tied to VDD
#                          (unused here: the cascoded pfet output then carries no current)
#       XLAT  latch_bank : D0..D4, WE from the pins; Q0..Q4 -> ladder D0..D4 (nets q0..q4);
#                          QB0..QB4 unused (nets qb0..qb4, buffer outputs left open)
#       XLAD  ladder_n<N>: taps A0..A7, B0..B7 to the pins
#       XDEC  bias_decap : VDD-VSS decoupling
# No ideal element. Writes to a temporary file and renames it on success; bad input stops with
# the parameter name and its legal range, nothing written.
set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]

namespace eval top {}
proc top::die {msg} {puts stderr $msg; exit 1}
proc top::readf {f} {
    if {![file readable $f]} {error "gen_top: source netlist $f not found"}
    set fh [open $f]; set d [read $fh]; close $fh; return $d
}
# all .subckt ... .ends blocks of a file (comments between subckts dropped), verbatim
proc top::subckts {text} {
    set out {}; set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {set in 1}
        if {$in} {lappend out $line}
        if {$in && [regexp -nocase {^\s*\.ends} $line]} {set in 0; lappend out ""}
    }
    return [join $out \n]
}
proc top::pins {} {
    set p {VDD VSS D0 D1 D2 D3 D4 WE}
    foreach x {A B} {for {set k 0} {$k < 8} {incr k} {lappend p $x$k}}
    return $p
}
# decap: mirrors what bk::mimarray draws (unit lines XC<i> top bot cap_mim_m3_1 W L), no dummies
proc top::decap {rows cols w} {
    set L [list "* bias_decap: $rows x $cols cap_mim_m3_1 units $w x $w um, top plate VDD, bottom plate VSS" \
               ".subckt bias_decap VDD VSS"]
    for {set i 0} {$i < $rows * $cols} {incr i} {
        lappend L "XC$i VDD VSS sky130_fd_pr__cap_mim_m3_1 W=$w L=$w"
    }
    lappend L ".ends bias_decap" ""
    return [join $L \n]
}
proc top::top {N {name bias_top}} {
    set L {}
    lappend L "* bias_top: iref + ladder_n$N + latch_bank + VDD-VSS decap (blocks/bias_top/README.md)"
    lappend L ".subckt $name [join [top::pins] { }]"
    lappend L "XREF VDD VSS VDD iptat iref"
    lappend L "XLAT D0 D1 D2 D3 D4 WE q0 q1 q2 q3 q4 qb0 qb1 qb2 qb3 qb4 VDD VSS latch_bank"
    set t {}
    foreach x {A B} {for {set k 0} {$k < 8} {incr k} {lappend t $x$k}}
    lappend L "XLAD VDD VSS iptat q0 q1 q2 q3 q4 [join $t { }] ladder_n$N"
    lappend L "XDEC VDD VSS bias_decap"
    lappend L ".ends $name" ""
    return [join $L \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set usage "usage: tclsh blocks/bias_top/gen_top.tcl ?-N 1|2|3? ?-out DIR? ?-decap ROWSxCOLS? ?-dw UM?"
    set N 1; set out [file join $root build bias_top]; set decap 2x2; set dw 10
    if {[llength $argv] % 2} {top::die $usage}
    foreach {k v} $argv {
        switch -- $k {
            -N {set N $v}
            -out {set out $v}
            -decap {set decap $v}
            -dw {set dw $v}
            default {top::die "gen_top: unknown option $k; $usage"}
        }
    }
    if {$N ni {1 2 3}} {top::die "gen_top: parameter N=$N out of range: legal 1, 2, 3"}
    if {![regexp {^([0-9]+)x([0-9]+)$} $decap -> dr dc] || $dr < 1 || $dr > 16 || $dc < 1 || $dc > 16} {
        top::die "gen_top: parameter decap=$decap out of range: legal ROWSxCOLS, 1..16 each (bk::mimarray)"
    }
    if {![string is double -strict $dw] || $dw < 1.0 || $dw > 30.0} {
        top::die "gen_top: parameter dw=$dw out of range: legal 1.0 .. 30.0 um (bk::mimarray w)"
    }
    file mkdir $out
    set ld [file join $out ladder]
    if {[catch {exec tclsh [file join $root blocks ladder gen_ladder_netlist.tcl] -out $ld -N all} err]} {
        top::die "gen_top: ladder generator failed: $err"
    }
    if {[catch {
        set common ""
        append common "* ---- iref (blocks/iref/iref.spice)\n" [top::subckts [top::readf [file join $root blocks iref iref.spice]]] \n
        append common "* ---- latch_bank (blocks/latch/latch.spice)\n" [top::subckts [top::readf [file join $root blocks latch latch.spice]]] \n
        append common [top::decap $dr $dc $dw] \n
        foreach n {1 2 3} {
            set lad($n) "* ---- ladder_n$n (blocks/ladder/gen_ladder_netlist.tcl)\n[top::subckts [top::readf [file join $ld ladder_n$n.spice]]]\n"
        }
        # bias_top.spice: subckt bias_top with the ladder of spacing N
        set txt "* bias_top (N=$N), generated by blocks/bias_top/gen_top.tcl from the blocks' sources; do not edit.\n"
        append txt $common $lad($N) [top::top $N]
        # bias_top_all.spice: bias_top_n1 .. bias_top_n3 (the three spacings, for the benches)
        set all "* bias_top_n1..n3, generated by blocks/bias_top/gen_top.tcl from the blocks' sources; do not edit.\n"
        append all $common $lad(1) $lad(2) $lad(3) [top::top 1 bias_top_n1] [top::top 2 bias_top_n2] [top::top 3 bias_top_n3]
        foreach s [list iref latch_bank ladder_n$N bias_decap bias_top] {
            if {![regexp -nocase "\\.subckt\\s+$s\\s" $txt]} {error "gen_top: no .subckt $s in the sources"}
        }
    } err]} {top::die $err}
    foreach {f t} [list [file join $out bias_top.spice] $txt [file join $out bias_top_all.spice] $all] {
        set fh [open $f.tmp w]; puts -nonewline $fh $t; close $fh
    }
    file rename -force [file join $out bias_top.spice.tmp] [file join $out bias_top.spice]
    file rename -force [file join $out bias_top_all.spice.tmp] [file join $out bias_top_all.spice]
    puts "gen_top: wrote [file join $out bias_top.spice] (N=$N) and bias_top_all.spice (N=1,2,3), decap ${dr}x$dc of $dw um"
}
