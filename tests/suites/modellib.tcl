# The sign-off model library (issue 15; docs/hand-analysis.md "Model library"; spec/modellib.tsv):
# - flow/modellib.tcl measures, with each of the kit's two libraries, the pair A_VT of nfet_01v8 / pfet_01v8 at the
#   tap geometry (weak and strong inversion), res_xhigh_po R(T)/R(27 C) and segment-pair matching, and the load
#   time; its -check holds every value against spec/modellib.tsv (a drift fails), and each side of that tolerance
#   is shown failing on a hand-written measured table;
# - no bench may name another library than the sign-off one: ::sim::read_bench refuses it, and a scan of every
#   tracked bench and script finds a '* lib:' line, a model file loaded behind the runner's back, or a path of the
#   other library (the planted files of tests/cases/modellib/ show the scan failing).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
source flow/simlib.tcl
set out build/test/modellib
file delete -force $out
file mkdir $out
set so [::sim::signoff_lib]
set others [lsearch -all -inline -not -exact [::sim::libs] $so]

::t::case measure_and_hold_constants {
    # both libraries, the committed pair counts and seed; -check spec/modellib.tsv fails on any drift
    lassign [::t::run tclsh flow/modellib.tcl -out $out/run -check spec/modellib.tsv] rc text
    set f $out/run/modellib.tsv
    if {![file exists $f]} {error "no $f: [string range $text end-300 end]"}
    set v {}
    foreach l [split [::t::readfile $f] \n] {
        lassign [split $l \t] lib q pt val
        dict set v $lib|$q|$pt $val
    }
    set need {}
    foreach lib [::sim::libs] {
        foreach q {avt_pair_nfet|7.4n avt_pair_pfet|7.4n avt_pair_nfet|100u rt_ratio|m40 rt_ratio|85 rmatch_pair|57x5um load_s|median_of_3} {
            if {![dict exists $v $lib|$q]} {lappend need $lib|$q}
        }
    }
    set ok [expr {$rc == 0 && ![llength $need] && [regexp {24 constants within tolerance} $text]}]
    set msg [format "%s: A_VT pair nfet 7.4n %s mV um (%s: %s), R(-40)/R(27) %s (%s), load %s s / %s s" $so \
        [dict get $v $so|avt_pair_nfet|7.4n] [lindex $others 0] [dict get $v [lindex $others 0]|avt_pair_nfet|7.4n] \
        [dict get $v $so|rt_ratio|m40] [dict get $v [lindex $others 0]|rt_ratio|m40] \
        [dict get $v $so|load_s|median_of_3] [dict get $v [lindex $others 0]|load_s|median_of_3]]
    if {!$ok} {set msg "exit $rc; missing [join $need ,]; [lrange [split $text \n] end-3 end]"}
    list $ok $msg
}

::t::case signoff_library_applies_resistor_tc {
    # the decision's first reason, from the committed constants: the sign-off library's res_xhigh_po changes
    # with temperature (+11 % at -40 C, -7.6 % at 85 C, the kit's tc1 -1.47e-3/C tc2 2.7e-6 about 25 C)
    set c {}
    foreach l [split [::t::readfile spec/modellib.tsv] \n] {
        set fl [split $l \t]
        if {[llength $fl] == 7} {lassign $fl id lib q pt val; dict set c $lib|$q|$pt $val}
    }
    set lo [dict get $c $so|rt_ratio|m40]; set hi [dict get $c $so|rt_ratio|85]
    # tc1 -1.47e-3, tc2 2.7e-6 about tnom 25 C, as a ratio to 27 C
    proc rt {t} {expr {1 - 1.47e-3 * ($t - 25) + 2.7e-6 * ($t - 25) ** 2}}
    set elo [expr {[rt -40] / [rt 27]}]; set ehi [expr {[rt 85] / [rt 27]}]
    list [expr {abs($lo / $elo - 1) < 0.002 && abs($hi / $ehi - 1) < 0.002}] \
        [format "%s: R(-40)/R(27) %.5f (tc law %.5f), R(85)/R(27) %.5f (tc law %.5f)" $so $lo $elo $hi $ehi]
}

