# Datasheet generator (flow/datasheet.tcl) on the hand-written inputs of tests/cases/datasheet/,
# the plot wrapper, the xschem symbols (pins = the .subckt's, in its order, through xschem's netlister),
# and the set-up that installs the two tools these need (flow/setup.sh).
# xschem and gnuplot are required: `make test` runs `make setup` first, which installs them. A case that
# needs a missing tool fails naming it; nothing falls back to parsing files only or to a figure left undrawn.
# Everything is written under build/test/datasheet: the generator gets -iref, -plots and -pictures there
# (no test may change a tracked file; tests/run.tcl checks git status around the suites).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
namespace eval ::mksym {variable library 1}
source flow/mksym.tcl
set D tests/cases/datasheet
set W build/test/datasheet
file delete -force $W
file mkdir $W

# the generator on the suite's inputs; -iref and -altlib point at folders that do not exist (the reference's area
# and layout picture, the other library's figures are "missing" whatever build/ holds), plots and pictures stay under $W
proc gen {args} {
    global D W
    ::t::run tclsh flow/datasheet.tcl -report $D/report.tsv -spec $D/spec.tsv -brief $D/brief.tsv \
        -sim $D/figs -figs $D/figs -iref $W/no_iref -altlib $W/no_altlib -plots $W/plots_default -pictures $W/pictures \
        -need none {*}$args
}
# a tool the suite needs: its path, or an error naming it and the package `make setup` installs
proc need_tool {tool pkg} {
    global auto_execs
    catch {unset auto_execs($tool)}
    set p [auto_execok $tool]
    if {$p eq ""} {error "$tool not on PATH: `make setup` installs it (Debian package $pkg)"}
    return $p
}
interp alias {} slurp {} ::t::readfile
# the markdown table row of ID in the section of VIEW
proc row {md view id} {
    set sec [lindex [regexp -inline "### View `$view`\[^\n\]*\n(.*?)\n\n" $md] 1]
    foreach l [split $sec \n] {if {[string match "| $id |*" $l]} {return $l}}
    return ""
}

lassign [gen -out $W/ds.md -plots $W/plots] rc log
set md [expr {[file exists $W/ds.md] ? [slurp $W/ds.md] : ""}]

