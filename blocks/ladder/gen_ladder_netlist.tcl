# Generator of the ladder distributor netlists (hand SPICE from one description).
#   tclsh blocks/ladder/gen_ladder_netlist.tcl ?-out DIR? ?-N 1|2|3|all? ?-lcomp 1|0?  (-lcomp 0: without the leakage compensation, for comparison)
# writes DIR/ladder_n<N>.spice (default DIR build/ladder), each holding .subckt ladder_n<N> with pins
#   VDD VSS IIN D0 D1 D2 D3 D4 A0..A7 B0..B7
# IIN : PTAT input current, sourced INTO the pin (the pin is the gate/drain of an nfet diode, ~0.3-0.5 V;
#       connect the reference's IPTAT pfet output directly).  D0..D4: trim code (D0 = LSB), CMOS levels, e.g. latch Q0..Q4.
# A0..A7, B0..B7: tap current sinks of ladder A and B (cascoded nfets), A0 the smallest current,
#       I(Ak+1)/I(Ak) = 2^(1/N).
# Only sky130_fd_pr devices; every digital device has L >= 0.5 um.  See blocks/ladder/README.md.
# Writes to a temporary file and renames it on success.

namespace eval lad {
    # ---- one description ---------------------------------------------------------------------
    variable unit_l 5.0      ;# kit ladder unit: res_xhigh_po w=0.35, l=5.0 um (one bk::ladder unit)
    variable unit_w 0.35
    # resistor card: the width-specific sky130_fd_pr__res_xhigh_po_0p35, the name Magic extracts for the
    # drawn units and the card of the reference's R1 (blocks/iref), so the ladder step I_L x R_seg with
    # I_L ~ U_T / R1 does not depend on the card (the generic res_xhigh_po w=0.35 is ~20 % higher per
    # unit in libs.tech/ngspice). l 5.0 (was 4.0 on the generic card) keeps the I x R product of the
    # centred design with the same unit counts (README "One resistor card").
    variable rcard sky130_fd_pr__res_xhigh_po_0p35
    # ladder segment lengths in units, bottom segment (A0-A1) first.  N=1 tapered (see README).
    # N=1 top segment 122 units (was 121): the top tap's gm/id falls faster at ss -40 C (34.07 -> 30.44 /V
    # from A0 to A7) than at tt 27 C (26.95 -> 24.58), so the top pair sat 1.2 % under the bottom ones on
    # the extracted core (ss_m40_1v62, no code inside +-1 %); one more unit lifts only the A6/A7 ratio by
    # ~0.55 % at every corner (README "ss_m40_1v62 on the extracted core").
    variable seg [dict create \
        1 {112 113 114 115 117 119 122} \
        2 {57 57 57 57 57 57 57} \
        3 {38 38 38 38 38 38 38}]
    # tap device, cascode, bottom master (nfet_01v8); W L m
    variable tap    {90 17.5 1}
    variable casc   {60 1 1}  ;# nfet_01v8_lvt
    variable master {60 3 4}
    # junction-leakage compensation (README "Junction leakage compensation"): a replica of the tap
    # outputs' n+/p-sub junctions (nfet_01v8_lvt, drain = source = node lkr, gate on VSS: no channel current at Vds 0,
    # no inversion; the model has no GIDL (agidl 0) and no gate current; in the cascode's
    # 15 um fingers with two dummy sides, i.e. 2 m + 2 finger sides of 15 x 0.29 um2 / 30.58 um; one tap
    # output carries 16 such sides, 69.6 um2 / 492 um: tap drain 6, cascode source 4 + 2 dummies, cascode
    # drain 4) feeds a pfet diode XLD; a pfet copy XL<x><k> of it sources the same current into every tap
    # output. The diode is kd copies wide and the replica has m = 8 kd - 1 fingers (kd = 2: the layout
    # draws every pfet finger alike and the diode in two equal branches of whole fingers).
    variable lcomp 1
    variable lrep  {15 1}     ;# replica finger W L (the replica: one device of m such fingers, nf = m)
    variable lpf   {4 4 2}    ;# pfet copy W L, diode XLD = kd copies wide
    # DAC: pfet_01v8 unit W/L, input diode units, base units, 31 switched units
    variable dacu   {1 20}
    variable ndiode 71
    variable nbase  55
    variable sw     {1 0.5}
    variable pcas   {10 1}   ;# pfet cascode of the DAC outputs and its diode: pfet_01v8_lvt (W L)
    # (pfet_01v8 there: body effect, source ~0.7 V under VDD, puts the cascode gate at ~0 V at 1.62 V and
    #  leaves no head-room for the nfet input copy XNO/XNOC; the lvt pair keeps node pc at ~0.5 V)
    # input nfet diode / copy (nfet_01v8, W L) and the copy's lvt cascode (W L)
    variable nin    {8 16}
    variable ninc   {8 1}
    # digital gates
    variable dn {0.42 0.5}
    variable dp {0.84 0.5}
}