::t::case constants_match_model_files {
    # an independent figure for each measured constant, from the parameters of the kit's model files read now:
    # pair A_VT = sqrt 2 x the per-device threshold terms (the continuous library: sw_mm_vth0 alone; the original
    # nfet in weak inversion: sqrt(vth0_slope^2 + voff_slope^2)); segment pair matching = sqrt 2 x Pelgrom /
    # sqrt(w l units); R = the sheet resistance over the effective squares. Tolerance 20 % on the Monte Carlo
    # figures (three standard errors of a 200-pair sigma is 15 %; a per-device figure reported for a pair,
    # sqrt 2, or a factor 2 fails), 0.5 % on R. Not checked: the original pfet (its bins add an nfactor term) and
    # the original nfet in strong inversion (toxe term).
    set f $out/run/modellib.tsv
    if {![file exists $f]} {error "no $f (case measure_and_hold_constants makes it)"}
    set v {}
    foreach l [split [::t::readfile $f] \n] {lassign [split $l \t] lib q pt val; dict set v $lib|$q|$pt $val}
    set P $::env(PDK_ROOT)/sky130A
    proc param {file re what} {
        set t [::t::readfile $file]
        if {![regexp $re $t -> x]} {error "$what not found in $file (pattern $re)"}
        return $x
    }
    set glob $P/libs.tech/combined/continuous/models_global.spice
    set cn [param $glob {sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([0-9.eE+-]+)} "nfet vth0 mismatch"]
    set cp [param $glob {sw_mm_vth0_sky130_fd_pr__pfet_01v8\s*=\s*([0-9.eE+-]+)} "pfet vth0 mismatch"]
    set cr [param $glob {sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([0-9.eE+-]+)} "res_xhigh_po mismatch"]
    set mm $P/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice
    set ov [param $mm {nfet_01v8__vth0_slope=([0-9.eE+-]+)} "vth0_slope"]
    set oo [param $mm {nfet_01v8__voff_slope=([0-9.eE+-]+)} "voff_slope"]
    set base $P/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice
    set rsh [param $base {rsheet\s*=\s*([0-9.eE+-]+)} "rsheet"]
    set bp [param $base {body_pelgrom\s*=\s*([0-9.eE+-]+)} "body_pelgrom"]
    set res $P/libs.tech/combined/continuous/models_resistors.spice
    set crs [param $P/libs.tech/combined/continuous/parameters_res_nom.spice {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.]+)} "res_xhigh_po rs"]
    set dl [param $res {leff = \{l-([0-9.]+)\}\s*\n\+ weff = \{w-[0-9.]+\+2\*sw_polycd\}\s*\n\* Resistor voltco} "xhigh_po leff"]
    set dw [param $res {leff = \{l-[0-9.]+\}\s*\n\+ weff = \{w-([0-9.]+)\+2\*sw_polycd\}\s*\n\* Resistor voltco} "xhigh_po weff"]
    set cc [param $res {rbody0 = \{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-([0-9.]+)\*max\(0.69-w,0\)\)\}} "xhigh_po crowding"]
    set units 57; set ul 5.0; set w 0.35
    set exp {}
    foreach pt {0.65n 7.4n 85n 100u} {dict set exp combined|avt_pair_nfet|$pt [list [expr {1e3 * sqrt(2) * $cn}] 20]}
    foreach pt {0.65n 7.4n 85n 20u} {dict set exp combined|avt_pair_pfet|$pt [list [expr {1e3 * sqrt(2) * $cp}] 20]}
    foreach pt {0.65n 7.4n 85n} {dict set exp ngspice|avt_pair_nfet|$pt [list [expr {1e3 * sqrt(2) * hypot($ov, $oo)}] 20]}
    dict set exp ngspice|rmatch_pair|57x5um [list [expr {100 * sqrt(2) * $bp / sqrt($w * $ul * $units)}] 20]
    dict set exp combined|rmatch_pair|57x5um [list [expr {100 * sqrt(2) * $cr / sqrt($w * $ul * $units)}] 20]
    dict set exp ngspice|r_0p35_l100|27 [list [expr {$rsh * 100 / $w / 1e3}] 0.5]
    dict set exp combined|r_0p35_l100|27 [list [expr {$crs * (100 - $dl) / ($w - $dw - $cc * (0.69 - $w)) / 1e3}] 0.5]
    set bad {}; set msg {}
    dict for {k e} $exp {
        lassign $e x tol
        if {![dict exists $v $k]} {lappend bad "$k not measured"; continue}
        set m [dict get $v $k]
        set d [expr {100.0 * ($m / $x - 1)}]
        lappend msg [format "%s %s/%.4g (%+.1f %%)" $k $m $x $d]
        if {abs($d) > $tol} {lappend bad [format "%s: %s vs %.4g from the model files, %+.1f %% (tolerance %s %%)" $k $m $x $d $tol]}
    }
    puts [join $msg "\n"]
    list [expr {![llength $bad] && [dict size $exp] == 15}] [expr {[llength $bad] ? [join $bad {; }] : [join $msg {; }]}]
}