::t::case generator_runs {
    list [expr {$rc == 0 && $md ne ""}] "exit $rc: $log"
}
# the main job's mode: a needed figure group whose inputs are missing (here the iref area and layout
# picture) makes the generator exit 1, while it still writes the markdown
::t::case needed_figure_missing_fails {
    lassign [gen -out $W/ds_need.md -plots $W/plots_need -plot 0 -need iref] rcn logn
    list [expr {$rcn == 1 && [file exists $W/ds_need.md] && [string match "*needed figure(s) missing*" $logn]}] "exit $rcn: [string range $logn end-200 end]"
}
::t::case fail_row_shows_fail {
    set r [row $md sch r_fail]
    list [expr {[regexp {\| ss_m40_1v62 \| 1\.7 \| -0\.7 \| 3 \| \*\*FAIL\*\*} $r]}] $r
}
::t::case pass_row_worst_corner {
    # worst = least margin (ff_85_1v98, 0.2), not the first or the typical row
    set r [row $md sch r_pass]
    list [expr {[regexp {\| ff_85_1v98 \| 10\.8 \| 0\.2 \| 3 \| PASS \|} $r]}] $r
}
::t::case missing_row_not_measured {
    set a [row $md sch r_nomeas]; set b [row $md pex r_fail]
    list [expr {[regexp {not measured \| - \| 0 \| not measured \|$} $a] && [regexp {not measured \| - \| 0 \| not measured \|$} $b]}] "$a / $b"
}
::t::case missing_plot_input_reported {
    set f "$D/figs/fig_iref_startup/sch/tt_27_1v80/startup.txt"
    list [expr {[string match "*start-up waveform: skipped*missing input*$f*" $md] && [string match "*skipped start-up waveform: missing*" $log]}] \
        [lindex [regexp -inline {[^\n]*start-up waveform: skipped[^\n]*} $md] 0]
}
::t::case plot_drawn_from_data {
    need_tool gnuplot gnuplot-nox
    set png $W/plots/iref_temp.png
    list [expr {[file size $png] > 1000 && [string match "*!\\\[iref_temp.png\\\](plots/iref_temp.png)*" $md]}] "$png [file size $png] bytes"
}
::t::case no_report_all_not_measured {
    lassign [gen -report $D/no_such_report.tsv -out $W/ds2.md -plots $W/plots2 -plot 0] rc2 log2
    set m [slurp $W/ds2.md]
    list [expr {$rc2 == 0 && [string match "*No checker report*" $m] && [regexp {0 row/view PASS, 0 FAIL, 6 not measured} $m]}] $log2
}
::t::case bad_option_named_nothing_written {
    file delete -force $W/ds3.md
    lassign [gen -plot 2 -out $W/ds3.md] rc3 log3
    list [expr {$rc3 == 2 && [string match "*-plot=2 out of range: legal 0 or 1*" $log3] && ![file exists $W/ds3.md]}] $log3
}
# gnuplot missing: the generator stops before writing anything, naming gnuplot (no datasheet with
# "plot failed" figures); PATH holds no gnuplot (an empty folder), tclsh is called by its full path
::t::case gnuplot_missing_stops_named {
    file mkdir $W/emptybin
    file delete -force $W/ds_nognu.md
    lassign [::t::run env PATH=[file normalize $W/emptybin] [info nameofexecutable] flow/datasheet.tcl \
        -report $D/report.tsv -spec $D/spec.tsv -brief $D/brief.tsv -sim $D/figs -figs $D/figs \
        -iref $W/no_iref -out $W/ds_nognu.md -need none] rcg logg
    list [expr {$rcg == 2 && [string match "*gnuplot not on PATH*gnuplot-nox*" $logg] && ![file exists $W/ds_nognu.md]}] "exit $rcg: $logg"
}
# the reference's layout picture goes beside the markdown (or to -pictures), never into docs/: a planted
# <-iref>/iref_layout.png (a copy of docs/kit_ring.png, so a copy into docs/iref_layout.png would change
# that file) is copied to $W/pic/iref_layout.png, linked, and listed in the Layout section;
# docs/iref_layout.png keeps its bytes
proc bytes {f} {set fh [open $f rb]; set b [read $fh]; close $fh; return $b}
::t::case layout_picture_beside_markdown {
    set fx $W/iref_fixture
    file mkdir $fx
    file copy -force docs/kit_ring.png $fx/iref_layout.png
    set fh [open $fx/iref_area.data w]; puts $fh "area\tlayout\t0.0330\tlayout\n# 180.0 x 183.0 um"; close $fh
    set before [bytes docs/iref_layout.png]
    file delete -force $W/pic
    # no -plots / -pictures: both default to the folder of -out
    lassign [::t::run tclsh flow/datasheet.tcl -report $D/report.tsv -spec $D/spec.tsv -brief $D/brief.tsv \
        -sim $D/figs -figs $D/figs -iref $fx -out $W/pic/ds.md -plot 0 -need none] rcp logp
    set m [expr {[file exists $W/pic/ds.md] ? [slurp $W/pic/ds.md] : ""}]
    set ok [expr {$rcp == 0 && [file exists $W/pic/iref_layout.png] && [bytes $W/pic/iref_layout.png] eq [bytes docs/kit_ring.png]
                  && [string match "*!\\\[iref layout\\\](iref_layout.png)*" $m] && [string first "Reference alone: **0.0330 mm2**" $m] >= 0
                  && [string first "### iref\n\nIn the reference's section above." $m] >= 0 && [bytes docs/iref_layout.png] eq $before}]
    list $ok "exit $rcp; [lindex [regexp -inline {[^\n]*iref layout[^\n]*} $m] 0]; docs/iref_layout.png [expr {[bytes docs/iref_layout.png] eq $before ? "unchanged" : "CHANGED"}]: $logp"
}
::t::case malformed_report_rejected {
    set fh [open $W/bad_report.tsv w]; puts $fh "id\tvalue\nr_pass\t3"; close $fh
    lassign [gen -report $W/bad_report.tsv -out $W/ds4.md -plot 0] rc4 log4
    list [expr {$rc4 == 2 && [string match "*header*not the checker's*" $log4] && ![file exists $W/ds4.md]}] $log4
}

