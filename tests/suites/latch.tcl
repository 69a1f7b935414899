# Trim latch bank (blocks/latch): layout sign-off, pattern bench (sch + pex, short set), a planted
# dynamic-only latch caught (over-rail D disturb, see blocks/latch/README.md), the disturb margin, static
# supply current, power-up state (schematic and extracted layout). ~2-3.5 min on 2 jobs (NPROC) on a shared machine.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set out build/test/latch
file delete -force $out
file mkdir $out
set J [expr {[info exists env(NPROC)] && [string is integer -strict $env(NPROC)] && $env(NPROC) > 0 ? $env(NPROC) : [exec nproc]}]

::t::case layout-generate {
    lassign [::t::run magic -dnull -noconsole -rcfile kit/magicrc blocks/latch/layout_latch.tcl < /dev/null] rc o
    set l [lsearch -inline -all -regexp [split $o \n] {layout_latch:}]
    list [expr {[file exists build/latch/latch_bank.mag] && [regexp {wrote .*build/latch} $o]}] [join [lrange $l end-1 end] "; "]
}
lassign [::t::run tclsh flow/signoff/signoff.tcl build/latch latch_bank -steps drc,kdrc,lvs,pex] so_rc so_out
foreach s {drc kdrc lvs pex} {
    ::t::case layout-$s {
        set l [lsearch -inline -regexp [split $so_out \n] "^$s +(PASS|FAIL) "]
        if {$l eq ""} {list 0 "step did not run: [string range $so_out 0 200]"} else {list [string match "* PASS *" $l] $l}
    }
}
# LVS alone on damaged copies of the reference (tests/lvs_damage.tcl)
source tests/lvs_damage.tcl
::lvsd::cases build/latch latch_bank

# Read a .meas file: dict corner -> value
proc meas_of {file id} {
    set d {}
    set fh [open $file]
    foreach line [split [read $fh] \n] {
        lassign [split $line \t] i c v
        if {$i eq $id} {dict set d $c $v}
    }
    close $fh
    return $d
}
proc all_zero {d} {
    if {![dict size $d]} {return 0}
    dict for {c v} $d {if {$v != 0} {return 0}}
    return 1
}

foreach view {sch pex} {
    ::t::case pattern-$view {
        lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set short -view $view -jobs $J -out $out/$view] rc o
        if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
        set d [meas_of $out/$view/bench_pattern.$view.meas latch_pattern]
        list [expr {[dict size $d] == 5 && [all_zero $d]}] "errors per corner: $d"
    }
}

::t::case pattern-catches-dynamic-latch {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set tt_27_1v80,ss_m40_1v62,fs_m40_1v62 -dut tests/cases/latch/latch_nofb.spice -jobs $J -out $out/broken] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    set d [meas_of $out/broken/bench_pattern.sch.meas latch_pattern]
    set ok [expr {[dict size $d] == 3}]
    dict for {c v} $d {if {$v <= 0} {set ok 0}}
    list $ok "feedback inverter removed: errors per corner $d (must be > 0)"
}

# The disturb of bench_pattern (D held DISTURB_V beyond the rail during the hold) must sit between
# what the static latch survives and what the dynamic (broken-feedback) latch survives, at the
# weakest corners of each: bench_disturb sweeps dv 0..0.8 V per corner.
proc bench_dv {} {
    set fh [open blocks/latch/bench_pattern.spice]; set t [read $fh]; close $fh
    if {![regexp -line {^\.param .*\mdv=([0-9.]+)} $t - dv]} {error "no dv= in bench_pattern.spice"}
    return $dv
}
::t::case disturb-margin {
    set dv [bench_dv]
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_disturb.spice -set tt_27_1v80,ff_85_1v62,sf_85_1v62 -jobs $J -out $out/dist] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_disturb.spice -set tt_27_1v80,fs_m40_1v62 -dut tests/cases/latch/latch_nofb.spice -jobs $J -out $out/distnofb] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    set okv [meas_of $out/dist/bench_disturb.sch.data.tsv disturb_ok_v]
    set failn [meas_of $out/distnofb/bench_disturb.sch.data.tsv disturb_fail_v]
    set ok [expr {[dict size $okv] == 3 && [dict size $failn] == 2}]
    dict for {c v} $okv {if {$v <= $dv} {set ok 0}}
    dict for {c v} $failn {if {$v <= 0 || $v > $dv} {set ok 0}}
    list $ok "bench dv $dv V; static latch holds up to (must be > dv): $okv; dynamic latch fails from (must be <= dv): $failn"
}

