# Ladder distributor, extracted view (issue 5): bench_taps_pex at tt_27_1v80 on ladder_n1 whose analog
# core (ladders A/B, 16 taps, cascodes, masters) is the R+C extraction of the layout and whose trim
# DAC, decoder and input stage stay schematic (not drawn yet); the same bench on the schematic for the
# side-by-side figure; the ratio_sys n1:tt_27_1v80 row of view pex must pass the checker's limit.
# Netlist: the core layout of the ladder_layout suite (build/ladder_lay/ladder_n1_core) when it is
# newer than the schematic, the layout scripts and the kit; otherwise generated here under
# build/test/ladder_pex/layout. Extraction (blocks/ladder/layout_pex.tcl) always runs here.
# One corner only (CI time): the short set's extremes (ss_m40_1v62 +0.71 %, ff_85_1v98 +3.61 % FAIL,
# junction leakage of the extracted taps) are in blocks/ladder/README.md, run by hand:
#   tclsh flow/corners.tcl -bench blocks/ladder/bench_taps_pex.spice -set short -view pex
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set out build/test/ladder_pex
file delete -force $out
file mkdir $out
set cell ladder_n1_core
set lay build/ladder_lay/$cell
set hyb $out/ladder_all_pex.spice
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
set ok [::t::case netlist {
    lassign [::t::run tclsh blocks/ladder/gen_ladder_netlist.tcl] rc text
    if {$rc} {return [list 0 "schematic: $text"]}
    set srcs [list blocks/ladder/gen_ladder_netlist.tcl blocks/ladder/layout_ladder.tcl blocks/ladder/layout_plan.tcl \
        kit/place.tcl {*}[glob kit/*.tcl]]
    if {[::t::stale $lay/$cell.mag $srcs]} {
        set lay $out/layout
        lassign [::t::run tclsh blocks/ladder/layout_ladder.tcl -N 1 $lay] rc text
        if {$rc} {return [list 0 "layout: [lindex [split [string trim $text] \n] end]"]}
        set how "layout generated here"
    } else {set how "layout of the ladder_layout suite"}
    # extraction on a copy: the layout directory of another suite is not written to
    set d $out/core
    file mkdir $d
    foreach f [glob -directory $lay *.mag *.rec.tcl *.ref.spice *.sch.spice] {file copy -force $f $d}
    lassign [::t::run tclsh blocks/ladder/layout_pex.tcl $d $hyb] rc text
    if {$rc} {return [list 0 "pex: [lindex [split [string trim $text] \n] end]"]}
    set h [readf $hyb]
    set nr [regexp -all -line {^R} $h]; set nk [regexp -all {sky130_fd_pr__res_xhigh_po_0p35 } $h]; set ng [regexp -all {sky130_fd_pr__res_xhigh_po w=} $h]
    set ns [regexp -all -line {^\.nodeset} $h]
    # one card: the extracted units keep the kit's _0p35 name (the schematic's card), none on the generic card
    list [expr {$nr > 1000 && $nk > 1000 && $ng == 0 && $ns > 16 && [regexp -line {^Xcore } $h]}] "$how; [lindex [split [string trim $text] \n] end]"
}]
if {!$ok} {
    foreach c {taps_pex taps_sch ratio_tt} {::t::record $c FAIL "no extracted netlist"}
    return
}
::t::case taps_pex [format {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/ladder/bench_taps_pex.spice -set tt_27_1v80 -view pex -dut %1$s -out %2$s/sim -jobs 1] rc text
    list [expr {$rc == 0 && [file exists %2$s/sim/bench_taps_pex.pex.meas]}] [lindex [split [string trim $text] \n] end]
} $hyb $out]
::t::case taps_sch [format {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/ladder/bench_taps_pex.spice -set tt_27_1v80 -view sch -out %1$s/sim -jobs 1] rc text
    list [expr {$rc == 0 && [file exists %1$s/sim/bench_taps_pex.sch.meas]}] [lindex [split [string trim $text] \n] end]
} $out]
# the checker on the pex row (its corner-coverage rule needs three corners; only the row is judged here)
::t::case ratio_tt [format {
    lassign [::t::run tclsh spec/check.tcl -meas %1$s/sim -out %1$s/spec -require ratio_sys] rc text
    set row [lsearch -inline -regexp [split $text \n] {^ratio_sys\s+n1:tt_27_1v80\s.*\spex\s+(PASS|FAIL)}]
    set srow [lsearch -inline -regexp [split $text \n] {^ratio_sys\s+n1:tt_27_1v80\s.*\ssch\s+(PASS|FAIL)}]
    set code {}
    foreach v {pex sch} {
        set f %1$s/sim/bench_taps_pex.$v.data.tsv
        if {[file exists $f] && [regexp -line {^code_n1\t\S+\t(\S+)} [readf $f] - c]} {lappend code "$v code [expr {int($c)}]"}
    }
    list [expr {[string match *PASS $row]}] "pex: [regsub -all {\s+} $row { }] | sch: [regsub -all {\s+} $srow { }] | [join $code {, }]"
} $out]