# ---- symbols: every symbol of flow/mksym.tcl's table exists and has exactly its subckt's pins, in order,
# as xschem netlists it.
# xschem runs: --rcfile tests/cases/datasheet/xschemrc (xschem's own devices library, where iopin.sym lies;
# the block symbols are placed by absolute path), so neither ~/.xschem/xschemrc nor a ./xschemrc changes the
# run and a Debian-installed xschem (/usr/share/xschem) finds the same; $HOME/.xschem made first (where it is
# missing some runs exit 1 with no netlist); --tcl 'set undo_type memory' (runs started together otherwise
# collide on their undo files). xschem runs to its end and must exit 0: the test schematic ties every pin to a
# top-level iopin (lab_pin labels leave the symbol's inputs undriven, an ERC error that makes xschem exit 10).
# No time limit decides a case. The guard below only stops a hung run, and that is an error (the case fails
# with "xschem hung for N s"), never a verdict on the pins. Measured on 2 cores (taskset -c 2,3), one
# netlisting of these symbols: median 42 ms, slowest 122 ms of 80 runs; with both cores kept busy median 84 ms,
# slowest 184 ms. The guard, 20 s, is over 100 x the slowest.
set xschem_guard 20
proc xschem_netlist {sch spice} {
    global xschem_guard
    set exe [need_tool xschem xschem]
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {error "HOME is not set: xschem keeps its user folder in \$HOME/.xschem"}
    file mkdir [file join $::env(HOME) .xschem]
    file delete -force $spice
    set t0 [clock milliseconds]
    set cmd [list timeout -k 5 $xschem_guard $exe -n -x -q -s --rcfile [file normalize tests/cases/datasheet/xschemrc] \
        --tcl {set undo_type memory} -o [file dirname $spice] --netlist_filename [file tail $spice] $sch]
    # ::t::run hands its words to sh -c: quote each one
    lassign [::t::run {*}[lmap a $cmd {string cat ' [string map [list ' {'\''}] $a] '}]] rc out
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$rc == 124 || $rc == 137} {error "xschem hung for $xschem_guard s on $sch (normal run < 0.2 s), stopped: [string range $out 0 300]"}
    if {$rc != 0} {error "xschem exit $rc on $sch: [string range $out 0 300]"}
    if {![file exists $spice]} {error "xschem exit 0 but wrote no netlist $spice: [string range $out 0 300]"}
    set fh [open $spice]; set net [read $fh]; close $fh
    set miss [lsort -unique [regexp -all -inline {\S+(?=\s+IS MISSING)} $net]]
    if {[llength $miss]} {error "xschem did not find symbol(s) [join $miss {, }] (library path of tests/cases/datasheet/xschemrc)"}
    return [list $net $dt]
}
proc xschem_pins {sym} {
    # a test schematic: the symbol with a top-level iopin n<PIN> on each pin end; xschem netlists the instance line
    global W
    set sch "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append sch "C {[file normalize $sym]} 0 0 0 0 {name=x1}\n"
    set fh [open $sym]; set t [read $fh]; close $fh
    set i 0
    foreach l [split $t \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=(\S+?)[ \}]} $l -> x1 y1 x2 y2 p]} {
            append sch "C {iopin.sym} [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 0 0 {name=p[incr i] lab=n$p}\n"
        }
    }
    # named tb_<symbol>: a schematic named like the symbol would be taken for the symbol's own schematic
    set base tb_[file rootname [file tail $sym]]
    set fh [open $W/$base.sch w]; puts -nonewline $fh $sch; close $fh
    lassign [xschem_netlist [file normalize $W/$base.sch] [file normalize $W/$base.spice]] net dt
    set ::xschem_last $dt
    foreach l [split $net \n] {
        if {[string match "x1 *" $l]} {
            set w [regexp -all -inline {\S+} $l]
            return [lmap n [lrange $w 1 end-1] {string range $n 1 end}]
        }
    }
    error "no instance line x1 in $W/$base.spice"
}
# one symbol of the table: {ok message}. A netlist under build/ is first made by its generator (::mksym::gen).
# Fails when the netlist or the symbol is missing (both missing included: a block in the table must exist).
proc sym_check {name spicef symf} {
    set gnote ""
    set gdir [file dirname $spicef]
    if {![file exists $spicef] && [dict exists $::mksym::gen $gdir]} {
        set gcmd [dict get $::mksym::gen $gdir]
        lassign [::t::run {*}$gcmd] grc gout
        if {$grc || ![file exists $spicef]} {set gnote " (generator `$gcmd` exit $grc: [string range $gout end-200 end])"}
    }
    set hn [file exists $spicef]; set hs [file exists $symf]
    if {!$hn && !$hs} {return [list 0 "neither the netlist $spicef nor the symbol $symf exists$gnote"]}
    if {!$hs} {return [list 0 "netlist $spicef exists but no symbol $symf: tclsh flow/mksym.tcl -all 1"]}
    if {!$hn} {return [list 0 "symbol $symf but its netlist $spicef is missing$gnote"]}
    set want [::mksym::subckt_pins $spicef $name]
    set got [::mksym::sym_pins $symf]
    if {$got ne $want} {return [list 0 "$symf pins {$got} != .subckt {$want}"]}
    set net [xschem_pins $symf]
    if {$net ne $want} {return [list 0 "xschem netlists $symf as {$net}, .subckt has {$want}"]}
    list 1 "[llength $want] pins, xschem netlist order matches (xschem ran $::xschem_last s)"
}
foreach {name spicef symf} $::mksym::table {
    ::t::case sym_$name {sym_check $name $spicef $symf}
}
::t::case sym_missing_block_fails {
    # a table entry whose netlist and symbol both do not exist must fail, naming both
    lassign [sym_check nokit_block $W/nosuch/nokit_block.spice $W/nosuch/nokit_block.sym] ok m
    list [expr {!$ok && [string match "*neither the netlist*nokit_block.spice*nor the symbol*nokit_block.sym*" $m]}] $m
}
::t::case sym_check_catches_swapped_pins {
    # the planted symbol swaps IREF and IPTAT: both the file parse and xschem's netlist must disagree
    set want [::mksym::subckt_pins blocks/iref/iref.spice iref]
    set got [::mksym::sym_pins $D/bad_pins.sym]
    set net [xschem_pins $D/bad_pins.sym]
    set r [sym_check iref blocks/iref/iref.spice $D/bad_pins.sym]
    list [expr {$got ne $want && $net eq {VDD VSS IPTAT IREF} && ![lindex $r 0]}] "parsed {$got}, xschem {$net}: [lindex $r 1]"
}
::t::case xschem_missing_named {
    # xschem not on PATH: the symbol check is an error naming xschem, not a parse-only pass
    set keep $::env(PATH)
    set ::env(PATH) [file normalize $W/emptybin]
    file mkdir $::env(PATH)
    set rcx [catch {sym_check iref blocks/iref/iref.spice blocks/iref/iref.sym} mx]
    set ::env(PATH) $keep
    catch {unset ::auto_execs(xschem)}
    list [expr {$rcx == 1 && [string match "xschem not on PATH*Debian package xschem*" $mx]}] "caught $rcx: $mx"
}
::t::case xschem_hang_is_error {
    # the guard stops a run that does not end, as an error naming the hang (here a stand-in xschem that
    # sleeps 30 s, under a 1 s guard for this case only)
    set fb [file normalize $W/hangbin]
    file mkdir $fb
    set fh [open $fb/xschem w]; puts $fh "#!/bin/sh\nexec [auto_execok sleep] 30"; close $fh
    file attributes $fb/xschem -permissions 0755
    set keep [list $::env(PATH) $::xschem_guard]
    set ::env(PATH) $fb:$::env(PATH)
    set ::xschem_guard 1
    set rch [catch {xschem_pins blocks/iref/iref.sym} mh]
    lassign $keep ::env(PATH) ::xschem_guard
    catch {unset ::auto_execs(xschem)}
    list [expr {$rch == 1 && [string match "xschem hung for 1 s*" $mh]}] "caught $rch: $mh"
}
::t::case mksym_bad_input_named {
    file delete -force $W/x.sym
    lassign [::t::run tclsh flow/mksym.tcl -spice blocks/iref/iref.spice -subckt nosuch -out $W/x.sym] rc m
    list [expr {$rc == 1 && [string match "*no .subckt nosuch*" $m] && ![file exists $W/x.sym]}] $m
}
::t::case ratio_histograms_from_mc {
    # three synthetic dies: 3 x 14 ratios per histogram, one PNG per spacing
    need_tool gnuplot gnuplot-nox
    lassign [gen -out $W/ds5.md -plots $W/plots5] rc5 log5
    set m [slurp $W/ds5.md]
    set ok [expr {$rc5 == 0 && [regexp {N = 1: 3 dies, 42 ratios per histogram} $m] && [regexp {N = 3: 3 dies, 42 ratios per histogram} $m]
                  && [regexp {ladder bench_mc \(mc_trim.tcl\) \| tt_27_1v80 \| 3 \| 1 \|} $m]}]
    foreach N {1 2 3} {set ok [expr {$ok && [file size $W/plots5/ratio_hist_n$N.png] > 1000}]}
    list $ok $log5
}
::t::case ladder_tables_plotted {
    set ok [expr {[regexp {!\[taps.png\]\(plots/taps.png\)} $md] && [regexp {!\[span.png\]\(plots/span.png\)} $md]
                  && [regexp {tt_27_1v80: code 0 -28.57 / -28.57 %, code 31 \+26.79 / \+26.79 %} $md]}]
    foreach png {taps span} {set ok [expr {$ok && [file exists $W/plots/$png.png] && [file size $W/plots/$png.png] > 1000}]}
    list $ok [lindex [regexp -inline {[^\n]*code 0[^\n]*} $md] 0]
}

