# The simulation harness end to end on the one-transistor demo bench: corner runner, Monte Carlo
# runner (fixed seed, reproducible), spec checker; and its refusals (unknown corner, missing
# netlist, failed simulation, non-numeric measurement, mis-sized device caught by the checker).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set out build/test/flow
file delete -force $out
set demo flow/demo/bench_nsub.spice
set chk [list tclsh spec/check.tcl -spec flow/demo/spec.tsv -brief flow/demo/brief.tsv -doc flow/demo/brief.tsv]

::t::case demo_short_corners {
    lassign [::t::run tclsh flow/corners.tcl -bench $demo -set short -out $out/ok] rc text
    set n [expr {[file exists $out/ok/bench_nsub.sch.meas] ? [llength [split [string trim [read [set fh [open $out/ok/bench_nsub.sch.meas]]]] \n]] : 0}]
    catch {close $fh}
    list [expr {$rc == 0 && $n == 3}] "exit $rc, $n measurement lines (expected 3)"
}
::t::case demo_mc_fixed_seed {
    lassign [::t::run tclsh flow/mc.tcl -bench $demo -n 8 -seed 11 -out $out/ok] rc text
    list [expr {$rc == 0 && [file exists $out/ok/bench_nsub.sch.mc.meas]}] [lindex [split $text \n] end]
}
::t::case demo_checker_passes {
    lassign [::t::run {*}$chk -meas $out/ok -out $out/ok/spec] rc text
    list [expr {$rc == 0}] [lindex [split $text \n] end]
}
::t::case mc_reproducible {
    lassign [::t::run tclsh flow/mc.tcl -bench $demo -n 8 -seed 11 -out $out/again] rc text
    set a [read [set fh [open $out/ok/bench_nsub.sch.mc.tsv]]]; close $fh
    set b [read [set fh [open $out/again/bench_nsub.sch.mc.tsv]]]; close $fh
    list [expr {$rc == 0 && $a eq $b && [string length $a] > 0}] "same seed, identical per-die values: [expr {$a eq $b}]"
}
::t::case mc_seed_changes_dies {
    lassign [::t::run tclsh flow/mc.tcl -bench $demo -n 8 -seed 500 -out $out/other] rc text
    set a [read [set fh [open $out/ok/bench_nsub.sch.mc.tsv]]]; close $fh
    set b [read [set fh [open $out/other/bench_nsub.sch.mc.tsv]]]; close $fh
    set va [lmap l [split [string trim $a] \n] {lindex [split $l \t] 3}]
    set vb [lmap l [split [string trim $b] \n] {lindex [split $l \t] 3}]
    set ndiff 0
    foreach x $va y $vb {if {$x != $y} {incr ndiff}}
    list [expr {$rc == 0 && $ndiff >= 6}] "$ndiff of 8 dies differ between seeds 11 and 500"
}
::t::case mc_spread_is_mismatch {
    # the dies must actually differ (mismatch is on): sigma/mean of the demo current above 0.5 %
    # (the file's first line is "# mc dies=N seed=S ...": flow/unmet.tcl counts the dies)
    set fh [open $out/ok/bench_nsub.sch.mc.meas]; set ls [split [string trim [read $fh]] \n]; close $fh
    set v [lindex [split [lindex [lsearch -all -inline -not -glob $ls #*] 0] \t] 2]
    if {![regexp {^# mc dies=8 seed=\d+} [lindex $ls 0]]} {return [list 0 "first line '[lindex $ls 0]' does not name the dies and seed"]}
    list [expr {$v > 0.5}] "sigma/mean = $v %"
}
::t::case unknown_corner_refused {
    lassign [::t::run tclsh flow/corners.tcl -bench $demo -set tt_27_1v80,zz_27_1v80 -out $out/bad] rc text
    list [expr {$rc == 2 && [regexp {unknown corner 'zz_27_1v80': FET corner 'zz' not one of: tt ss ff sf fs} $text]}] $text
}
::t::case unknown_temperature_refused {
    lassign [::t::run tclsh flow/corners.tcl -bench $demo -set tt_hot_1v80 -out $out/bad] rc text
    list [expr {$rc == 2 && [regexp {temperature 'hot'} $text]}] $text
}
::t::case missing_netlist_refused {
    lassign [::t::run tclsh flow/corners.tcl -bench $demo -dut build/none/x.spice -out $out/bad] rc text
    list [expr {$rc == 2 && [regexp {netlist for view 'sch' not found: .*build/none/x.spice \(corner tt_27_1v80\)} $text]}] $text
}
::t::case failed_simulation_reported {
    lassign [::t::run tclsh flow/corners.tcl -bench tests/cases/flow/bench_broken.spice -out $out/bad] rc text
    set ok [expr {$rc == 1 && [regexp {FAILED corner (tt_27_1v80|ss_m40_1v62|ff_85_1v98): .*log .*ngspice.log} $text]
                  && ![file exists $out/bad/bench_broken.sch.meas]}]
    list $ok [lindex [split $text \n] end]
}
::t::case nan_measurement_refused {
    lassign [::t::run tclsh flow/corners.tcl -bench tests/cases/flow/bench_nan.spice -out $out/bad] rc text
    list [expr {$rc == 1 && [regexp {measurement 'demo_isub' is not a number \('failed'\)} $text]}] [lindex [split $text \n] 0]
}
::t::case missized_device_caught {
    lassign [::t::run tclsh flow/corners.tcl -bench $demo -dut tests/cases/flow/dut_nsub_missized.spice -out $out/fault] rc text
    lassign [::t::run {*}$chk -meas $out/fault -require demo_isub -out $out/fault/spec] rc2 text2
    list [expr {$rc == 0 && $rc2 == 1 && [regexp {FAIL demo_isub at} $text2]}] [lindex [split $text2 \n] end-1]
}
::t::case resistor_tc_in_models {
    # the default model library must apply res_xhigh_po's tc (the combined library drops it)
    lassign [::t::run tclsh flow/corners.tcl -bench tests/cases/flow/bench_rtc.spice -out $out/rtc] rc text
    if {$rc} {error $text}
    set fh [open $out/rtc/bench_rtc.sch.data.tsv]
    foreach l [split [string trim [read $fh]] \n] {lassign [split $l \t] k c v; if {$k eq "r"} {set r($c) $v}}
    close $fh
    set lo [expr {$r(tt_m40_1v80) / $r(tt_27_1v80)}]; set hi [expr {$r(tt_85_1v80) / $r(tt_27_1v80)}]
    list [expr {$lo > 1.08 && $lo < 1.14 && $hi > 0.89 && $hi < 0.95}] [format "R(-40)/R(27) = %.4f, R(85)/R(27) = %.4f" $lo $hi]
}
::t::case condition_override {
    lassign [::t::run tclsh flow/corners.tcl -bench tests/cases/flow/bench_cond.spice -out $out/cond] rc text
    set fh [open $out/cond/bench_cond.sch.meas]; set t [read $fh]; close $fh
    list [expr {$rc == 0 && [regexp {demo_isub\tn2:ss_m40_1v62\t1.5\tsch} $t] && [regexp {demo_isub\tcode0\t2.5\tsch} $t]}] [string map {\n " | "} $t]
}
::t::case silent_bench_refused {
    lassign [::t::run tclsh flow/corners.tcl -bench tests/cases/flow/bench_silent.spice -out $out/silent] rc text
    list [expr {$rc == 1 && [regexp {no MEAS or DATA line} $text]}] [lindex [split $text \n] end]
}

# House rules (issue 14): one thread per ngspice run, the PDK variable, no machine paths in tracked files.
proc readall {f} {set fh [open $f rb]; set d [read $fh]; close $fh; return $d}
# (the names below are built from pieces so that this file does not match its own searches)
set spin [join {spi nit} ""]; set ngb [join {ngspice { -b}} ""]
::t::case ngspice_one_thread {
    # a real bench through the corner runner: the run folder's .spiceinit is the kit's ngspice init file plus
    # `set num_threads=1` (flow/simlib.tcl ::sim::spiceinit), and the demo bench's .control prints the
    # ngspice process's own "Threads:" line (from /proc, after the op): it must say 1. ngspice 45 runs two
    # threads without the line (checked: "Threads: 2" from the same deck with the kit's init file alone).
    set d $out/threads
    lassign [::t::run tclsh flow/corners.tcl -bench $demo -set tt_27_1v80 -out $d] rc text
    if {$rc} {error "corners.tcl exit $rc: [lindex [split $text \n] end]"}
    set rd $d/bench_nsub/sch/tt_27_1v80
    set init [readall $rd/.spiceinit]
    set kit [readall [file join $::env(PDK_ROOT) sky130A libs.tech ngspice $spin]]
    set line [regexp -line {^set num_threads=1\s*$} $init]
    set thr [lmap {- n} [regexp -all -inline {Threads:\s+(\d+)} [readall $rd/ngspice.log]] {set n}]
    list [expr {[string first $kit $init] == 0 && $line && $thr eq "1"}] \
        ".spiceinit = kit init file + num_threads line: [expr {[string first $kit $init] == 0}] / $line; Threads in the log: [expr {[llength $thr] ? $thr : {none}}]"
}
::t::case ngspice_started_through_simlib {
    # every place that starts ngspice writes its .spiceinit with ::sim::spiceinit: no tracked script names
    # the kit's init file itself, and a script that starts ngspice in batch mode calls ::sim::spiceinit (or is simlib)
    set bad {}
    foreach f [split [string trim [exec git ls-files]] \n] {
        if {![regexp {\.(tcl|sh)$|^Makefile$} $f] || ![file exists $f] || $f eq "flow/simlib.tcl"} continue
        set t [readall $f]
        if {[string first $spin $t] >= 0} {lappend bad "$f names the kit's $spin"}
        if {[string first $ngb $t] >= 0 && [string first ::sim::spiceinit $t] < 0} {lappend bad "$f runs $ngb without ::sim::spiceinit"}
    }
    list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "none outside flow/simlib.tcl"}]
}
::t::case pdk_other_than_sky130A_refused {
    # PDK (exported by the Makefile) other than sky130A: one line naming PDK, the value and the legal value,
    # non-zero exit, nothing written (flow/pdk.tcl for the Tcl entry points, flow/check_tools.sh for make)
    set d $out/nokit
    file delete -force $d
    set msg {^PDK=nokit out of range: legal PDK=sky130A}
    set res {}; set ok 1
    foreach cmd [list "tclsh flow/corners.tcl -bench $demo -set tt_27_1v80 -out $d" \
                      "tclsh flow/mc.tcl -bench $demo -n 2 -out $d" \
                      "tclsh kit/generate.tcl mirror nokit_cell $d/nokit_cell" \
                      "sh flow/check_tools.sh"] {
        lassign [::t::run env PDK=nokit $cmd] rc text
        set lines [split [string trim $text] \n]
        set one [expr {$rc != 0 && [llength $lines] == 1 && [regexp "$msg|^check-tools: [string range $msg 1 end]" [lindex $lines 0]]}]
        if {!$one} {set ok 0}
        lappend res "[lindex $cmd 1]: exit $rc [expr {$one ? {ok} : "'[string range $text 0 150]'"}]"
    }
    if {[file exists $d]} {set ok 0; lappend res "$d written"}
    list $ok [join $res {; }]
}
::t::case no_machine_paths_in_tracked_files {
    # no tracked file names a path of this machine: the brief is ../shared/spec/brief.tsv, the rest repository-relative
    set pats [list [join {"" work ""} /] [join {"" root ""} /]]
    set bad {}
    set files [split [string trim [exec git ls-files]] \n]
    foreach f $files {
        if {![file isfile $f]} continue
        set t [readall $f]
        foreach p $pats {
            if {[set i [string first $p $t]] >= 0} {
                set ln [expr {[regexp -all \n [string range $t 0 $i]] + 1}]
                lappend bad "$f:$ln ($p)"
            }
        }
    }
    list [expr {[llength $files] > 100 && ![llength $bad]}] "[llength $files] tracked files; machine paths: [expr {[llength $bad] ? [join $bad {, }] : {none}}]"
}

::t::case extraction_output_ignored {
    # .gitignore hides parasitics, DEF and logs (git check-ignore on a made-up path of each, at the top and
    # under build/ and blocks/), and no tracked file has one of those endings
    set miss {}
    foreach e {spef def log} {
        foreach d {"" blocks/ladder/ flow/signoff/} {
            if {[catch {exec git check-ignore -q --no-index ${d}x.$e}]} {lappend miss ${d}x.$e}
        }
    }
    set tracked [lsearch -all -inline -regexp [split [exec git ls-files] \n] {\.(spef|def|log)$}]
    list [expr {![llength $miss] && ![llength $tracked]}] "not ignored: [expr {[llength $miss] ? [join $miss {, }] : {none}}]; tracked: [expr {[llength $tracked] ? [join $tracked {, }] : {none}}]"
}

# Drain = source junction islands of the flat R+C extraction (flow/signoff/sdfix.tcl), on the hand-written
# Magic .ext / spice of tests/cases/sdfix: restored where the geometry checks hold, refused (file untouched)
# where the gencell's islands differ or the spice does not match the .ext.
source flow/signoff/sdfix.tcl
# the fixtures are stored as *.ext.in (no .ext file is committed); copied here under their Magic names
set sdin $out/sdfix/in
foreach f [glob -directory tests/cases/sdfix *.ext.in */*.ext.in] {
    set to [file join $sdin [string map {tests/cases/sdfix/ ""} [file rootname $f]]]
    file mkdir [file dirname $to]
    file copy -force $f $to
}
proc sdcase {dir {spice {}}} {
    file mkdir $dir
    file copy -force tests/cases/sdfix/rc.spice $dir/rc.spice
    if {$spice ne ""} {set fh [open $dir/rc.spice w]; puts -nonewline $fh $spice; close $fh}
    return $dir/rc.spice
}
interp alias {} slurp {} ::t::readfile
::t::case sdfix_restores_second_island {
    set f [sdcase $out/sdfix/ok]
    if {[catch {::sdfix::apply $f $sdin/flat.ext $sdin/hier} sr]} {return [list 0 "error: $sr"]}
    set d [slurp $f]
    set x2 [regexp -line {^X2 .* ad=1.16 pd=9.16 as=1.16 ps=9.16 } $d]
    set x0 [regexp -line {^X0 x2.t1 a.t2 s.t3 VSS.t1 .* as=1.16 ps=9.16 } $d]
    list [expr {[lindex $sr 0] == 1 && $x2 && $x0 && ![string match "*as=0 ps=0*" $d]}] "restored [lindex $sr 0] ([lindex $sr 1]); X2 as/ps = ad/pd: $x2, X0 kept: $x0"
}
::t::case sdfix_refuses_unequal_gencell_islands {
    set f [sdcase $out/sdfix/uneq]
    set before [slurp $f]
    set rc [catch {::sdfix::apply $f $sdin/flat.ext $sdin/hier_unequal} sr]
    list [expr {$rc == 1 && [string match "*unequal islands*" $sr] && [slurp $f] eq $before}] "error: $sr; file untouched: [expr {[slurp $f] eq $before}]"
}
::t::case sdfix_refuses_count_mismatch {
    # the spice already has both islands: the .ext's one merged terminal has no as=0 line to correct
    set f [sdcase $out/sdfix/count [string map {"as=0 ps=0" "as=1.16 ps=9.16"} [slurp tests/cases/sdfix/rc.spice]]]
    set before [slurp $f]
    set rc [catch {::sdfix::apply $f $sdin/flat.ext $sdin/hier} sr]
    list [expr {$rc == 1 && [string match "*1 merged terminals*0 spice lines*" $sr] && [slurp $f] eq $before}] "error: $sr"
}
::t::case sdfix_refuses_undrawn_island {
    # no gencell of that model/w/l in the hierarchical extraction: nothing to check the island against
    set f [sdcase $out/sdfix/nohier]
    file mkdir $out/sdfix/emptyhier
    set rc [catch {::sdfix::apply $f $sdin/flat.ext $out/sdfix/emptyhier} sr]
    list [expr {$rc == 1 && [string match "*not a drawn gencell island (none)*" $sr]}] "error: $sr"
}
# a foreign cell with four-finger gencells (issue 35): only the gencells of an S = D device's model/w/l are held
# to the two-equal-islands rule; unequal islands of another size, or with no S = D device at all, are no error
::t::case sdfix_other_size_unequal_gencell_ignored {
    # X2 (4/16, S = D) against hier_fourfinger: its 4/16 finger is equal, the four-finger 1/0.15 gencell is not
    set f [sdcase $out/sdfix/ff_other]
    if {[catch {::sdfix::apply $f $sdin/flat.ext $sdin/hier_fourfinger} sr]} {return [list 0 "error: $sr"]}
    set x2 [regexp -line {^X2 .* ad=1.16 pd=9.16 as=1.16 ps=9.16 } [slurp $f]]
    list [expr {[lindex $sr 0] == 1 && $x2}] "restored [lindex $sr 0] ([lindex $sr 1]); X2 as/ps = ad/pd: $x2"
}
::t::case sdfix_no_sd_device_applies {
    # the four-finger device flattened, no drain = source device: applies, 0 fixed, netlist as extracted
    set f [sdcase $out/sdfix/ff_nosd [slurp tests/cases/sdfix/rc_nosd.spice]]
    if {[catch {::sdfix::apply $f $sdin/flat_nosd.ext $sdin/hier_fourfinger} sr]} {return [list 0 "error: $sr"]}
    set same [expr {[string trimright [slurp $f] \n] eq [string trimright [slurp tests/cases/sdfix/rc_nosd.spice] \n]}]
    list [expr {[lindex $sr 0] == 0 && $same}] "restored [lindex $sr 0] (expected 0); netlist unchanged: $same"
}
::t::case sdfix_refuses_unequal_islands_of_sd_size {
    # drain = source fingers of the four-finger size: its gencell's unequal islands are still refused
    set f [sdcase $out/sdfix/ff_sd4 [slurp tests/cases/sdfix/rc_nosd.spice]]
    set before [slurp $f]
    set rc [catch {::sdfix::apply $f $sdin/flat_sd4.ext $sdin/hier_fourfinger} sr]
    list [expr {$rc == 1 && [string match "*_F4.ext has unequal islands (1650,133 / 3100,262)*w=100 l=15*" $sr] && [slurp $f] eq $before}] "error: $sr; file untouched: [expr {[slurp $f] eq $before}]"
}

# "No test changes a tracked file" (tests/run.tcl, case run/tracked_files_unchanged) seen to fail (issue 35):
# a scratch git repository under build/ holding a copy of tests/run.tcl, tests/lib.tcl, tests/summary.tcl, one
# committed data file and one tiny suite. A suite that writes the tracked file (its first line says it is a
# deliberate test bug) must make the run record run/tracked_files_unchanged FAIL naming the file and the suite;
# the same repository with a suite that writes only under build/ must record it PASS. Only that result line is
# judged: the scratch copy has no flow/unmet.tcl, so its closing summary cannot print the unmet list (and says so).
proc tracked_scratch {dir name suite} {
    file delete -force $dir
    file mkdir $dir/tests/suites $dir/tests/cases
    foreach f {tests/run.tcl tests/lib.tcl tests/summary.tcl .gitignore} {file copy $f $dir/$f}
    set fh [open $dir/tests/cases/data.txt w]; puts $fh "a tracked data file of the scratch repository"; close $fh
    set fh [open $dir/tests/suites/$name.tcl w]; puts -nonewline $fh $suite; close $fh
    set git [list git -C $dir -c user.name=flow_harness -c user.email=flow_harness@localhost -c commit.gpgsign=false]
    exec -ignorestderr {*}$git init -q
    exec -ignorestderr {*}$git add -A
    exec -ignorestderr {*}$git commit -q -m "scratch repository of tests/suites/flow_harness.tcl"
    lassign [::t::run tclsh $dir/tests/run.tcl] rc text
    set res [expr {[file exists $dir/build/test/results.tsv] ? [slurp $dir/build/test/results.tsv] : ""}]
    set line [lsearch -inline -regexp [split $res \n] {^run\ttracked_files_unchanged\t}]
    return [list $line [exec {*}$git status --porcelain --untracked-files=no] $text]
}
::t::case tracked_file_written_fails_run {
    lassign [tracked_scratch $out/tracked/bad writes_tracked {# DELIBERATE TEST BUG (tests/suites/flow_harness.tcl, case tracked_file_written_fails_run):
# this suite writes the tracked file tests/cases/data.txt; tests/run.tcl must record run/tracked_files_unchanged FAIL.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
::t::case data_txt {
    set fh [open tests/cases/data.txt a]; puts $fh "written by a test"; close $fh
    list 1 "appended a line to tests/cases/data.txt"
}
}] line st text
    lassign [split $line \t] - - status msg
    set ok [expr {$status eq "FAIL" && [string match "*tracked file(s) changed by the suites*tests/cases/data.txt (suite writes_tracked)*" $msg] && $st ne ""}]
    list $ok "scratch run: [expr {$line eq "" ? "no run/tracked_files_unchanged line; [lindex [split [string trim $text] \n] end]" : "$status $msg"}]; git status: $st"
}
::t::case tracked_untouched_passes_run {
    lassign [tracked_scratch $out/tracked/good writes_build {# A suite that writes only under build/ (tests/suites/flow_harness.tcl, case tracked_untouched_passes_run).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
::t::case out_txt {
    file mkdir build/one
    set fh [open build/one/out.txt w]; puts $fh "written by a test"; close $fh
    list 1 "wrote build/one/out.txt"
}
}] line st text
    lassign [split $line \t] - - status msg
    set ok [expr {$status eq "PASS" && [string match "*the same before and after 1 suite(s)*" $msg] && $st eq ""}]
    list $ok "scratch run: [expr {$line eq "" ? "no run/tracked_files_unchanged line; [lindex [split [string trim $text] \n] end]" : "$status $msg"}]; git status: [expr {$st eq "" ? "clean" : $st}]"
}

# The no-ideal-element check (flow/noideal.tcl, used by the top and ladder_sch suites on the block netlists, which
# also plant an ideal source / resistor in a copy) on the hand-written tests/cases/noideal: each kind of
# non-device element is named with its line and subckt, across '+' continuations and the hierarchy below the
# subckt asked for; a subckt without .ends is an error (exit 2), never a pass.
::t::case noideal_names_each_element {
    lassign [::t::run tclsh flow/noideal.tcl tests/cases/noideal/mixed.spice blk] rc o
    set want {{7 blk c1 capacitor} {9 blk E1 voltage-controlled} {10 blk XU1 {instance of nowhere_defined}}
              {11 blk Dd1 diode} {12 blk .include {.include card}} {16 leaf Mm1 MOSFET}}
    set miss {}
    foreach w $want {
        lassign $w ln s el k
        if {![regexp -line "^noideal FAIL \\S+:$ln subckt $s: [string map {. \\.} $el] \\($k" $o]} {lappend miss $el}
    }
    # the subckt 'unused' (its ideal current source Ix) is not below blk: not judged when blk is named
    set n [regexp -line {^noideal FAIL \S+: 6 non-device element} $o]
    list [expr {$rc == 1 && ![llength $miss] && $n && ![string match "*Ix*" $o]}] "exit $rc (1), not named: [expr {[llength $miss] ? $miss : {none}}]; $o"
}
::t::case noideal_unparsable_is_error {
    lassign [::t::run tclsh flow/noideal.tcl tests/cases/noideal/unterminated.spice] rc o
    lassign [::t::run tclsh flow/noideal.tcl tests/cases/noideal/mixed.spice nosuch] rc2 o2
    list [expr {$rc == 2 && [string match "*.subckt blk has no .ends*" $o] && $rc2 == 2 && [string match "*no .subckt nosuch*" $o2]}] "exit $rc (2): $o; exit $rc2 (2): $o2"
}
