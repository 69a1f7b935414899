# Matched transistor pair (kit generator contract, docs/conventions.md).
#   bk::pair CELL ?key value ...?
#     dev     nfet|pfet     nfet_01v8 or pfet_01v8
#     w l     um            finger width / length (w >= 0.42, l >= 0.15)
#     nf      1..16         fingers per device (each drawn as its own nf=1 device)
#     pattern inter|cc      inter: one row ABAB..; cc: 2x2 common-centroid quad, two rows
#                           (A..A B..B over B..B A..A), needs an even nf
# Dummy finger at each row end (gate/source/drain on S), shared source S, drains DA DB and gates
# GA GB on their own metal2 tracks spanning the row; the two rows of cc are joined on metal3.
# Ring: psub (nfet) / nwell (pfet) on net B.  Ports DA DB GA GB S B.
# Uses the array engine bk::_cc_* of kit/gen_mirror.tcl.

namespace eval bk {
    variable pair_defaults [dict create dev nfet w 1.0 l 1.0 nf 2 pattern inter]
}

# One finger of device A or B (engine finger dict).
proc bk::_pair_f {dev flip} {
    return [dict create dummy 0 g G$dev s S d D$dev flip $flip diode 0]
}

proc bk::pair {cell args} {
    variable pair_defaults
    set gen pair
    set p [bk::params $pair_defaults $args $gen]
    dict with p {}
    bk::check_mos $gen $dev $w $l
    bk::check_int $gen nf $nf 1 16
    bk::check_enum $gen pattern $pattern {inter cc}
    if {$pattern eq "cc" && $nf % 2} {
        error "bk::$gen: parameter nf=$nf out of range: legal an even integer 2..16 for pattern cc (the 2x2 quad splits each device into two halves)"
    }
    set rail S
    set body B
    set dum [dict create dummy 1 g $rail s $rail d $rail flip 0 diode 0]
    set rows {}
    if {$pattern eq "inter"} {
        set seq {}
        for {set i 0} {$i < $nf} {incr i} {lappend seq A B}
        set n [llength $seq]
        set row [list $dum]
        set i 0
        foreach x $seq {
            lappend row [bk::_pair_f $x [expr {$i >= $n/2 ? 1 : 0}]]
            incr i
        }
        lappend row $dum
        lappend rows $row
        set pat [join $seq ""]
        set kind interdigitated
    } else {
        set k [expr {$nf / 2}]
        set r0 [list $dum]; set r1 [list $dum]
        for {set i 0} {$i < $k} {incr i} {lappend r0 [bk::_pair_f A 0]; lappend r1 [bk::_pair_f B 0]}
        for {set i 0} {$i < $k} {incr i} {lappend r0 [bk::_pair_f B 1]; lappend r1 [bk::_pair_f A 1]}
        lappend r0 $dum; lappend r1 $dum
        set rows [list $r0 $r1]
        set pat "[string repeat A $k][string repeat B $k]/[string repeat B $k][string repeat A $k]"
        set kind common-centroid-2x2
    }
    bk::begin $cell $gen $p
    puts "bk::pair: $cell pattern $kind $pat (rows bottom/top, dummies at both row ends)"
    bk::rec_set pattern $pat
    bk::rec_set pattern_kind $kind
    set arr [bk::_cc_array $cell $dev $w $l $rows {DA DB S} {GA GB} $rail $body]
    set ports {}
    foreach {net r} [dict get $arr sdtracks] {lappend ports $net $r}
    foreach {net r} [dict get $arr gtracks] {lappend ports $net $r}
    set lines [bk::_cc_finish $cell $dev $w $l $arr $ports $body]
    bk::finish $cell ".subckt $cell DA DB GA GB S B\n[join $lines \n]\n.ends"
}