# ---- flow/setup.sh (make setup) installs the two tools when missing, with stand-ins on PATH: `id` says the
# user id, `apt-get` and `sudo` log their arguments (apt-get install can "install" a stand-in command),
# `env` is the real one. Nothing is installed on this machine.
# an executable shell script F with BODY
proc wexe {f body} {set fh [open $f w]; puts $fh "#!/bin/sh\n$body"; close $fh; file attributes $f -permissions 0755}
proc setup_run {tag uid have install} {
    global W
    set d [file normalize $W/setup/$tag]
    file delete -force $d
    file mkdir $d/bin
    set log $d/calls.log
    wexe $d/bin/id "echo $uid"
    wexe $d/bin/sudo "echo \"sudo \$*\" >> $log\nexec \"\$@\""
    set mk ""
    if {$install} {
        set mk "\[ \"\$1\" = install \] && for p in \"\$@\"; do case \$p in xschem) printf '#!/bin/sh\\n' > $d/bin/xschem; [auto_execok chmod] +x $d/bin/xschem;; gnuplot-nox) printf '#!/bin/sh\\n' > $d/bin/gnuplot; [auto_execok chmod] +x $d/bin/gnuplot;; esac; done"
    }
    wexe $d/bin/apt-get "echo \"apt-get \$*\" >> $log\n$mk\nexit 0"
    foreach t $have {wexe $d/bin/$t "exit 0"}
    file link -symbolic $d/bin/env [auto_execok env]
    lassign [::t::run env PATH=$d/bin /bin/sh flow/setup.sh] rc out
    set calls [expr {[file exists $log] ? [string trim [slurp $log]] : ""}]
    list $rc $out $calls
}
::t::case setup_nothing_missing {
    lassign [setup_run present 0 {xschem gnuplot} 0] rc out calls
    list [expr {$rc == 0 && $calls eq ""}] "exit $rc, calls {$calls}: $out"
}
::t::case setup_installs_both_as_root {
    lassign [setup_run root 0 {} 1] rc out calls
    set want "apt-get update -qq\napt-get install -y -qq xschem gnuplot-nox"
    list [expr {$rc == 0 && $calls eq $want}] "exit $rc, calls {$calls}: $out"
}
::t::case setup_missing_xschem_named {
    # not root: through sudo; the install leaves xschem missing -> one line naming it, exit 1
    lassign [setup_run user 1000 {gnuplot} 0] rc out calls
    set want "sudo apt-get update -qq\napt-get update -qq\nsudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq xschem\napt-get install -y -qq xschem"
    set last [lindex [split [string trim $out] \n] end]
    list [expr {$rc == 1 && $calls eq $want && [string match "setup: still missing after apt-get install: xschem (Debian package xschem)" $last]}] "exit $rc, calls {$calls}: $out"
}
::t::case setup_missing_gnuplot_named {
    lassign [setup_run nognu 0 {xschem} 0] rc out calls
    set last [lindex [split [string trim $out] \n] end]
    list [expr {$rc == 1 && [string match "*apt-get install -y -qq gnuplot-nox" $calls] && $last eq "setup: still missing after apt-get install: gnuplot (Debian package gnuplot-nox)"}] "exit $rc, calls {$calls}: $out"
}
# the unmet list printed into the datasheet (make datasheet passes flow/unmet.tcl's printed list)
::t::case unmet_list_in_datasheet {
    set u $W/unmet.txt
    set fh [open $u w]; puts $fh "unmet list (fixture):\nUNMET area/pex issue 19 0.456 mm2\nunmet: 1"; close $fh
    lassign [gen -out $W/ds_unmet.md -plots $W/plots_unmet -plot 0 -unmet $u] rcu logu
    set m [expr {[file exists $W/ds_unmet.md] ? [slurp $W/ds_unmet.md] : ""}]
    file delete -force $W/ds_unmet2.md
    lassign [gen -out $W/ds_unmet2.md -plot 0 -unmet $W/no_such_unmet.txt] rc2 log2
    list [expr {$rcu == 0 && [string match "*### The unmet list*UNMET area/pex issue 19 0.456 mm2*unmet: 1*" $m]
                && $rc2 == 2 && [string match "*parameter -unmet=*cannot read*" $log2] && ![file exists $W/ds_unmet2.md]}] "exit $rcu / $rc2: $log2"
}