# ---- -check: each side of the tolerance, on a hand-written measured table ---------------------------------------
set meas tests/cases/modellib/measured
proc constfile {name rows} {
    global out
    set f $out/$name.tsv
    set fh [open $f w]
    puts $fh "signoff\tngspice"
    puts $fh [join {id lib quantity point value unit tol_pct} \t]
    foreach r $rows {puts $fh [join $r \t]}
    close $fh
    return $f
}
# the constant that puts the measured value m exactly dev % from it: m = c (1 + dev/100)
proc cfor {m dev} {expr {$m / (1.0 + $dev / 100.0)}}
foreach {q pt m tol} {rt_ratio m40 1.11049 0.2 avt_pair_nfet 7.4n 11.314 0.5} {
    foreach {side dev expect} [list high_past [expr {$tol + 0.01}] 1 low_past [expr {-$tol - 0.01}] 1 \
                                   high_inside [expr {$tol - 0.01}] 0 low_inside [expr {-$tol + 0.01}] 0] {
        ::t::case check_${q}_${side} {
            set f [constfile ${q}_$side [list [list c1 ngspice $q $pt [format %.8g [cfor $m $dev]] u $tol]]]
            lassign [::t::run tclsh flow/modellib.tcl -from $meas -check $f] rc text
            set named [regexp "MOVED c1 \\(ngspice $q $pt\\)" $text]
            list [expr {$expect ? ($rc == 1 && $named) : ($rc == 0 && !$named)}] \
                "measured $m vs constant at [format %+.2f $dev] % (tolerance $tol %): exit $rc (must be $expect); [lindex [split [string trim $text] \n] end]"
        }
    }
}
::t::case check_unmeasured_constant_fails {
    set f [constfile unmeasured [list [list c1 ngspice avt_pair_nfet 1u 5.0 mV*um 0.5]]]
    lassign [::t::run tclsh flow/modellib.tcl -from $meas -check $f] rc text
    list [expr {$rc == 1 && [regexp {c1 \(ngspice avt_pair_nfet 1u\): not measured} $text]}] [lindex [split [string trim $text] \n] end-1]
}
::t::case check_bad_tolerance_refused {
    set f [constfile badtol [list [list c1 ngspice rt_ratio m40 1.11049 1 0]]]
    lassign [::t::run tclsh flow/modellib.tcl -from $meas -check $f] rc text
    list [expr {$rc == 2 && [regexp {tol_pct} $text]}] [string trim $text]
}
::t::case bad_option_refused {
    lassign [::t::run tclsh flow/modellib.tcl -libs nokit -out $out/bad] rc text
    lassign [::t::run tclsh flow/modellib.tcl -pairs 5 -out $out/bad] rc2 text2
    list [expr {$rc == 2 && [regexp {parameter -libs='nokit' out of range: legal} $text] && $rc2 == 2
                && [regexp {parameter -pairs=5 out of range: legal 10..500} $text2] && ![file exists $out/bad]}] "$text | $text2"
}