# The max column of a spec/spec.tsv row (the project limit, not a copy of it here).
proc spec_max {id} {
    set fh [open spec/spec.tsv]; set t [read $fh]; close $fh
    foreach line [split $t \n] {
        set f [split $line \t]
        if {[lindex $f 0] eq $id} {
            set m [lindex $f 2]
            if {![string is double -strict $m]} {error "spec/spec.tsv row $id: max '$m' is not a number"}
            return $m
        }
    }
    error "spec/spec.tsv has no row $id"
}
::t::case idd {
    set lim [spec_max latch_idd]
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_idd.spice -set short -jobs $J -out $out/idd] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    set d [meas_of $out/idd/bench_idd.sch.meas latch_idd]
    set held [meas_of $out/idd/bench_idd.sch.data.tsv idd_code_held]
    set v [dict get $d tt_27_1v80]
    list [expr {$v > 0 && $v <= $lim && [dict get $held tt_27_1v80] == 1}] "latch_idd $v nA at tt_27_1v80 (limit $lim, spec/spec.tsv), code held [dict get $held tt_27_1v80]"
}

::t::case powerup-zero {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set short -jobs $J -out $out/pu] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    set d [meas_of $out/pu/bench_powerup.sch.data.tsv powerup_errors]
    list [expr {[dict size $d] == 7 && [all_zero $d]}] "outputs not at 0 after the VDD ramp, per corner: $d"
}

# Power-up on the extracted layout: the short set plus the 27 C corners where the layout with 2/2
# skew capacitors came up at 1 on the 1 us ramp (tt 14, ff 10, tt_27_1v98 20 wrong outputs).
::t::case powerup-zero-pex {
    set cs tt_27_1v80,ss_m40_1v62,ff_85_1v62,fs_85_1v62,sf_m40_1v62,ff_27_1v80,fs_27_1v80,tt_27_1v98
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set $cs -view pex -jobs $J -out $out/pupex] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    set d [meas_of $out/pupex/bench_powerup.pex.data.tsv powerup_errors]
    list [expr {[dict size $d] == 8 && [all_zero $d]}] "extracted layout, outputs not at 0 after the VDD ramp, per corner: $d"
}
# The power-up bench must be able to fail: the same bank with its skew capacitors swapped (X to VDD, QBI
# to VSS; tests/cases/latch/latch_skew_reversed.spice) must come up wrong in every bank (each ramp, D high
# and low), at the typical corner and at the slow cold one.
::t::case powerup-catches-reversed-skew {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set tt_27_1v80,ss_m40_1v62 -dut tests/cases/latch/latch_skew_reversed.spice -jobs $J -out $out/purev] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    set fh [open $out/purev/bench_powerup.sch.data.tsv]; set t [read $fh]; close $fh
    set banks {}; set ok 1
    foreach line [split [string trim $t] \n] {
        lassign [split $line \t] k c v
        if {[regexp {^powerup_err_(\w+)$} $k -> b]} {
            dict set banks $c $b $v
            if {$v <= 0} {set ok 0}
        }
    }
    if {[dict size $banks] != 2} {set ok 0}
    dict for {c d} $banks {if {[dict size $d] < 6} {set ok 0}}
    list $ok "reversed skew, wrong outputs per bank (each must be > 0, 6 banks, 2 corners): $banks"
}

# Every ramp of the power-up bench is resolved (>= 100 PWL segments, so ngspice never steps across the
# supply at which the latch decides) and the slowest ramp is at least 10 ms (the supply ramp of the
# start-up row, spec/spec.tsv startup).
::t::case powerup-bench-ramps {
    set fh [open blocks/latch/bench_powerup.spice]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t " " t
    set ramps {}; set ok 1; set slow 0
    foreach line [split $t \n] {
        if {![regexp -nocase {^(V\S+)\s+\S+\s+0\s+PWL\((.*)\)\s*$} $line -> name pts]} continue
        set pts [regsub -all {\{[^\}]*\}} $pts V]
        set n [expr {[llength $pts] / 2 - 1}]
        set tend [lindex $pts end-1]
        lappend ramps "$name: $n segments to $tend s"
        if {$n < 100} {set ok 0}
        if {$tend > $slow} {set slow $tend}
    }
    if {[llength $ramps] < 3 || $slow < 0.01} {set ok 0}
    list $ok "ramps: [join $ramps {; }] (each >= 100 segments, at least 3 ramps, slowest >= 10 ms)"
}

# Power-up on the extracted layout at the corners where a slow ramp came closest to a wrong start (with the
# 4/2 skew capacitors the 10 ms ramp came up at 1 at sf_85_1v98, D high; blocks/latch/README.md).
::t::case powerup-zero-pex-slow {
    lassign [::t::run tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set sf_85_1v98,ff_85_1v98,sf_27_1v80 -view pex -jobs $J -out $out/pupexslow] rc o
    if {$rc} {error "corners.tcl exit $rc: [string range $o end-300 end]"}
    set d [meas_of $out/pupexslow/bench_powerup.pex.data.tsv powerup_errors]
    list [expr {[dict size $d] == 3 && [all_zero $d]}] "extracted layout, outputs not at 0 after the VDD ramps, per corner: $d"
}
# the design's figures of this run (not the planted broken latch's), for the unmet list (tests/suites/unmet.tcl)
::t::measured {*}[glob -nocomplain $out/sch/*.meas $out/pex/*.meas $out/idd/*.meas]
