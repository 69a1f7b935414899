# iref extracted view: the short corner sets of bench_op (+ post-step), bench_temp, bench_line and
# bench_startup on view pex (R+C netlist of the layout, subckt iref), then the spec checker on the
# rows iref_typ, iref_process, iref_drift, iref_line, startup of view pex.
# Netlist: build/iref/iref_rcx.spice as written by the iref_layout suite when it is newer than the
# schematic, the layout scripts and the kit; otherwise this suite generates and extracts the layout
# itself under build/test/iref_pex/layout. Output under build/test/iref_pex/.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set out build/test/iref_pex
file delete -force $out
file mkdir $out
set rcx build/iref/iref_rcx.spice
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
set srcs [list blocks/iref/iref.spice blocks/iref/layout_iref.tcl blocks/iref/layout_plan.tcl \
    blocks/iref/layout_pex.tcl kit/place.tcl {*}[glob kit/*.tcl]]
set ok [::t::case netlist {
    # the iref_layout suite's extraction only when it is up to date and that suite's LVS passed in this run
    set lvsok [expr {[file exists build/test/results.tsv] ? [regexp -line {^iref_layout\tlvs\tPASS\t} [readf build/test/results.tsv]] : 0}]
    if {[::t::stale $rcx $srcs] || !$lvsok} {
        set d $out/layout
        lassign [::t::run tclsh blocks/iref/layout_iref.tcl $d] rc text
        if {$rc} {return [list 0 "layout: $text"]}
        lassign [::t::run tclsh blocks/iref/layout_pex.tcl $d blocks/iref/iref.spice] rc text
        if {$rc} {return [list 0 "pex: $text"]}
        set rcx $d/iref_rcx.spice
        # the extracted view stands for the block only when its layout is the schematic
        lassign [::t::run tclsh flow/signoff/signoff.tcl $d iref -steps lvs] rc text
        if {$rc} {return [list 0 "LVS fails, the extraction is not the block: [lindex [split [string trim $text] \n] end]"]}
        set how "extracted here, LVS clean"
    } else {set how "from the iref_layout suite, its LVS PASS in this run"}
    set fh [open $rcx]; set d [read $fh]; close $fh
    list [expr {[regexp -line {^\.subckt iref VDD VSS IREF IPTAT\s*$} $d] && [regexp -all -line {^R} $d] > 0}] "$rcx ($how)"
}]
if {!$ok} {
    foreach c {bench_op bench_op_post bench_temp bench_line bench_startup check} {::t::record $c FAIL "no extracted netlist"}
    return
}
# bench_startup runs on the transient copy (wire R < 10 kohm shorted, blocks/iref/layout_pex.tcl)
foreach b {op temp line startup} {
    set dut [expr {$b eq "startup" ? "[file rootname $rcx]_tran.spice" : $rcx}]
    ::t::case bench_$b [format {
        lassign [::t::run tclsh flow/corners.tcl -bench blocks/iref/bench_%1$s.spice -set short -view pex -dut %3$s -out %2$s] rc text
        set ok [expr {$rc == 0 && [file exists %2$s/bench_%1$s.pex.meas]}]
        list $ok [lindex [split [string trim $text] \n] end]
    } $b $out $dut]
    if {$b eq "op"} {
        ::t::case bench_op_post [format {
            lassign [::t::run tclsh blocks/iref/post.tcl -dir %1$s -view pex] rc text
            list [expr {$rc == 0}] [string trim $text]
        } $out]
    }
}
::t::case check [format {
    lassign [::t::run tclsh spec/check.tcl -meas %1$s -out %1$s/spec -require iref_typ,iref_process,iref_drift,iref_line,startup -unmet spec/unmet.tsv] rc text
    set fails [lsearch -all -inline [split $text \n] *FAIL*]
    set rows [lsearch -all -inline [split $text \n] *pex*]
    foreach r $rows {puts "  [string trim $r]"}
    list [expr {$rc == 0 && [llength $rows] > 0}] "exit $rc; [llength $rows] pex rows; [llength $fails] FAIL lines: [join [lrange $fails 0 3] { | }]"
} $out]
# the design's figures of this run, for the unmet list (tests/suites/unmet.tcl)
::t::measured {*}[glob -nocomplain $out/*.meas]
