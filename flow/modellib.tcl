# Model-library characterisation (issue 15; docs/hand-analysis.md "Model library"): the figures that the
# choice between the kit's two ngspice libraries rests on, measured with each of them (libs.tech/ngspice and
# libs.tech/combined, flow/simlib.tcl ::sim::write_models), tt, nominal supply, fixed seed:
#   fet    P (-pairs) pairs of diode-connected nfet_01v8 and pfet_01v8 at the distributor's tap geometry (W/L 90/17.5,
#          blocks/ladder/gen_ladder_netlist.tcl), mismatch on (MC_MM_SWITCH=1, the tt_mm style, .option seed=S),
#          27 C, each device forced to the same current: the bottom, middle and top tap currents of the N = 1
#          ladder (0.65, 7.4, 85 nA, weak inversion) and one strong-inversion point (nfet 100 uA, pfet 20 uA,
#          gm/I_D about 6 /V); one dc point
#          each, so every current sees the same draw. Per point: sigma of delta-V_GS over the P pairs (mV),
#          the implied pair constant A_VT(pair) = sigma x sqrt(W L) (mV um; per device: / sqrt 2), the
#          mean V_GS, and gm/I_D of the nominal device (from a second point 1 % higher, no mismatch).
#   rt     res_xhigh_po_0p35 (the card Magic extracts), w 0.35 l 100, no mismatch, dc sweeps of the temperature:
#          100 nA through it: R(27 C) (kohm) and R(T)/R(27 C) at -40 and 85 C.
#   rmatch Q (-segpairs) pairs of ladder segments, each 57 series units of w 0.35 l 5 (the N = 2 segment), mismatch on,
#          1 nA through each: sigma of dR/R of a pair (%).
#   load   a deck that only loads the library (one nfet, one op) with the project's .spiceinit, run K times
#          one after the other: the median wall time (s). Informative: never compared with a limit.
# Writes OUT/modellib.tsv (lib quantity point value unit) and prints it as a table.
#   -check FILE  then compares the measured values with FILE's rows (spec/modellib.tsv: id lib quantity point
#                value unit tol_pct) and exits 1 naming every row that moved by more than its tolerance, or
#                that this run did not measure.
#   -from DIR    skips the simulations and checks / prints DIR/modellib.tsv (a run made before).
# usage: tclsh flow/modellib.tcl ?-libs "ngspice combined"? ?-pairs 200? ?-segpairs 100? ?-seed 1? ?-loads 3? ?-out DIR?
#                                ?-check FILE? ?-from DIR? ?-jobs N?
# Exit 0 measured (and within FILE), 1 a simulation failed or a value moved, 2 bad option.
source [file join [file dirname [info script]] simlib.tcl]
set usage "tclsh flow/modellib.tcl ?-libs \"ngspice combined\"? ?-pairs 200? ?-segpairs 100? ?-seed 1? ?-loads 3? ?-out DIR? ?-check FILE? ?-from DIR? ?-jobs N?"
set o [::sim::options $argv [dict create libs [::sim::libs] pairs 200 segpairs 100 seed 1 loads 3 out build/modellib \
    check "" from "" jobs [::sim::njobs]] $usage]
dict with o {}
foreach l $libs {if {$l ni [::sim::libs]} {::sim::die "modellib.tcl: parameter -libs='$libs' out of range: legal a list of [join [::sim::libs] {, }]"}}
if {![llength $libs]} {::sim::die "modellib.tcl: parameter -libs is empty: legal a list of [join [::sim::libs] {, }]"}
if {![string is integer -strict $pairs] || $pairs < 10 || $pairs > 500} {::sim::die "modellib.tcl: parameter -pairs=$pairs out of range: legal 10..500"}
if {![string is integer -strict $segpairs] || $segpairs < 10 || $segpairs > 500} {::sim::die "modellib.tcl: parameter -segpairs=$segpairs out of range: legal 10..500"}
if {![string is integer -strict $seed] || $seed < 1 || $seed > 1000000} {::sim::die "modellib.tcl: parameter -seed=$seed out of range: legal 1..1000000"}
if {![string is integer -strict $loads] || $loads < 0 || $loads > 20} {::sim::die "modellib.tcl: parameter -loads=$loads out of range: legal 0..20"}
if {![string is integer -strict $jobs] || $jobs < 1} {::sim::die "modellib.tcl: parameter -jobs=$jobs out of range: legal >= 1"}
if {$check ne "" && ![file readable $check]} {::sim::die "modellib.tcl: parameter -check=$check: cannot read the file"}
if {$from ne "" && ![file readable [file join $from modellib.tsv]]} {::sim::die "modellib.tcl: parameter -from=$from: no modellib.tsv there (a run of this script writes it)"}

