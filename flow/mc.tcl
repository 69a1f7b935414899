# Monte Carlo runner with a fixed seed: one ngspice run per die, die i drawn with
# ".option seed = SEED+i" under the kit's mismatch models (MC_MM_SWITCH=1, as section tt_mm), crossed
# with the corner's FET and resistor corners (so tt_mm plus ll/hh is -corner tt-ll_27_1v80 etc.).
# The kit's process section 'mc' is not used: it draws res_xhigh_po with ~125 % sigma.
#   tclsh flow/mc.tcl -bench DECK ?-n N? ?-seed S? ?-corner tt_27_1v80? ?-view sch|pex? ?-dut NETLIST?
#                     ?-out DIR? ?-jobs N? ?-lib LIB?
# The bench prints "DATA <name> <value>" per die; its header lines
#   "* mcstat: <spec-id> <stat> <data-name>"      stat: mean sigma sigma_over_mean_pct three_sigma
#                                                  three_sigma_pct_of_mean worst_abs min max
# turn the distribution into spec figures, written to DIR/<bench>.<view>.mc.meas with condition "mc".
# Per-die values go to DIR/<bench>.<view>.mc.tsv, statistics to DIR/<bench>.<view>.mc.summary.tsv.
# -lib LIB: the model library, one of ::sim::libs (flow/simlib.tcl; default the sign-off library of
# spec/modellib.tsv). With another library than the sign-off one the run is informative (`make altlib`): no
# .meas file is written (spec/check.tcl and flow/unmet.tcl read every *.meas under a folder, and such a figure
# must never reach them); the same figure lines go to DIR/<bench>.<view>.mc.<LIB>.tsv instead, whose first line
# is "# mc dies=N seed=S corner=C lib=LIB (informative: not the sign-off library)" (flow/datasheet.tcl, section
# "Model library", prints them beside the signed-off ones). Its per-die values, statistics and run folders have
# their own names too (::sim::mc_paths), so it never overwrites or deletes a signed-off run in the same DIR.
source [file join [file dirname [info script]] simlib.tcl]
set usage "tclsh flow/mc.tcl -bench DECK ?-n N? ?-seed S? ?-corner C? ?-view sch|pex? ?-dut NETLIST? ?-out DIR? ?-jobs N? ?-lib LIB?"
if {[catch {::sim::signoff_lib} signoff]} {::sim::die "mc.tcl: $signoff"}
set o [::sim::options $argv [dict create bench "" n 20 seed 1 corner tt_27_1v80 view sch dut "" \
    out build/sim jobs [::sim::njobs] lib $signoff] $usage]
