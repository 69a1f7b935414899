# Placement plan of iref (read by blocks/iref/layout_iref.tcl inside magic), from the schematic
# blocks/iref/iref.spice. One kit cell per device group, left to right in one row; map: kit port ->
# iref net. Kit limits that shape the grouping: a bk::mirror / bk::pair cell has one common source,
# so devices with their own source are their own cell; at most one odd branch per mirror, so unit
# W=4 devices are drawn as 2 fingers of w=2 (or 4 of w=1), which netgen merges back (parallel W).
# Single w=0.42 devices use side A of a bk::pair; side B is shorted onto A's source (a dummy).
namespace eval iref {
    variable gap 1.5
    variable sch [file join [file dirname [file normalize [info script]]] iref.spice]
    if {[info exists ::env(IREF_SCH)]} {set sch [file normalize $::env(IREF_SCH)]}
    variable pins {VDD VSS IREF IPTAT}
    variable cells {
        {inst XnA cell iref_nA gen mirror params {dev nfet w 2 l 8 nf 2 mult 1,1,1 diode 1}
         map {G a D1 vcp D2 pg S VSS B VSS} note "N1 (diode a), NB, NT: 2 x 2/8 gate a source VSS"}
        {inst Xns cell iref_ns gen pair params {dev nfet w 2 l 1 nf 2 pattern inter}
         map {DA st DB st GA a GB a S VSS B VSS} note "NS 4 x 2/1 start-up sense (both sides on st; small drain junction, see README start-up)"}
        {inst XnB cell iref_nB gen mirror params {dev nfet w 2 l 8 nf 2 mult 2,2 diode 0}
         map {D0 x2 D1 x2 G a S s B VSS} note "N2 first half: 8 x 2/8, source s"}
        {inst XnB2 cell iref_nB2 gen mirror params {dev nfet w 2 l 8 nf 2 mult 2,2 diode 0}
         map {D0 x2 D1 x2 G a S s B VSS} note "N2 second half: 8 x 2/8, source s"}
        {inst XnC cell iref_nC gen mirror params {dev nfet w 2 l 4 nf 2 mult 1,1 diode 0}
         map {D0 b D1 b G vcn S x2 B VSS} note "N2C 4/4 x2 cascode"}
        {inst XpD1 cell iref_pD1 gen mirror params {dev pfet w 2 l 16 nf 2 mult 1,1 diode 0}
         map {D0 p1 D1 p2 G b S VDD B VDD} note "P1 P2 4/16 gate b (core pair)"}
        {inst XpD2 cell iref_pD2 gen mirror params {dev pfet w 2 l 16 nf 2 mult 1,1 diode 0}
         map {D0 pn D1 g G b S VDD B VDD} note "PN P4 4/16 gate b"}
        {inst XpD3 cell iref_pD3 gen mirror params {dev pfet w 2 l 16 nf 2 mult 1,1 diode 0}
         map {D0 p3 D1 p7 G b S VDD B VDD} note "P3 P7 4/16 gate b (output pair)"}
        {inst XpE cell iref_pE gen mirror params {dev pfet w 4 l 8 nf 1 mult 8,1 diode 0}
         map {D0 c D1 p6 G pg S VDD B VDD} note "P5 x8, P6 4/8 gate pg"}
        {inst Xc1 cell iref_c1 gen mirror params {dev pfet w 2 l 4 nf 2 mult 1,1 diode 0}
         map {D0 a D1 a G vcp S p1 B VDD} note "P1C"}
        {inst Xc2 cell iref_c2 gen mirror params {dev pfet w 2 l 4 nf 2 mult 1,1 diode 0}
         map {D0 b D1 b G vcp S p2 B VDD} note "P2C"}
        {inst Xc3 cell iref_c3 gen mirror params {dev pfet w 2 l 4 nf 2 mult 1,1 diode 0}
         map {D0 vcn D1 vcn G vcp S pn B VDD} note "PNC"}
        {inst Xc4 cell iref_c4 gen mirror params {dev pfet w 2 l 4 nf 2 mult 1,1 diode 0}
         map {D0 IREF D1 IREF G vcp S p3 B VDD} note "P3C"}
        {inst Xc5 cell iref_c5 gen mirror params {dev pfet w 2 l 4 nf 2 mult 1,1 diode 0}
         map {D0 IREF D1 IREF G vcp S p6 B VDD} note "P6C"}
        {inst Xc6 cell iref_c6 gen mirror params {dev pfet w 2 l 4 nf 2 mult 1,1 diode 0}
         map {D0 IPTAT D1 IPTAT G vcp S p7 B VDD} note "P7C"}
        {inst Xpb cell iref_pb gen pair params {dev pfet w 0.42 l 20 nf 1 pattern inter}
         map {DA VDD GA vcp DB vcp GB vcp S pb B VDD} note "PB1 (VDD-pb), PB2 (pb-vcp) 0.42/20 gate vcp, common node pb as pair S"}
        {inst Xpu cell iref_pu gen pair params {dev pfet w 0.42 l 0.15 nf 1 pattern inter}
         map {DA st GA VDD DB VDD GB VDD S VDD B VDD} note "PU 0.42/0.15 (B side dummy)"}
        {inst Xncb cell iref_ncb gen pair params {dev nfet w 0.42 l 20 nf 1 pattern inter}
         map {DA vcn GA vcn DB VSS GB vcn S nb B VSS} note "NCB1 (vcn-nb), NCB2 (nb-VSS) 0.42/20 gate vcn, common node nb as pair S"}
        {inst Xni cell iref_ni gen pair params {dev nfet w 0.42 l 1 nf 1 pattern inter}
         map {DA b GA st DB vcp GB st S VSS B VSS} note "NI1 (b), NI3 (vcp) 0.42/1 gate st, source VSS"}
        {inst Xni2 cell iref_ni2 gen pair params {dev nfet w 0.42 l 1 nf 1 pattern inter}
         map {DA VDD GA st DB vcn GB vcn S vcn B VSS} note "NI2 0.42/1 VDD-vcn gate st (B side dummy on vcn)"}
        {inst Xnl cell iref_nl gen mirror params {dev nfet w 2 l 1 nf 2 mult 2,2 diode 0}
         map {D0 VDD D1 VDD G c S pg B VSS} note "NL 4/1 x4 follower"}
        {inst Xmd cell iref_md gen mirror params {dev nfet w 1 l 8 nf 2 mult 1,1 diode 0}
         map {D0 g D1 g G g S e B VSS} note "MD 4/8 diode"}
        {inst Xmf cell iref_mf gen mirror params {dev nfet w 1 l 8 nf 2 mult 1,1 diode 0}
         map {D0 c D1 c G g S r2 B VSS} note "MF 4/8 follower"}
        {inst Xq cell iref_q gen pnparray params {size 0.68 N 2 dummy 1 eu EU en EN base B coll C}
         map {EU e EN VSS B VSS C VSS} note "Q1 (unit); the N group and dummies on VSS"}
        {inst Xck cell iref_ck gen mimarray params {rows 1 cols 1 w 8 l 8 dummy 0 top TOP bot BOT}
         map {TOP VDD BOT st} note "CK 8x8 MIM, top plate VDD"}
        {inst Xcc cell iref_cc gen mimarray params {rows 1 cols 1 w 22 l 22 dummy 0 top TOP bot BOT}
         map {TOP VDD BOT c} note "CC 22x22 MIM (CTAT loop compensation), top plate VDD"}
    }
    # Resistor chains: the unit count of subckt r1chain / r2chain in the schematic, drawn as
    # bk::ladder cells in series (N segments of k units each, N <= 16, k <= 8, l = the unit l).
    proc chain {sch name} {
        set fh [open $sch]; set t [read $fh]; close $fh
        set i [lsearch -regexp [set lines [split $t \n]] "(?i)^\\.subckt\\s+$name\\s"]
        if {$i < 0} {error "layout_plan: no .subckt $name in $sch"}
        set body {}
        foreach line [lrange $lines [expr {$i+1}] end] {
            if {[string match -nocase .ends* [string trim $line]]} break
            lappend body $line
        }
        set body [join $body \n]
        set n 0; set ls {}; set ws {}
        foreach line [split $body \n] {
            if {![string match -nocase x* [string trim $line]]} continue
            incr n
            regexp {l=([0-9.]+)} $line - l; lappend ls $l
            regexp {res_xhigh_po_(0p\d+|1p\d+)} $line - w; lappend ws $w
        }
        if {[llength [lsort -unique $ls]] != 1 || [llength [lsort -unique $ws]] != 1} {error "layout_plan: $name units differ in l or w"}
        return [list n $n l [lindex $ls 0] w [string map {p .} [lindex $ws 0]]]
    }
    # split n units into ladder cells {N k ...}
    proc split_units {n} {
        if {$n == 0} {return {}}
        for {set p [expr {min($n,128)}]} {$p >= 1} {incr p -1} {
            set f [factor $p]
            if {$f eq ""} continue
            if {[catch {split_units [expr {$n-$p}]} rest]} continue
            return [list $f {*}$rest]
        }
        error "no split"
    }
    proc factor {p} {
        for {set k 8} {$k >= 1} {incr k -1} {
            if {$p % $k == 0 && $p / $k <= 16} {return [list [expr {$p/$k}] $k]}
        }
        return ""
    }
    # ladder cells of a chain from net A to net B (substrate VSS)
    proc ladders {sch name tag a b} {
        set c [chain $sch $name]
        set parts [split_units [dict get $c n]]
        set out {}; set i 0; set from $a
        foreach pk $parts {
            lassign $pk N k
            incr i
            set to [expr {$i == [llength $parts] ? $b : "${tag}_m$i"}]
            set map [list T0 $from T$N $to VSUB VSS]
            for {set j 1} {$j < $N} {incr j} {lappend map T$j ${tag}_${i}_$j}
            lappend out [list inst X${tag}_$i cell iref_${tag}_$i gen ladder \
                params [list N $N w [dict get $c w] l [dict get $c l] k $k ndummy 1 subnet VSUB dummynet VSUB] \
                map $map note "$name part $i: $N x $k units"]
            set from $to
        }
        return $out
    }
    proc lvs_ref {sch instmap} {return [bk::pl_lvsref $sch iref $instmap]}
}
# the resistor chains follow the schematic's unit counts
lappend iref::cells {*}[iref::ladders $iref::sch r1chain r1 s VSS] {*}[iref::ladders $iref::sch r2chain r2 r2 VSS]
# Floor plan (bottom to top): rows of kit cells, left to right. Rows 2c and 2c+1 face routing
# channel c (row 2c below it, row 2c+1 above it); the resistor ladders stand in a column right of
# the rows and tap channel 0. A net met in several channels is joined by a metal4 spine left of
# the rows. Grouped so that each channel carries few nets: channel 0 the PTAT core (N2, R1, R2,
# CTAT pair, pnp), 1 the core pfets, 2 the outputs and the CTAT load, 3 the bias and start-up.
namespace eval iref {
    variable rows {
        {XnB XnB2}
        {XnC Xmd Xmf}
        {XpD1 Xc1 Xc2}
        {XpD2 Xc3 Xni Xni2}
        {XpD3 Xc4 Xc6}
        {Xc5 XpE Xnl Xck Xpu}
        {Xpb Xncb}
        {XnA Xns Xq Xcc}
    }
    variable pitch 0.7
}