# ---- the committed constants (-check), read before anything runs: a malformed file stops here ----------------
set consts {}
if {$check ne ""} {
    set fh [open $check]; set lines [split [read $fh] \n]; close $fh
    set ln 0; set hdr 0
    foreach line $lines {
        incr ln
        if {$line eq "" || [string index $line 0] eq "#" || [string match signoff\t* $line]} continue
        set fl [split $line \t]
        if {[lindex $fl 0] eq "id"} {set hdr 1; continue}
        if {[llength $fl] != 7} {::sim::die "modellib.tcl: $check:$ln: expected 7 tab-separated fields (id lib quantity point value unit tol_pct), got [llength $fl]"}
        lassign $fl id lib q pt v u tol
        if {![string is double -strict $v] || ![string is double -strict $tol] || $tol <= 0} {
            ::sim::die "modellib.tcl: $check:$ln: parameter value='$v' / tol_pct='$tol' out of range: legal numbers, tol_pct > 0"
        }
        lappend consts $fl
    }
    if {!$hdr || ![llength $consts]} {::sim::die "modellib.tcl: $check holds no constants (header 'id lib quantity point value unit tol_pct' and rows)"}
}

# the tap geometry and the tap currents (bottom, middle, top of the N = 1 ladder at tt 27 C) and a strong-inversion point
set tapW 90; set tapL 17.5
set points {0.65n 7.4n 85n}
# one strong-inversion point per device type (gm/I_D about 6 /V at W/L 90/17.5)
set strong {nfet 100u pfet 20u}
proc pts {dev} {global points strong; return [concat $points [dict get $strong $dev]]}
set segunits 57; set unitl 5
proc num {s} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([0-9.]+)([fpnum]?)$} $s -> v u]} {return [expr {$v * ($u eq "" ? 1 : [dict get $m $u])}]}
    error "bad number $s"
}