proc lad::die {msg} {puts stderr $msg; exit 1}

# ---- 5-to-31 thermometer decoder: node ge<k>_<v> is 1 when the low k bits of the code are >= v.
proc lad::gate_nand {name a b y} {
    variable dn; variable dp
    lassign $dn wn ln; lassign $dp wp lp
    return [list \
        "XMN${name}a $y $a ${name}_x VSS sky130_fd_pr__nfet_01v8 W=$wn L=$ln nf=1" \
        "XMN${name}b ${name}_x $b VSS VSS sky130_fd_pr__nfet_01v8 W=$wn L=$ln nf=1" \
        "XMP${name}a $y $a VDD VDD sky130_fd_pr__pfet_01v8 W=$wp L=$lp nf=1" \
        "XMP${name}b $y $b VDD VDD sky130_fd_pr__pfet_01v8 W=$wp L=$lp nf=1"]
}
proc lad::gate_nor {name a b y} {
    variable dn; variable dp
    lassign $dn wn ln; lassign $dp wp lp
    return [list \
        "XMN${name}a $y $a VSS VSS sky130_fd_pr__nfet_01v8 W=$wn L=$ln nf=1" \
        "XMN${name}b $y $b VSS VSS sky130_fd_pr__nfet_01v8 W=$wn L=$ln nf=1" \
        "XMP${name}a ${name}_x $a VDD VDD sky130_fd_pr__pfet_01v8 W=$wp L=$lp nf=1" \
        "XMP${name}b $y $b ${name}_x VDD sky130_fd_pr__pfet_01v8 W=$wp L=$lp nf=1"]
}
proc lad::gate_inv {name a y} {
    variable dn; variable dp
    lassign $dn wn ln; lassign $dp wp lp
    return [list \
        "XMN${name} $y $a VSS VSS sky130_fd_pr__nfet_01v8 W=$wn L=$ln nf=1" \
        "XMP${name} $y $a VDD VDD sky130_fd_pr__pfet_01v8 W=$wp L=$lp nf=1"]
}
# returns the node name of ge(k,v) (v >= 1), adding gates to ::lad::dec
proc lad::ge {k v} {
    variable dec; variable made
    set node ge${k}_$v
    if {[info exists made($node)]} {return $made($node)}
    set b [expr {$k - 1}]
    set bit [expr {1 << $b}]
    if {$v & $bit} {
        set rest [expr {$v - $bit}]
        if {$rest == 0} {set made($node) D$b; return D$b}
        set r [ge $b $rest]
        lappend dec {*}[gate_nand n$node D$b $r ${node}_b] {*}[gate_inv i$node ${node}_b $node]
    } else {
        set r [ge $b $v]
        lappend dec {*}[gate_nor o$node D$b $r ${node}_b] {*}[gate_inv i$node ${node}_b $node]
    }
    set made($node) $node
    return $node
}

# Drain/source junctions of the analog core devices as the layout draws them (ad/as/pd/ps), so the
# schematic sees the junction leakage the extracted core has (at 85 C ~0.1 nA per tap output, against a
# 0.65-0.85 nA bottom tap; blocks/ladder/README.md "Junction leakage"). Layout rules mirrored from
# blocks/ladder/layout_plan.tcl (lad::fit): W*m cut into nf fingers of <= WMAX um (nf a multiple of STEP),
# each finger its own nf=1 gencell with its own S and D diffusion (Magic extracts per finger side
# area w x 0.29 um, perimeter 2 w + 0.58 um); NDUM dummy finger sides share the source net (the cascode
# mirrors tie their dummies to the cascode source d_k). Values per device unit (ngspice multiplies by m).
proc lad::junc {W m wmax step {ndum 0}} {
    set Wt [expr {double($W) * $m}]
    set nf [expr {int(ceil($Wt / $wmax - 1e-9))}]
    if {$nf < 1} {set nf 1}
    if {$nf % $step} {set nf [expr {$nf + $step - $nf % $step}]}
    set wf [expr {$Wt / $nf}]
    set a [expr {$Wt * 0.29 / $m}]
    set p [expr {$nf * (2*$wf + 0.58) / $m}]
    set as [expr {$a + $ndum * $wf * 0.29 / $m}]
    set ps [expr {$p + $ndum * (2*$wf + 0.58) / $m}]
    return [format "ad=%.4g pd=%.4g as=%.4g ps=%.4g" $a $p $as $ps]
}

