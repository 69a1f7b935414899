# Ladder distributor, extracted view (issue 5): bench_taps_pex over the short set (tt_27_1v80 and the
# extremes ss_m40_1v62, ff_85_1v98) on ladder_n1 whose analog core (ladders A/B, 16 taps, cascodes,
# masters) is the R+C extraction of the layout and whose trim DAC, decoder and input stage stay
# schematic (not drawn yet); the same bench on the schematic at tt for the side-by-side figure. The
# checker judges the pex ratio_sys row per corner (one case each) and its corner coverage (typical +
# two extremes). Every case passes since branch pexfix (S = D junctions restored by flow/signoff/sdfix.tcl,
# N=1 top segment 122 units): blocks/ladder/README.md "S = D junctions in the flat extraction" and
# "ss_m40_1v62 on the extracted core".
# Netlist: the core layout of the ladder_layout suite (build/ladder_lay/ladder_n1_core) when it is
# newer than the schematic, the layout scripts and the kit; otherwise generated here under
# build/test/ladder_pex/layout. Extraction (blocks/ladder/layout_pex.tcl) always runs here.
# Simulations: the three pex corners and the sch tt run share $NPROC (default nproc) jobs.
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
    # the extracted view stands for the core only when its layout is the schematic (strict LVS on the copy)
    lassign [::t::run tclsh flow/signoff/signoff.tcl $d $cell -steps lvs] rc text
    if {$rc} {return [list 0 "LVS fails, the extraction is not the core: [lindex [split [string trim $text] \n] end]"]}
    lassign [::t::run tclsh blocks/ladder/layout_pex.tcl $d $hyb] rc text
    if {$rc} {return [list 0 "pex: [lindex [split [string trim $text] \n] end]"]}
    set h [readf $hyb]
    set nr [regexp -all -line {^R} $h]; set nk [regexp -all {sky130_fd_pr__res_xhigh_po_0p35 } $h]; set ng [regexp -all {sky130_fd_pr__res_xhigh_po w=} $h]
    set ns [regexp -all -line {^\.nodeset} $h]
    # one card: the extracted units keep the kit's _0p35 name (the schematic's card), none on the generic card
    list [expr {$nr > 1000 && $nk > 1000 && $ng == 0 && $ns > 16 && [regexp -line {^Xcore } $h]}] "$how; [lindex [split [string trim $text] \n] end]"
}]
# LVS alone on damaged copies of the core's reference (tests/lvs_damage.tcl), on the copy signed off above
if {$ok} {
    source tests/lvs_damage.tcl
    ::lvsd::cases $out/core $cell
}
set corners {tt_27_1v80 ss_m40_1v62 ff_85_1v98}
if {!$ok} {
    foreach c [list taps_pex taps_sch {*}[lmap c $corners {string cat ratio_ $c}] coverage] {::t::record $c FAIL "no extracted netlist"}
    return
}
source flow/simlib.tcl
set jobs [::sim::njobs]
set t0 [clock seconds]
::t::case taps_pex [format {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/ladder/bench_taps_pex.spice -set %3$s -view pex -dut %1$s -out %2$s/sim -jobs %4$s] rc text
    list [expr {$rc == 0 && [file exists %2$s/sim/bench_taps_pex.pex.meas]}] "[lindex [split [string trim $text] \n] end] ([expr {[clock seconds] - $::t0}] s, %4$s jobs)"
} $hyb $out [join $corners ,] [expr {min($jobs, [llength $corners])}]]
::t::case taps_sch [format {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/ladder/bench_taps_pex.spice -set tt_27_1v80 -view sch -out %1$s/sim -jobs 1] rc text
    list [expr {$rc == 0 && [file exists %1$s/sim/bench_taps_pex.sch.meas]}] [lindex [split [string trim $text] \n] end]
} $out]
# the checker on the pex rows: one case per corner, and the row's corner coverage (typical + 2 extremes)
lassign [::t::run tclsh spec/check.tcl -meas $out/sim -out $out/spec -require ratio_sys -unmet spec/unmet.tsv] crc ctext
set clines [split $ctext \n]
proc code_of {v c} {
    global out
    set f $out/sim/bench_taps_pex.$v.data.tsv
    if {[file exists $f] && [regexp -line "^code_n1\t$c\t(\\S+)" [readf $f] - x]} {return "code [expr {int($x)}]"}
    return "no code"
}
foreach c $corners {
    ::t::case ratio_$c [format {
        set row [lsearch -inline -regexp $clines {^ratio_sys\s+n1:%1$s\s.*\spex\s+(PASS|FAIL)}]
        set msg "pex: [regsub -all {\s+} $row { }] ([code_of pex %1$s])"
        if {"%1$s" eq "tt_27_1v80"} {
            set srow [lsearch -inline -regexp $clines {^ratio_sys\s+n1:tt_27_1v80\s.*\ssch\s+(PASS|FAIL)}]
            append msg " | sch: [regsub -all {\s+} $srow { }] ([code_of sch tt_27_1v80])"
        }
        # out of limit passes only as an item of the unmet list (the checker prints it 'FAIL unmet ITEM')
        list [expr {[regexp {\s(PASS|FAIL unmet \S+)$} $row]}] $msg
    } $c]
}
::t::case coverage {
    set bad [lsearch -inline -regexp $clines {^ratio_sys\s+coverage\s.*\spex\s}]
    set n [llength [lsearch -all -regexp $clines {^ratio_sys\s+n1:\S+\s.*\spex\s+(PASS|FAIL)}]]
    list [expr {$bad eq "" && $n == 3}] "pex ratio_sys rows: $n (tt + 2 extremes)[expr {$bad ne "" ? " | $bad" : ""}]"
}
# the design's figures of this run, for the unmet list (tests/suites/unmet.tcl)
::t::measured {*}[glob -nocomplain $out/sim/*.meas]