# ---- decks -----------------------------------------------------------------------------------------------
# a run folder DIR with the library's models (mismatch mm) and the project's .spiceinit; returns the open deck
proc rundir {dir lib mm} {
    file mkdir $dir
    ::sim::write_models [file join $dir models.spice] tt tt $mm $lib
    ::sim::spiceinit $dir
    return [open [file join $dir deck.spice] w]
}
proc deck_fet {dir lib} {
    global pairs seed tapW tapL points
    set fh [rundir $dir $lib 1]
    ::sim::write_models [file join $dir models_nom.spice] tt tt 0 $lib
    set n [expr {2 * $pairs}]
    puts $fh "* modellib fet: $pairs pairs of diode-connected nfet_01v8 / pfet_01v8 W/L $tapW/$tapL, mismatch on, library $lib"
    puts $fh ".include models.spice\n.option seed=$seed\n.temp 27\nVDD vdd 0 1.8\nVC ctl 0 1n"
    for {set i 0} {$i < $n} {incr i} {
        puts $fh "XN$i dn$i dn$i 0 0 sky130_fd_pr__nfet_01v8 w=$tapW l=$tapL"
        puts $fh "GN$i 0 dn$i ctl 0 1"
        puts $fh "XP$i dp$i dp$i vdd vdd sky130_fd_pr__pfet_01v8 w=$tapW l=$tapL"
        puts $fh "GP$i dp$i 0 ctl 0 1"
    }
    puts $fh ".control"
    foreach dev {nfet pfet} {
        foreach pt [pts $dev] {
            puts $fh "dc VC $pt $pt 1"
            for {set i 0} {$i < $n} {incr i} {
                puts $fh "echo FET $dev $pt $i \$&v(d[string index $dev 0]$i)"
            }
        }
    }
    puts $fh "quit\n.endc\n.end"
    close $fh
    # the nominal device (no mismatch): V_GS at I and 1.01 I, for gm/I_D = ln 1.01 / dV_GS (its own run folder,
    # where models_nom.spice becomes models.spice)
    set fh [open [file join $dir nom.spice] w]
    puts $fh "* modellib fet nominal: one nfet_01v8 / pfet_01v8 W/L $tapW/$tapL, no mismatch, library $lib"
    puts $fh ".include models.spice\n.temp 27\nVDD vdd 0 1.8\nVC ctl 0 1n"
    puts $fh "XN0 dn0 dn0 0 0 sky130_fd_pr__nfet_01v8 w=$tapW l=$tapL\nGN0 0 dn0 ctl 0 1"
    puts $fh "XP0 dp0 dp0 vdd vdd sky130_fd_pr__pfet_01v8 w=$tapW l=$tapL\nGP0 dp0 0 ctl 0 1"
    puts $fh ".control"
    foreach dev {nfet pfet} {
        foreach pt [pts $dev] {
            foreach {tag f} {a 1.0 b 1.01} {
                set ii [format %.6g [expr {[num $pt] * $f}]]
                puts $fh "dc VC $ii $ii 1"
                puts $fh "echo NOM $dev $pt $tag \$&v(d[string index $dev 0]0)"
            }
        }
    }
    puts $fh "quit\n.endc\n.end"
    close $fh
}
proc deck_rt {dir lib} {
    set fh [rundir $dir $lib 0]
    puts $fh "* modellib rt: res_xhigh_po_0p35 w 0.35 l 100, 100 nA, no mismatch, library $lib\n.include models.spice\n.temp 27"
    puts $fh "I1 0 a 100n\nXR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100\n.control"
    foreach {t tag} {-40 m40 27 27 85 85} {
        puts $fh "dc temp $t $t 1\necho RT $tag \$&v(a)"
    }
    puts $fh "quit\n.endc\n.end"
    close $fh
}
proc deck_rmatch {dir lib} {
    global segpairs seed segunits unitl
    set fh [rundir $dir $lib 1]
    puts $fh "* modellib rmatch: $segpairs pairs of segments of $segunits units res_xhigh_po_0p35 l=$unitl, mismatch on, library $lib"
    puts $fh ".include models.spice\n.option seed=$seed\n.temp 27"
    for {set s 0} {$s < 2 * $segpairs} {incr s} {
        puts $fh "I$s 0 s${s}_0 1n"
        for {set u 0} {$u < $segunits} {incr u} {
            set nx [expr {$u + 1 == $segunits ? 0 : "s${s}_[expr {$u + 1}]"}]
            puts $fh "XR${s}_$u s${s}_$u $nx 0 sky130_fd_pr__res_xhigh_po_0p35 l=$unitl"
        }
    }
    puts $fh ".control\nop"
    for {set s 0} {$s < 2 * $segpairs} {incr s} {puts $fh "echo RS $s \$&v(s${s}_0)"}
    puts $fh "quit\n.endc\n.end"
    close $fh
}
proc deck_load {dir lib} {
    set fh [rundir $dir $lib 0]
    puts $fh "* modellib load: the library alone, library $lib\n.include models.spice\nV1 a 0 1\nXM1 a a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4\n.control\nop\nquit\n.endc\n.end"
    close $fh
}

# ---- statistics ------------------------------------------------------------------------------------------
proc sd {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs {set ss [expr {$ss + ($x - $m) ** 2}]}
    return [expr {sqrt($ss / ($n - 1))}]
}
proc readlog {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}
proc bad {what log} {error "$what: no or non-numeric values in $log (simulation failed?)"}

