# Ladder distributor (blocks/ladder), schematic view: netlist generator, trim search, the short form
# of every ladder bench, a short Monte Carlo with per-die trim search, and the spec checker on the rows.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set out build/test/ladder
file delete -force $out
file mkdir $out
set jobs 3
proc rd {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}

::t::case netlist_generate {
    lassign [::t::run tclsh blocks/ladder/gen_ladder_netlist.tcl] rc text
    if {$rc} {return [list 0 $text]}
    set msg {}
    foreach N {1 2 3} {
        set t [rd build/ladder/ladder_n$N.spice]
        set nt [regexp -all -line {^XMT[AB][0-7] } $t]
        set nr [regexp -all -line {^XR[AB][0-6] .*res_xhigh_po} $t]
        set nu [regexp -all -line {^XPU[AB][0-9]+ } $t]
        set ideal [regexp -all -line {^[RCLVIEFGHB]} $t]
        set shortl [regexp -all -line {^XM(N|P)\S+ .* L=0\.([0-4])[0-9]* } $t]
        if {$nt != 16 || $nr != 14 || $nu != 62 || $ideal || $shortl} {
            return [list 0 "ladder_n$N: taps $nt (16), segments $nr (14), DAC units $nu (62), ideal elements $ideal (0), digital L<0.5 $shortl (0)"]
        }
    }
    list 1 "3 netlists: 16 taps, 14 segments, 2x31 DAC units, no ideal elements"
}
::t::case netlist_bad_N {
    lassign [::t::run tclsh blocks/ladder/gen_ladder_netlist.tcl -N 4 -out $out/bad] rc text
    list [expr {$rc != 0 && [string match "*N=4 out of range: legal*" $text] && ![file exists $out/bad/ladder_n4.spice]}] $text
}
::t::case trim_search_finds_optimum {
    source blocks/ladder/trim_search.tcl
    # synthetic die: ratio k error = a_k + 1.0 %/code * (c - 20); best code 20 - 1.5 with a_k in -1.5..+1.5
    proc fake {c} {lmap a {-1.5 0.5 1.5} {expr {2.0 * (1 + (0.01*($a + ($c - 20))))}}}
    set r [::ladtrim::search fake 1]
    set x [::ladtrim::search fake 1 -exhaustive 1]
    set bad [catch {::ladtrim::search fake 4} e]
    list [expr {[dict get $r code] == [dict get $x code] && [dict get $r code] == 20 && $bad && [string match *N=4* $e]}] \
        "descent code [dict get $r code] (worst [format %.2f [dict get $r err]] %, [llength [dict get $r evals]] evals), exhaustive [dict get $x code]; bad N: $e"
}
foreach b {taps trim drift line compliance} {
    ::t::case bench_${b}_short [string map [list @B@ $b] {
        lassign [::t::run tclsh flow/corners.tcl -bench blocks/ladder/bench_@B@.spice -set short -out $out -jobs $jobs] rc text
        list [expr {$rc == 0 && [file exists $out/bench_@B@.sch.meas]}] [lindex [split $text \n] end]
    }]
}
::t::case mc_trim_short {
    lassign [::t::run tclsh blocks/ladder/mc_trim.tcl -n 6 -seed 1 -jobs $jobs -out $out] rc text
    list [expr {$rc == 0 && [file exists $out/ladder_mc.sch.mc.meas]}] [join [lsearch -all -inline [split $text \n] *trimmed*] " | "]
}
::t::case checker_ladder_rows {
    set ids trim_range,trim_step,trim_dnl,ratio_sys,ratio_mc_untrimmed,ratio_mc_trimmed,ratio_drift,ratio_line,tap_compliance
    lassign [::t::run tclsh spec/check.tcl -meas $out -require $ids -out $out/spec] rc text
    list [expr {$rc == 0}] [join [lsearch -all -inline [split $text \n] *FAIL*] " | "]
}
