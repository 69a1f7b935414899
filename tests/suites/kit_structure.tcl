# Structure check: passes on generated ring cells, and fails, naming the item, on copies with a
# ring deleted (kit/structure.tcl -fault); also fails when the net label is renamed.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set base [file join build test kit_structure]
file delete -force $base
file mkdir $base
foreach {cell args} {st_psub {w 4 h 3} st_double {double 1 w 6 h 5} st_nwell {kind nwell net VDD gap left gapw 1.7 w 5 h 6}} {
    set dir [file join $base $cell]
    ::t::case $cell/generate {
        lassign [::t::run tclsh kit/generate.tcl ring $cell $dir {*}$args] rc msg
        list [expr {$rc == 0}] $msg
    }
    ::t::case $cell/pass {
        lassign [::t::run tclsh kit/structure.tcl $dir $cell] rc msg
        list [expr {$rc == 0 && [string match "*structure PASS*" $msg]}] [lindex [split $msg \n] end]
    }
}
foreach {cell ring} {st_psub gr st_double gr_o st_double gr st_nwell gr} {
    set f [file join $base ${cell}_no_$ring]
    ::t::case $cell/ring-$ring-deleted-fails {
        lassign [::t::run tclsh kit/structure.tcl -fault ring $ring [file join $base $cell] $cell $f] rc msg
        if {$rc} {error "fault helper: $msg"}
        lassign [::t::run tclsh kit/structure.tcl $f $cell] rc msg
        set last [lindex [split $msg \n] end]
        list [expr {$rc != 0 && [string match "*ring $ring:*" $last]}] $last
    }
}
# Label renamed: ring present and closed but no longer connected to its net.
::t::case st_psub/label-renamed-fails {
    set src [file join $base st_psub]; set f [file join $base st_psub_relabel]
    file delete -force $f; file copy $src $f
    set fh [open $f/st_psub.mag]; set d [read $fh]; close $fh
    set d [regsub -all {(rlabel metal1 [-0-9 ]+) VSUB} $d {\1 OTHER}]
    set fh [open $f/st_psub.mag w]; puts -nonewline $fh $d; close $fh
    lassign [::t::run tclsh kit/structure.tcl $f st_psub] rc msg
    set last [lindex [split $msg \n] end]
    list [expr {$rc != 0 && [string match "*not connected to a label VSUB*" $last]}] $last
}
# Every generator with rings or dummies: a fresh cell passes, and a copy with one ring (where it
# has one) or one dummy deleted from the layout fails naming that item.
foreach {gen cell args ring dummy} {
    mirror  sk_mir    {dev nfet w 2 l 4 nf 1 mult 1,8 diode 1}                       ring DUM0
    pair    sk_pair   {dev nfet w 2 l 4 nf 4 pattern cc}                              ring DUM5
    ladder  sk_lad    {N 4 w 0.35 l 1 interleave 1 ndummy 2 dummy_between 1 dummynet DUM subnet VSS} gr R1
    mimarray sk_mim   {rows 2 cols 2 w 3 l 3 dummy 1}                                 {} D0_1
    pnparray sk_pnp   {size 0.68 N 8 dummy 1}                                         {} D2
    fetrows sk_fr     {rows 'nfet 0.42 0.5 A Y X;nfet 0.42 0.5 B X VSS|pfet 0.84 0.5 A VDD Y;pfet 0.84 0.5 B Y VDD'} ring1 DUM1
} {
    set dir [file join $base $cell]
    ::t::case $cell/generate-pass {
        lassign [::t::run tclsh kit/generate.tcl $gen $cell $dir {*}$args] rc msg
        if {$rc} {error "generate: $msg"}
        lassign [::t::run tclsh kit/structure.tcl $dir $cell] rc msg
        list [expr {$rc == 0 && [string match "*structure PASS*" $msg]}] [lindex [split $msg \n] end]
    }
    foreach {what name} [list ring $ring dummy $dummy] {
        if {$name eq ""} continue
        set f [file join $base ${cell}_no_$name]
        ::t::case $cell/$what-$name-deleted-fails {
            lassign [::t::run tclsh kit/structure.tcl -fault $what $name $dir $cell $f] rc msg
            if {$rc} {error "fault helper: $msg"}
            lassign [::t::run tclsh kit/structure.tcl $f $cell] rc msg
            set last [lindex [split $msg \n] end]
            list [expr {$rc != 0 && [string match "*$what $name*" $msg]}] $last
        }
    }
}