# sigma of a pair difference: the sample standard deviation of the P differences (pairs 2i, 2i+1)
proc analyse {lib base} {
    global pairs segpairs tapW tapL segunits unitl
    set rows {}
    set t [readlog [file join $base fet_$lib ngspice.log]]
    foreach {- dev pt i v} [regexp -all -inline -line {^FET (nfet|pfet) (\S+) (\d+) (\S+)\s*$} $t] {
        if {![string is double -strict $v]} {bad "fet $lib" [file join $base fet_$lib ngspice.log]}
        # the pfet's source is at VDD = 1.8 V: V_SG = 1.8 - V(drain)
        set V($dev,$pt,$i) [expr {$dev eq "pfet" ? 1.8 - $v : $v}]
    }
    set tn [readlog [file join $base nom_$lib ngspice.log]]
    foreach {- dev pt tag v} [regexp -all -inline -line {^NOM (nfet|pfet) (\S+) ([ab]) (\S+)\s*$} $tn] {
        if {![string is double -strict $v]} {bad "nominal $lib" [file join $base nom_$lib ngspice.log]}
        set N($dev,$pt,$tag) [expr {$dev eq "pfet" ? 1.8 - $v : $v}]
    }
    foreach dev {nfet pfet} {
        foreach pt [pts $dev] {
            set ds {}; set vs {}
            for {set i 0} {$i < 2 * $pairs} {incr i 2} {
                set j [expr {$i + 1}]
                if {![info exists V($dev,$pt,$i)] || ![info exists V($dev,$pt,$j)]} {bad "fet $lib $dev $pt" [file join $base fet_$lib ngspice.log]}
                lappend ds [expr {1e3 * ($V($dev,$pt,$i) - $V($dev,$pt,$j))}]
                lappend vs $V($dev,$pt,$i) $V($dev,$pt,$j)
            }
            set s [sd $ds]
            if {![info exists N($dev,$pt,a)] || ![info exists N($dev,$pt,b)]} {bad "nominal $lib $dev $pt" [file join $base nom_$lib ngspice.log]}
            set gmid [expr {log(1.01) / ($N($dev,$pt,b) - $N($dev,$pt,a))}]
            lappend rows [list $lib sigma_dvgs_$dev $pt [format %.4f $s] mV]
            lappend rows [list $lib avt_pair_$dev $pt [format %.3f [expr {$s * sqrt($tapW * $tapL)}]] mV*um]
            lappend rows [list $lib vgs_$dev $pt [format %.4f [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]] V]
            lappend rows [list $lib gmid_$dev $pt [format %.2f $gmid] 1/V]
        }
    }
    set t [readlog [file join $base rt_$lib ngspice.log]]
    foreach {- tag v} [regexp -all -inline -line {^RT (\S+) (\S+)\s*$} $t] {set R($tag) $v}
    foreach tag {m40 27 85} {if {![info exists R($tag)] || ![string is double -strict $R($tag)]} {bad "rt $lib" [file join $base rt_$lib ngspice.log]}}
    lappend rows [list $lib r_0p35_l100 27 [format %.2f [expr {$R(27) / 100e-9 / 1e3}]] kohm]
    lappend rows [list $lib rt_ratio m40 [format %.5f [expr {$R(m40) / $R(27)}]] 1]
    lappend rows [list $lib rt_ratio 85 [format %.5f [expr {$R(85) / $R(27)}]] 1]
    set t [readlog [file join $base rmatch_$lib ngspice.log]]
    foreach {- s v} [regexp -all -inline -line {^RS (\d+) (\S+)\s*$} $t] {set RS($s) $v}
    set ds {}
    for {set s 0} {$s < 2 * $segpairs} {incr s 2} {
        set u [expr {$s + 1}]
        if {![info exists RS($s)] || ![info exists RS($u)]} {bad "rmatch $lib" [file join $base rmatch_$lib ngspice.log]}
        lappend ds [expr {200.0 * ($RS($s) - $RS($u)) / ($RS($s) + $RS($u))}]
    }
    lappend rows [list $lib rmatch_pair ${segunits}x${unitl}um [format %.4f [sd $ds]] %]
    return $rows
}