# ---- one library for every bench ------------------------------------------------------------------------------
::t::case bench_other_library_refused {
    set res {}; set ok 1
    foreach {b lib} {bench_otherlib combined bench_nokit nokit} {
        lassign [::t::run tclsh flow/corners.tcl -bench tests/cases/modellib/$b.spice -out $out/$b] rc text
        if {!($rc == 2 && [regexp "'\\* lib: $lib' is not the sign-off model library '$so'" $text] && ![file exists $out/$b])} {set ok 0}
        lappend res "$b: exit $rc"
    }
    list $ok "[join $res {, }]; [lindex [split [string trim $text] \n] end]"
}
::t::case signoff_line_checked {
    # a spec/modellib.tsv whose signoff line names a library the kit does not have stops every runner
    file mkdir $out/fake/spec
    set fh [open $out/fake/spec/modellib.tsv w]; puts $fh "signoff\tnokit"; close $fh
    set r [catch {
        set keep $::sim::root; unset -nocomplain ::sim::signoff
        set ::sim::root [file normalize $out/fake]
        ::sim::signoff_lib
    } msg]
    set ::sim::root $keep; unset -nocomplain ::sim::signoff
    list [expr {$r == 1 && [regexp {sign-off model library 'nokit' .* not one of: ngspice combined} $msg] && [::sim::signoff_lib] eq $so}] $msg
}
::t::case run_models_are_signoff {
    # a real run folder of the corner runner: its model include names the sign-off library and only its files
    lassign [::t::run tclsh flow/corners.tcl -bench flow/demo/bench_nsub.spice -set tt_27_1v80 -out $out/demo] rc text
    set m [::t::readfile $out/demo/bench_nsub/sch/tt_27_1v80/models.spice]
    set inc [regexp -all -inline -line {^\.include (\S+)$} $m]
    set foreign [lsearch -all -inline -not [lmap {- p} $inc {set p}] "*/libs.tech/$so/*"]
    list [expr {$rc == 0 && [regexp "library $so " $m] && [llength $inc] >= 2 && ![llength $foreign]}] \
        "[expr {[llength $inc] / 2}] includes, all under libs.tech/$so: [expr {![llength $foreign]}]"
}
# The scan: a bench's '* lib:' line (or a generator writing one) naming another library; a bench deck that loads a
# model file itself (.lib / .include of libs.tech); a script naming the other library's folder.
proc scan_files {files} {
    global so others
    set bad {}
    foreach f $files {
        if {![file isfile $f]} continue
        set t [::t::readfile $f]
        set n 0
        foreach line [split $t \n] {
            incr n
            # a bench header line, or a generator's string that writes one
            if {([regexp {^\*\s*lib:\s*(\S+)} $line -> lib] || [regexp {"\*\s*lib:\s*([^\s"]+)} $line -> lib]) && $lib ne $so} {
                lappend bad "$f:$n names library '$lib'"
            }
            if {[string match *.spice $f] && [regexp -nocase {^\s*\.(lib|include)\s+\S*libs\.tech} $line]} {lappend bad "$f:$n loads a model file itself"}
            foreach o $others {
                if {[regexp "libs\\.tech(/| )$o\\M" $line]} {lappend bad "$f:$n names the $o library's folder"}
            }
        }
    }
    return $bad
}
::t::case every_bench_uses_signoff_library {
    # every tracked bench deck and script, except the two that hold both libraries on purpose (flow/simlib.tcl
    # writes either include; flow/modellib.tcl measures both) and this suite's planted cases
    set files {}
    foreach f [split [string trim [exec git ls-files]] \n] {
        if {![regexp {\.(spice|tcl|sh)$|^Makefile$} $f]} continue
        # (tests/suites/datasheet.tcl checks that an informative `flow/mc.tcl -lib` run loads the other library)
        if {$f in {flow/simlib.tcl flow/modellib.tcl tests/suites/modellib.tcl tests/suites/datasheet.tcl}
            || [string match tests/cases/modellib/* $f]} continue
        lappend files $f
    }
    set bad [scan_files $files]
    set nb [llength [lsearch -all -regexp $files {bench[^/]*\.spice$}]]
    list [expr {$nb >= 20 && ![llength $bad]}] "[llength $files] files ($nb bench decks): [expr {[llength $bad] ? [join $bad {; }] : "all on $so"}]"
}
::t::case scan_finds_planted_files {
    set planted [lsort [glob tests/cases/modellib/*.spice tests/cases/modellib/*.tcl]]
    set bad [scan_files $planted]
    set want {bench_otherlib.spice:4 bench_nokit.spice:4 bench_deck_lib.spice:5 tool_otherlib.tcl:2 tool_otherlib.tcl:3}
    set miss {}
    foreach w $want {if {![llength [lsearch -all -glob $bad "*$w *"]]} {lappend miss $w}}
    list [expr {![llength $miss]}] "found: [join $bad {; }][expr {[llength $miss] ? " | MISSED [join $miss ,]" : ""}]"
}