proc lad::netlist {N} {
    variable seg; variable unit_l; variable unit_w; variable rcard; variable tap; variable casc; variable master
    variable dacu; variable ndiode; variable nbase; variable sw; variable dec; variable made
    if {![dict exists $seg $N]} {error "gen_ladder_netlist: parameter N=$N out of range: legal 1, 2, 3"}
    if {$rcard ne "sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $unit_w]]"} {
        error "gen_ladder_netlist: resistor card $rcard does not match the unit width $unit_w"
    }
    set dec {}; array unset made
    set pins "VDD VSS IIN D0 D1 D2 D3 D4"
    foreach x {A B} {for {set k 0} {$k < 8} {incr k} {append pins " $x$k"}}
    set L {}
    lappend L "* ladder_n$N: eight-tap PTAT ladder distributor, 1/$N-octave spacing (ratio 2^(1/$N)),"
    lappend L "* two ladders A and B, unary 31-unit trim DAC per ladder from one 5-to-31 decoder."
    lappend L "* generated by blocks/ladder/gen_ladder_netlist.tcl; ladder unit res_xhigh_po w=$unit_w l=$unit_l um"
    lappend L "* segments (units, A0-A1 first): [dict get $seg $N]"
    lappend L ".subckt ladder_n$N $pins"
    lassign $dacu wu lu
    lassign $sw ws ls
    variable pcas; lassign $pcas wcas lcas
    variable nin; variable ninc
    lassign $nin wni lni; lassign $ninc wnc lnc
    lappend L "* input: I_IN sourced INTO pin IIN (the reference's IPTAT pfet output) -> nfet XNI (gate IIN) under"
    lappend L "* its lvt cascode diode XNIC; XNO copies it (1:1) under the same lvt cascode XNOC (gate IIN, like the"
    lappend L "* taps), so XNI and XNO sit at the same low drain voltage (no Vds/U_T error drifting with T)"
    lappend L "XNIC IIN IIN ni VSS sky130_fd_pr__nfet_01v8_lvt W=$wnc L=$lnc nf=1"
    lappend L "XNI ni IIN VSS VSS sky130_fd_pr__nfet_01v8 W=$wni L=$lni nf=1"
    lappend L "XNO no IIN VSS VSS sky130_fd_pr__nfet_01v8 W=$wni L=$lni nf=1"
    lappend L "XNOC pc IIN no VSS sky130_fd_pr__nfet_01v8_lvt W=$wnc L=$lnc nf=1"
    lappend L "* pfet diode of $ndiode DAC units carries the copy; pfet cascode diode XPDC on top of it:"
    lappend L "* node pc = cascode gate of both DAC outputs (tracks VDD)"
    lappend L "XPD pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=$wu L=$lu nf=1 m=$ndiode"
    lappend L "XPDC pc pc pg VDD sky130_fd_pr__pfet_01v8_lvt W=$wcas L=$lcas nf=1"
    lappend L "* decoder: thermometer t<j> = (code >= j), active-low copies tb<j> drive the unit switches"
    for {set j 1} {$j <= 31} {incr j} {
        set g [ge 5 $j]
        lappend dec {*}[gate_inv t$j $g tb$j]
    }
    lappend L {*}$dec
    lassign $tap wt lt mt; lassign $casc wc lc mc; lassign $master wm lm mm
    variable lcomp; variable lrep; variable lpf
    if {$lcomp} {
        lassign $lrep wr lr; lassign $lpf wl ll kd
        set mr [expr {8 * $kd - 1}]; set wd [expr {$wl * $kd}]
        lappend L "* junction-leakage compensation: replica junction XLR (one tap output's drain/source area and"
        lappend L "* perimeter) at node lkr, pfet diode XLD, one pfet copy per tap output (XLA<k>, XLB<k>)"
        # one device of nf = m fingers, not m units: ngspice adds gmin (1e-12 S) across each junction of
        # every unit, which with m = 15 sent 35 pA through the mirror at 27 C (0.65 nA bottom tap)
        # the pfets as drawn, in fingers of W/2 (nf): the model bins by finger width, and a W=8 nf=1
        # diode against W=4 nf=1 copies (other bins) copied 0.80x instead of 0.5x at 85 C
        set wrt [expr {$wr * $mr}]
        lappend L "XLR lkr VSS lkr VSS sky130_fd_pr__nfet_01v8_lvt W=$wrt L=$lr nf=$mr [junc $wrt 1 $wr 1 2]"
        lappend L "XLD lkr lkr VDD VDD sky130_fd_pr__pfet_01v8 W=$wd L=$ll nf=[expr {2 * $kd}] [junc $wd 1 [expr {$wl / 2.0}] 1]"
    }
    # junctions as drawn (lad::junc): taps in fingers of <= 7.5 um (even count, dummies on VSS),
    # cascodes in fingers of <= 15 um (even count, one dummy side on the source at each row end),
    # masters in fingers of <= 15 um (dummies on VSS)
    set jt [junc $wt $mt 7.5 2]; set jc [junc $wc $mc 15 2 2]; set jm [junc $wm $mm 15 1]
    set segs [dict get $seg $N]
    foreach x {A B} {
        lappend L "* ---- ladder $x: DAC (base $nbase units + 31 switched units) into ${x}_s, pfet cascode to the top node ${x}_g7"
        lappend L "XPB$x ${x}_s pg VDD VDD sky130_fd_pr__pfet_01v8 W=$wu L=$lu nf=1 m=$nbase"
        for {set j 1} {$j <= 31} {incr j} {
            lappend L "XPU$x$j ${x}_u$j pg VDD VDD sky130_fd_pr__pfet_01v8 W=$wu L=$lu nf=1"
            lappend L "XPS$x$j ${x}_s tb$j ${x}_u$j VDD sky130_fd_pr__pfet_01v8 W=$ws L=$ls nf=1"
        }
        lappend L "XPC$x ${x}_g7 pc ${x}_s VDD sky130_fd_pr__pfet_01v8_lvt W=$wcas L=$lcas nf=1"
        lappend L "* resistor string: top node = tap gate g7; segment k between g<k> and g<k+1> (n units of l=$unit_l)"
        for {set k 0} {$k < 7} {incr k} {
            set n [lindex $segs $k]
            set len [format %.2f [expr {$n * $unit_l}]]
            lappend L "XR$x$k ${x}_g[expr {$k+1}] ${x}_g$k VSS $rcard l=$len"
        }
        lappend L "* bottom master: diode nfet carrying the whole ladder current I_L"
        lappend L "XMM$x ${x}_g0 ${x}_g0 VSS VSS sky130_fd_pr__nfet_01v8 W=$wm L=$lm nf=1 $jm m=$mm"
        for {set k 0} {$k < 8} {incr k} {
            lappend L "XMT$x$k ${x}_d$k ${x}_g$k VSS VSS sky130_fd_pr__nfet_01v8 W=$wt L=$lt nf=1 $jt m=$mt"
            lappend L "XMC$x$k $x$k ${x}_g$k ${x}_d$k VSS sky130_fd_pr__nfet_01v8_lvt W=$wc L=$lc nf=1 $jc m=$mc"
            if {$lcomp} {lappend L "XL$x$k $x$k lkr VDD VDD sky130_fd_pr__pfet_01v8 W=$wl L=$ll nf=2 [junc $wl 1 [expr {$wl / 2.0}] 1]"}
        }
    }
    # a device of m > 1 parallel units also gets mult = m: the sky130 models scale their mismatch
    # by 1/sqrt(l*w*mult) (not by ngspice's instance m), so without it m parallel units would carry the
    # mismatch of one unit (seen as a 5 % A-to-B span offset in the Monte Carlo)
    set L [lmap l $L {regsub {^(X\S+ .* m=([2-9]|[1-9][0-9]+))$} $l {\1 mult=\2}}]
    lappend L ".ends ladder_n$N"
    return [join $L \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set out build/ladder; set Ns all
    foreach {k v} $argv {
        switch -- $k {
            -out {set out $v}
            -N {set Ns $v}
            -lcomp {set lad::lcomp $v}
            default {lad::die "gen_ladder_netlist: unknown option $k; usage: tclsh blocks/ladder/gen_ladder_netlist.tcl ?-out DIR? ?-N 1|2|3|all? ?-lcomp 1|0?"}
        }
    }
    if {$Ns eq "all"} {set Ns {1 2 3}}
    if {$Ns ni {1 2 3 {1 2 3}}} {lad::die "gen_ladder_netlist: parameter N=$Ns out of range: legal 1, 2, 3, all"}
    file mkdir $out
    foreach N $Ns {
        if {[catch {lad::netlist $N} text]} {lad::die $text}
        set f [file join $out ladder_n$N.spice]
        set fh [open $f.tmp w]; puts -nonewline $fh $text; close $fh
        file rename -force $f.tmp $f
        puts "gen_ladder_netlist: wrote $f"
    }
    # ladder_all.spice: the three spacings in one file (the benches instantiate all three)
    set f [file join $out ladder_all.spice]
    set fh [open $f.tmp w]
    # the three subckts copied in (not .include) so that a planted fault edits one self-contained file
    foreach N {1 2 3} {puts -nonewline $fh [lad::netlist $N]}
    close $fh
    file rename -force $f.tmp $f
    # ladder_iref.spice: the three spacings plus the reference (blocks/iref/iref.spice), for bench_iref
    set f [file join $out ladder_iref.spice]
    set fh [open $f.tmp w]
    foreach N {1 2 3} {puts -nonewline $fh [lad::netlist $N]}
    puts $fh ".include [file normalize [file join [file dirname [info script]] .. iref iref.spice]]"
    close $fh
    file rename -force $f.tmp $f
}