# ---- run ---------------------------------------------------------------------------------------------------
if {$from eq ""} {
    set base [file join $out runs]
    file delete -force $base
    set jobl {}
    foreach lib $libs {
        foreach k {fet rt rmatch} {
            deck_$k [file join $base ${k}_$lib] $lib
            lappend jobl [list ${k}_$lib [file join $base ${k}_$lib]]
        }
        # the nominal fet deck runs in the fet folder's twin
        set nd [file join $base nom_$lib]
        file mkdir $nd
        file rename -force [file join $base fet_$lib nom.spice] [file join $nd deck.spice]
        file rename -force [file join $base fet_$lib models_nom.spice] [file join $nd models.spice]
        ::sim::spiceinit $nd
        lappend jobl [list nom_$lib $nd]
    }
    puts "modellib.tcl: libraries [join $libs {, }], $pairs FET pairs, $segpairs segment pairs, seed $seed, [llength $jobl] runs on $jobs parallel jobs"
    set failures {}
    proc done {label rundir rc} {
        global failures
        if {$rc != 0} {lappend failures "$label: ngspice exited $rc; log [file join $rundir ngspice.log]"}
    }
    ::sim::run_pool $jobl $jobs done modellib
    if {[llength $failures]} {
        foreach f $failures {puts stderr "modellib.tcl: FAILED $f"}
        exit 1
    }
    set rows {}
    foreach lib $libs {
        if {[catch {analyse $lib $base} r]} {puts stderr "modellib.tcl: $r"; exit 1}
        lappend rows {*}$r
    }
    # load time: one run at a time, K runs per library, interleaved; the median
    if {$loads > 0} {
        foreach lib $libs {deck_load [file join $base load_$lib] $lib; set lt($lib) {}}
        for {set k 0} {$k < $loads} {incr k} {
            foreach lib $libs {
                set t0 [clock milliseconds]
                set rc [catch {exec sh -c "cd '[file join $base load_$lib]' && ngspice -b deck.spice > ngspice.log 2>&1"} err]
                if {$rc} {puts stderr "modellib.tcl: load-only deck of $lib failed: $err"; exit 1}
                lappend lt($lib) [expr {([clock milliseconds] - $t0) / 1000.0}]
            }
        }
        foreach lib $libs {
            set s [lsort -real $lt($lib)]
            lappend rows [list $lib load_s median_of_$loads [format %.3f [lindex $s [expr {[llength $s] / 2}]]] s]
        }
    }
    file mkdir $out
    set f [file join $out modellib.tsv]
    set fh [open $f.tmp w]
    puts $fh "# flow/modellib.tcl: libraries [join $libs ,], FET pairs $pairs, segment pairs $segpairs, seed $seed, tt, nfet/pfet W/L $tapW/$tapL, segment $segunits x l $unitl um"
    puts $fh [join {lib quantity point value unit} \t]
    foreach r $rows {puts $fh [join $r \t]}
    close $fh
    file rename -force $f.tmp $f
} else {
    set f [file join $from modellib.tsv]
}

# ---- read back, print ----------------------------------------------------------------------------------------
set meas {}
set fh [open $f]
foreach line [split [read $fh] \n] {
    if {$line eq "" || [string index $line 0] eq "#" || [string match lib\t* $line]} continue
    lassign [split $line \t] lib q pt v u
    dict set meas $lib|$q|$pt [list $v $u]
}
close $fh
set mlibs [lsort -unique [lmap k [dict keys $meas] {lindex [split $k |] 0}]]
set qs {}
dict for {k -} $meas {lassign [split $k |] l q pt; if {"$q|$pt" ni $qs} {lappend qs "$q|$pt"}}
puts [format "%-18s %-14s %s" quantity point [join [lmap l $mlibs {format %-14s $l}] ""]]
foreach qp $qs {
    lassign [split $qp |] q pt
    set cells {}
    foreach l $mlibs {
        lappend cells [format %-14s [expr {[dict exists $meas $l|$q|$pt] ? "[lindex [dict get $meas $l|$q|$pt] 0] [lindex [dict get $meas $l|$q|$pt] 1]" : "-"}]]
    }
    puts [format "%-18s %-14s %s" $q $pt [join $cells ""]]
}
puts "modellib.tcl: [expr {$from eq "" ? "wrote" : "read"}] $f"

# ---- check against the committed constants -------------------------------------------------------------------
if {$check ne ""} {
    set bad {}; set n 0
    foreach fl $consts {
        lassign $fl id lib q pt v u tol
        if {$lib ni $libs && $from eq ""} continue
        incr n
        if {![dict exists $meas $lib|$q|$pt]} {lappend bad "$id ($lib $q $pt): not measured by this run"; continue}
        set m [lindex [dict get $meas $lib|$q|$pt] 0]
        set dev [expr {100.0 * ($m - $v) / abs($v)}]
        if {abs($dev) > $tol} {
            lappend bad [format "%s (%s %s %s): measured %s %s vs %s, %+.3f %% (tolerance %s %%)" $id $lib $q $pt $m $u $v $dev $tol]
        }
    }
    if {[llength $bad]} {
        foreach b $bad {puts "modellib.tcl: MOVED $b"}
        puts "modellib.tcl: [llength $bad] of $n constants moved ($check)"
        exit 1
    }
    puts "modellib.tcl: $n constants within tolerance ($check)"
}