dict with o {}
set jobs_n $jobs
if {$bench eq ""} {::sim::die "mc.tcl: -bench is required; usage: $usage"}
if {![string is integer -strict $n] || $n < 2 || $n > 10000} {::sim::die "mc.tcl: -n '$n' out of range: legal 2..10000"}
if {![string is integer -strict $seed] || $seed < 1 || $seed > 1000000} {::sim::die "mc.tcl: -seed '$seed' out of range: legal 1..1000000"}
if {$view ni {sch pex}} {::sim::die "mc.tcl: -view '$view' not one of: sch pex"}
if {[catch {::sim::parse_corner $corner} err]} {::sim::die "mc.tcl: $err"}
if {$lib ni [::sim::libs]} {::sim::die "mc.tcl: -lib '$lib' out of range: legal [join [::sim::libs] {, }] (sign-off library: $signoff)"}
if {[catch {::sim::read_bench $bench} b]} {::sim::die "mc.tcl: $b"}
dict set b lib $lib
set stats [dict get $b mcstat]
if {![llength $stats]} {::sim::die "mc.tcl: bench $bench has no '* mcstat:' line"}
set legal {mean sigma sigma_over_mean_pct three_sigma three_sigma_pct_of_mean worst_abs min max}
foreach s $stats {
    if {[llength $s] != 3} {::sim::die "mc.tcl: bad mcstat line '$s' in $bench: expected <spec-id> <stat> <data-name>"}
    if {[lindex $s 1] ni $legal} {::sim::die "mc.tcl: mcstat stat '[lindex $s 1]' in $bench not one of: $legal"}
}
if {$dut eq ""} {set dut [dict get $b [expr {$view eq "sch" ? "dut" : "dut_pex"}]]}
set bname [file rootname [file tail $bench]]
# informative: another library than the sign-off one writes <bench>.<view>.mc.<LIB>.tsv, never a .meas file
set paths [::sim::mc_paths $out $bname $view $lib]
set informative [dict get $paths informative]
set figfile [dict get $paths fig]
set base [dict get $paths runs]
file delete -force $base
set jobs {}
for {set i 0} {$i < $n} {incr i} {
    set s [expr {$seed + $i}]
    set label [format "die%04d" $i]
    set rd [file join $base $label]
    if {[catch {::sim::prepare $b $rd $corner $view $dut 1 $s} err]} {::sim::die "mc.tcl: $label: $err"}
    lappend jobs [list $label $rd]
    set dieseed($label) $s
}
puts "mc.tcl: $bname ($view) $n dies at $corner, seed $seed..[expr {$seed + $n - 1}], library $lib[expr {$informative ? " (informative: not the sign-off library $signoff)" : ""}], $jobs_n parallel jobs"
set failures {}
set rows {}
proc done {label rundir rc} {
    global failures rows dieseed vals
    set log [file join $rundir ngspice.log]
    if {$rc != 0} {lappend failures "$label: ngspice exited $rc; log $log"; return}
    if {[catch {::sim::parse_meas $log $label DATA} m]} {lappend failures $m; return}
    foreach {k v} $m {lappend rows [list $label $dieseed($label) $k $v]; lappend vals($k) $v}
}
::sim::run_pool $jobs $jobs_n done "$bname mc"
::sim::write_meas [dict get $paths dies] [lsort -index 0 $rows]
if {[llength $failures]} {
    file delete -force $figfile
    foreach f [lrange $failures 0 9] {puts stderr "mc.tcl: FAILED $f"}
    puts stderr "mc.tcl: [llength $failures] of $n dies failed; no [expr {$informative ? "figure" : "measurement"}] file written"
    exit 1
}
proc stat {what xs} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs {set ss [expr {$ss + ($x - $mean) ** 2}]}
    set sigma [expr {sqrt($ss / ($n - 1))}]
    set worst 0.0
    foreach x $xs {if {abs($x) > abs($worst)} {set worst $x}}
    switch -- $what {
        mean {return $mean}
        sigma {return $sigma}
        sigma_over_mean_pct {return [expr {100.0 * $sigma / abs($mean)}]}
        three_sigma {return [expr {3.0 * $sigma}]}
        three_sigma_pct_of_mean {return [expr {300.0 * $sigma / abs($mean)}]}
        worst_abs {return [expr {abs($worst)}]}
        min {return [tcl::mathfunc::min {*}$xs]}
        max {return [tcl::mathfunc::max {*}$xs]}
    }
}
set meas {}
set summary {}
foreach k [lsort [array names vals]] {
    set xs $vals($k)
    lappend summary [list $k [llength $xs] [stat mean $xs] [stat sigma $xs] [stat min $xs] [stat max $xs] $seed $corner]
}
::sim::write_meas [dict get $paths summary] [linsert $summary 0 {name n mean sigma min max seed corner}]
foreach s $stats {
    lassign $s id what name
    if {![info exists vals($name)]} {::sim::die "mc.tcl: mcstat '$s' names DATA '$name', which the bench did not print"}
    if {[llength $vals($name)] != $n} {::sim::die "mc.tcl: DATA '$name' has [llength $vals($name)] values for $n dies"}
    lappend meas [list $id mc [stat $what $vals($name)] $view]
}
::sim::write_meas $figfile [linsert $meas 0 [list [::sim::mc_header $n $seed $corner $lib]]]
foreach l $meas {puts "mc.tcl: [lindex $l 0] = [format %.4g [lindex $l 2]] ([llength $vals([lindex [lsearch -inline -index 0 $stats [lindex $l 0]] 2])] dies, seed $seed, library $lib[expr {$informative ? ", informative" : ""}])"}
puts "mc.tcl: wrote $figfile"