# ---- the model library (issue 15): the other library's Monte Carlo figures beside the signed-off ones, informative.
# tests/cases/altlib/: sim/ holds signed-off *.mc.meas files, altlib/ the other library's *.mc.combined.tsv (iref_mc
# pex deliberately missing) and altlib/modellib/modellib.tsv (see its README).
set A tests/cases/altlib
source flow/simlib.tcl
# the section of the markdown M from "## Model library" to the next "## " heading
proc mlsec {m} {lindex [regexp -inline {\n## Model library\n(.*?)\n## } $m] 1}
# the table row of figure ID, condition C, view V in the section
proc mlrow {sec id c v} {
    foreach l [split $sec \n] {if {[string match "| $id | $c | $v |*" $l]} {return $l}}
    return ""
}
::t::case altlib_figures_beside_signed_off {
    set so [::sim::signoff_lib]
    if {$so eq "combined"} {return [list 0 "the fixture's other library is combined, but combined is the sign-off library now (spec/modellib.tsv)"]}
    file delete -force $W/ds_altlib.md
    lassign [gen -sim $A/sim -altlib $A/altlib -out $W/ds_altlib.md -plots $W/plots_altlib -plot 0] rca loga
    set m [expr {[file exists $W/ds_altlib.md] ? [slurp $W/ds_altlib.md] : ""}]
    set sec [mlsec $m]
    # unit "-": the suite's spec table ($D/spec.tsv) has no iref_mc / ratio_mc_* row
    set ri [mlrow $sec iref_mc mc sch]; set rp [mlrow $sec iref_mc mc pex]; set rt [mlrow $sec ratio_mc_trimmed n3:mc sch]
    set ok [expr {$rca == 0
        && [string first "sign-off model library: **`$so`**" $sec] >= 0
        && [regexp {figures below are \*\*informative, not signed off\*\*[^\n]*\n[^\n]*differs from its signed-off one only by the library \(same bench, corner tt_27_1v80, seed, dies\)} $sec]
        && [regexp {^\| iref_mc \| mc \| sch \| - \| \*\*2\.32\*\* \| 200 \| 1 \| 2 \| 200 \| 1 \| 0\.862 \|$} $ri]
        && [regexp {^\| iref_mc \| mc \| pex \| - \| \*\*2\.52\*\* \| 200 \| 1 \| not measured \(make altlib\) \| - \| - \| - \|$} $rp]
        && [regexp {^\| ratio_mc_trimmed \| n3:mc \| sch \| - \| \*\*2\.4\*\* \| 200 \| 1 \| 1\.2 \| 200 \| 1 \| 0\.500 \|$} $rt]
        && [regexp {\| avt_pair_nfet \| 7\.4n \| mV\*um \| 10\.58 \| 5\.21 \|} $sec]
        && [string first "| quantity | point | unit | $so (sign-off) | combined |" $sec] >= 0}]
    list $ok "exit $rca; rows {$ri} {$rp} {$rt}; [string range $loga end-200 end]"
}
::t::case altlib_missing_not_measured {
    # no informative folder: every other-library cell and the library table say "not measured (make altlib)",
    # no number is printed in their place; the signed-off figures are still there
    file delete -force $W/ds_noalt.md
    lassign [gen -sim $A/sim -altlib $W/no_altlib -out $W/ds_noalt.md -plots $W/plots_noalt -plot 0] rcn logn
    set m [expr {[file exists $W/ds_noalt.md] ? [slurp $W/ds_noalt.md] : ""}]
    set sec [mlsec $m]
    set rows [lsearch -all -inline -regexp [split $sec \n] {^\| (iref_mc|ratio_mc_untrimmed|ratio_mc_trimmed) \|}]
    set ok [expr {$rcn == 0 && [llength $rows] == 8 && [string first "informative, not signed off" $sec] >= 0
        && [regexp {### The two libraries[^\n]*\n\nnot measured \(make altlib\)} $sec]}]
    foreach r $rows {
        set ok [expr {$ok && [regexp {\| \*\*[0-9.]+\*\* \| 200 \| 1 \| not measured \(make altlib\) \| - \| - \| - \|$} $r]}]
    }
    list $ok "exit $rcn; [llength $rows] rows; [lindex $rows 0]"
}
# flow/mc.tcl -lib: another library than the sign-off one writes no .mc.meas (the checker and the unmet list read
# every *.meas under a folder) but <bench>.<view>.mc.<lib>.tsv, whose first line names the library
proc files_under {dir pat} {
    set out [glob -nocomplain -types f -directory $dir $pat]
    foreach d [glob -nocomplain -types d -directory $dir *] {lappend out {*}[files_under $d $pat]}
    return $out
}
::t::case mc_other_lib_informative {
    set so [::sim::signoff_lib]
    set alt [lindex [lsearch -all -inline -not -exact [::sim::libs] $so] 0]
    if {$alt ne "combined"} {return [list 0 "this case runs -lib combined, which is the sign-off library now ($so)"]}
    set o build/test/altlib_mc
    file delete -force $o
    lassign [::t::run tclsh flow/mc.tcl -bench flow/demo/bench_nsub.spice -n 3 -seed 1 -lib combined -out $o] rcm logm
    set meas [files_under $o *.meas]
    set f $o/bench_nsub.sch.mc.combined.tsv
    set first [expr {[file exists $f] ? [lindex [split [slurp $f] \n] 0] : ""}]
    set fig [expr {[file exists $f] ? [lindex [split [slurp $f] \n] 1] : ""}]
    set models [expr {[file exists $o/bench_nsub/sch/mc-combined/die0000/models.spice] ? [slurp $o/bench_nsub/sch/mc-combined/die0000/models.spice] : ""}]
    set ok [expr {$rcm == 0 && ![llength $meas]
        && $first eq "# mc dies=3 seed=1 corner=tt_27_1v80 lib=combined (informative: not the sign-off library)"
        && [regexp {^demo_isub_mc\tmc\t[-0-9.eE+]+\tsch$} $fig]
        && [string match "*library combined*" $models] && [string match "*libs.tech/combined/*" $models]
        && [string match "*library combined*informative*" $logm]}]
    list $ok "exit $rcm; .meas files: {$meas}; first line {$first}; [string range $logm end-200 end]"
}
::t::case mc_other_lib_beside_signoff_run {
    # a signed-off run and an informative one in the same folder: the informative run leaves every file and run
    # folder of the signed-off one as it was (its own: .mc.<lib>.tsv / .dies.tsv / .summary.tsv, <bench>/<view>/mc-<lib>)
    set o build/test/altlib_mc_both
    file delete -force $o
    lassign [::t::run tclsh flow/mc.tcl -bench flow/demo/bench_nsub.spice -n 3 -seed 1 -out $o] rc1 log1
    set before {}
    foreach f [lsort [files_under $o *]] {dict set before $f [slurp $f]}
    lassign [::t::run tclsh flow/mc.tcl -bench flow/demo/bench_nsub.spice -n 3 -seed 1 -lib combined -out $o] rc2 log2
    set changed {}
    dict for {f t} $before {if {![file exists $f] || [slurp $f] ne $t} {lappend changed $f}}
    set new [lsort [lmap f [files_under $o *.tsv] {expr {[dict exists $before $f] ? [continue] : [file tail $f]}}]]
    list [expr {$rc1 == 0 && $rc2 == 0 && [dict size $before] > 5 && ![llength $changed]
                && $new eq {bench_nsub.sch.mc.combined.dies.tsv bench_nsub.sch.mc.combined.summary.tsv bench_nsub.sch.mc.combined.tsv}}] \
        "signed-off files [dict size $before], changed by the informative run: [expr {[llength $changed] ? $changed : "none"}]; its tables: $new"
}
::t::case mc_bad_lib_refused {
    set o build/test/altlib_mc_bad
    file delete -force $o
    lassign [::t::run tclsh flow/mc.tcl -bench flow/demo/bench_nsub.spice -n 3 -seed 1 -lib nokit -out $o] rcb logb
    set legal [join [::sim::libs] {, }]
    set ok [expr {$rcb == 2 && [llength [split [string trim $logb] \n]] == 1
        && [string match "*-lib 'nokit' out of range: legal $legal*" $logb] && ![file exists $o]}]
    lassign [::t::run tclsh blocks/ladder/mc_trim.tcl -n 3 -lib nokit -out $o] rct logt
    set ok [expr {$ok && $rct == 2 && [string match "*-lib=nokit out of range: legal $legal*" $logt] && ![file exists $o]}]
    list $ok "mc.tcl exit $rcb: $logb; mc_trim.tcl exit $rct: $logt"
}
