# Corner runner: run one bench over a corner set, in parallel, and write measurement lines.
#   tclsh flow/corners.tcl -bench DECK ?-set short|full|c1,c2,...? ?-view sch|pex? ?-dut NETLIST?
#                          ?-out DIR? ?-jobs N? ?-param k=v,k=v?
# The bench is an ngspice deck with placeholders {{MODELS}} {{DUT}} {{TEMP}} {{VDD}} {{COND}}; it prints
# "MEAS <spec-id> <value> ?<condition>?" for spec figures and "DATA <name> <value>" for other values.
# The condition defaults to the corner name; given, "%c" in it stands for the corner, e.g.
# "MEAS ratio_sys 0.4 n1:%c" -> condition n1:tt_27_1v80 (a tag before ':' keeps the corner readable
# by the checker), or "MEAS trim_range -22.1 code0" for a 'reach' row.
# Header directives in the bench:  "* short: c1 c2 c3"  the CI corner set (typical + extremes);
#                                  "* dut: path"  and  "* dut_pex: path"  the netlists per view.
# Output: DIR/<bench>/<view>/<corner>/{deck.spice,ngspice.log}, DIR/<bench>.<view>.meas (spec figures)
#         and DIR/<bench>.<view>.data.tsv (all values, per corner).
source [file join [file dirname [info script]] simlib.tcl]
set usage "tclsh flow/corners.tcl -bench DECK ?-set short|full|c1,c2,..? ?-view sch|pex? ?-dut NETLIST? ?-out DIR? ?-jobs N? ?-param k=v,k=v?"
set o [::sim::options $argv [dict create bench "" set short view sch dut "" out build/sim jobs [::sim::njobs] param ""] $usage]
dict with o {}
set jobs_n $jobs
if {$bench eq ""} {::sim::die "corners.tcl: -bench is required; usage: $usage"}
# bench parameters {{P:name=default}} (e.g. a trim code window of a bench that searches codes)
set params {}
foreach kv [split $param ,] {
    if {$kv eq ""} continue
    if {![regexp {^([A-Za-z0-9_]+)=(-?[0-9.eE+-]+)$} $kv -> k v]} {::sim::die "corners.tcl: parameter -param=$kv out of range: legal name=number"}
    dict set params $k $v
}
if {$view ni {sch pex}} {::sim::die "corners.tcl: -view '$view' not one of: sch pex"}
if {[catch {::sim::read_bench $bench} b]} {::sim::die "corners.tcl: $b"}
switch -- $set {
    full  {set corners [::sim::full_set]}
    short {
        set corners [dict get $b short]
        if {![llength $corners]} {::sim::die "corners.tcl: bench $bench has no '* short:' corner list"}
    }
    default {set corners [split $set ,]}
}
foreach c $corners {
    if {[catch {::sim::parse_corner $c} err]} {::sim::die "corners.tcl: $err"}
}
if {$dut eq ""} {set dut [dict get $b [expr {$view eq "sch" ? "dut" : "dut_pex"}]]}
if {$view eq "pex" && $dut eq ""} {::sim::die "corners.tcl: view pex needs a netlist: -dut or '* dut_pex:' in $bench"}
set bname [file rootname [file tail $bench]]
set base [file join $out $bname $view]
file delete -force $base
set jobs {}
foreach c $corners {
    set rd [file join $base $c]
    if {[catch {::sim::prepare $b $rd $c $view $dut 0 0 $params} err]} {::sim::die "corners.tcl: corner $c: $err"}
    lappend jobs [list $c $rd]
}
puts "corners.tcl: $bname ($view) over [llength $corners] corners on $jobs_n parallel jobs"
set failures {}
set meas {}
set data {}
proc done {label rundir rc} {
    global failures meas data view
    set log [file join $rundir ngspice.log]
    if {$rc != 0} {
        lappend failures "corner $label: ngspice exited $rc; log $log"
        return
    }
    # a corner must print at least one MEAS or DATA line; values must be numbers
    if {[catch {::sim::parse_meas $log "corner $label" MEAS 1} m]} {lappend failures $m; return}
    if {[catch {::sim::parse_meas $log "corner $label" DATA 1} d]} {lappend failures $d; return}
    if {![llength $m] && ![llength $d]} {
        lappend failures "corner $label: no MEAS or DATA line in the log (simulation failed?): $log"
        return
    }
    foreach {k v} $m {
        set cond $label
        regexp {^([^@]+)@(.+)$} $k -> k cond
        set cond [string map [list %c $label] $cond]
        lappend meas [list $k $cond $v $view]; lappend data [list $k $cond $v]
    }
    foreach {k v} $d {lappend data [list $k $label $v]}
}
::sim::run_pool $jobs $jobs_n done $bname
::sim::write_meas [file join $out $bname.$view.data.tsv] $data
if {[llength $failures]} {
    file delete -force [file join $out $bname.$view.meas]
    foreach f [lrange $failures 0 9] {puts stderr "corners.tcl: FAILED $f"}
    puts stderr "corners.tcl: [llength $failures] of [llength $corners] corners failed; no measurement file written"
    exit 1
}
::sim::write_meas [file join $out $bname.$view.meas] $meas
puts "corners.tcl: wrote [llength $meas] measurements to [file join $out $bname.$view.meas]"
