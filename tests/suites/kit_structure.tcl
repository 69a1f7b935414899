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
