# Run a bench over corners and collect its DATA lines only (no MEAS line needed): for the latch
# benches that report DATA at conditions where no spec figure applies (power-up, idd off typical).
#   tclsh blocks/latch/run_data.tcl -bench DECK ?-set short|full|c1,c2,..? ?-view sch|pex? ?-out DIR? ?-jobs N?
# Writes DIR/<bench>.<view>.data.tsv (name, corner, value); exit 1 if any corner failed or printed
# no DATA line.
source [file join [file dirname [info script]] .. .. flow simlib.tcl]
set usage "tclsh blocks/latch/run_data.tcl -bench DECK ?-set short|full|c1,c2,..? ?-view sch|pex? ?-out DIR? ?-jobs N?"
set o [::sim::options $argv [dict create bench "" set short view sch out build/latch_sim jobs 3] $usage]
dict with o {}
if {$bench eq ""} {::sim::die "run_data.tcl: -bench is required; usage: $usage"}
if {$view ni {sch pex}} {::sim::die "run_data.tcl: parameter -view=$view out of range: legal sch, pex"}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 64} {::sim::die "run_data.tcl: parameter -jobs=$jobs out of range: legal 1..64"}
if {[catch {::sim::read_bench $bench} b]} {::sim::die "run_data.tcl: $b"}
switch -- $set {
    full  {set corners [::sim::full_set]}
    short {set corners [dict get $b short]}
    default {set corners [split $set ,]}
}
foreach c $corners {if {[catch {::sim::parse_corner $c} err]} {::sim::die "run_data.tcl: $err"}}
set dut [dict get $b [expr {$view eq "sch" ? "dut" : "dut_pex"}]]
set bname [file rootname [file tail $bench]]
set base [file join $out $bname $view]
file delete -force $base
set jl {}
foreach c $corners {
    set rd [file join $base $c]
    if {[catch {::sim::prepare $b $rd $c $view $dut} err]} {::sim::die "run_data.tcl: corner $c: $err"}
    lappend jl [list $c $rd]
}
set fails {}; set data {}
proc done {label rundir rc} {
    global fails data
    set log [file join $rundir ngspice.log]
    if {$rc != 0} {lappend fails "$label: ngspice exit $rc ($log)"; return}
    if {[catch {::sim::parse_meas $log "corner $label" DATA} m]} {lappend fails $m; return}
    foreach {k v} $m {lappend data [list $k $label $v]}
}
::sim::run_pool $jl $jobs done $bname
::sim::write_meas [file join $out $bname.$view.data.tsv] $data
if {[llength $fails]} {foreach f $fails {puts stderr "run_data.tcl: FAILED $f"}; exit 1}
puts "run_data.tcl: [llength $data] values from [llength $corners] corners in [file join $out $bname.$view.data.tsv]"
