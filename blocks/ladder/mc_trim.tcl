# Monte Carlo of the ladder tap ratios before and after a per-die trim search.
#   tclsh blocks/ladder/mc_trim.tcl ?-n 10? ?-seed 1? ?-jobs 3? ?-out build/sim? ?-exhaustive 0|1? ?-lib LIB?
# Runs blocks/ladder/bench_mc.spice through flow/mc.tcl (die i: .option seed = seed+i, tt_mm,
# tt_27_1v80; the deck simulates the codes a descent from 16 needs), then per die and spacing N: untrimmed = the ratios at mid-code 16;
# trimmed = ::ladtrim::search (blocks/ladder/trim_search.tcl) fed by the simulated ratios at the
# codes it asks for, re-measured at the chosen code.  Statistics pool the 14 adjacent-ratio errors
# (%, vs 2^(1/N)) of every die.  Writes OUT/ladder_mc.sch.mc.meas (ratio_mc_untrimmed,
# ratio_mc_trimmed = 3 sigma, condition n<N>:mc), OUT/ladder_mc_summary.tsv (per spacing and state) and
# OUT/ladder_mc_dies.tsv (die seed spacing ladder k code_trimmed err_untrimmed_pct err_trimmed_pct:
# every adjacent-ratio error of every die before (code 16) and after the trim search).
# -lib LIB (default the sign-off library, spec/modellib.tsv) is passed to flow/mc.tcl -lib. Another library than
# the sign-off one makes the run informative (`make altlib`): no .meas file; the figure lines go to
# OUT/ladder_mc.sch.mc.<LIB>.tsv (first line "# mc dies=N seed=S corner=tt_27_1v80 lib=LIB (informative: not the
# sign-off library)"), the tables to OUT/ladder_mc_summary.<LIB>.tsv and OUT/ladder_mc_dies.<LIB>.tsv;
# flow/mc.tcl keeps its own files of the two libraries apart (::sim::mc_paths), so their runs never mix.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here trim_search.tcl]
# ::sim::libs and ::sim::signoff_lib (spec/modellib.tsv)
source [file join $root flow simlib.tcl]
if {[catch {::sim::signoff_lib} signoff]} {puts stderr "mc_trim: $signoff"; exit 2}
set o [dict create -n 10 -seed 1 -jobs 3 -out build/sim -exhaustive 0 -lib $signoff]
foreach {k v} $argv {
    if {![dict exists $o $k]} {puts stderr "mc_trim: unknown option $k: legal [dict keys $o]"; exit 2}
    dict set o $k $v
}
dict with o {}
if {![string is integer -strict ${-n}] || ${-n} < 2 || ${-n} > 1000} {puts stderr "mc_trim: parameter -n=${-n} out of range: legal 2..1000"; exit 2}
if {${-lib} ni [::sim::libs]} {puts stderr "mc_trim: parameter -lib=${-lib} out of range: legal [join [::sim::libs] {, }] (sign-off library: $signoff)"; exit 2}
set informative [expr {${-lib} ne $signoff}]
# file name tag of an informative run's tables: ".<LIB>"
set tag [expr {$informative ? ".${-lib}" : ""}]
cd $root
set mcout build/ladder/mc/[string map {/ _} ${-out}]
set mcp [::sim::mc_paths $mcout bench_mc sch ${-lib}]
if {[catch {exec tclsh flow/mc.tcl -bench blocks/ladder/bench_mc.spice -n ${-n} -seed ${-seed} \
        -corner tt_27_1v80 -out $mcout -jobs ${-jobs} -lib ${-lib} >@ stdout 2>@ stderr} err]} {
    puts stderr "mc_trim: flow/mc.tcl failed: $err"; exit 1
}
set fh [open [dict get $mcp dies]]
foreach line [split [read $fh] \n] {
    if {$line eq ""} continue
    lassign [split $line \t] die seed name val
    dict set D $die $name $val
    dict set S $die $seed
}
close $fh
# the ratios at the codes each die simulated: "TRIM r<N><l><k>_<code> value" lines of the die logs
foreach die [dict keys $D] {
    set log [file join [dict get $mcp runs] $die ngspice.log]
    set fh [open $log]; set txt [read $fh]; close $fh
    set nr 0
    foreach {- name val} [regexp -all -inline -line {^TRIM\s+(\S+)\s+(\S+)\s*$} $txt] {
        if {![string is double -strict $val]} {puts stderr "mc_trim: $die: ratio $name is '$val' (see $log)"; exit 1}
        dict set D $die $name $val; incr nr
    }
    if {!$nr} {puts stderr "mc_trim: $die: no TRIM lines in $log"; exit 1}
}
proc ratios {dd N c} {
    set out {}
    foreach l {a b} {for {set k 0} {$k < 7} {incr k} {
        if {![dict exists $dd r$N$l${k}_$c]} {error "mc_trim: code $c of spacing $N was not simulated (bench_mc range lo..hi too narrow)"}
        lappend out [dict get $dd r$N$l${k}_$c]
    }}
    return $out
}
proc stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0; set w 0.0
    foreach x $xs {set ss [expr {$ss + ($x - $m)**2}]; if {abs($x) > abs($w)} {set w $x}}
    set s [expr {sqrt($ss / ($n - 1))}]
    return [list $m $s [expr {3*$s}] $w]
}
set dies [list {die seed spacing ladder k code_trimmed err_untrimmed_pct err_trimmed_pct}]
set meas {}; set summ [list [list spacing state n_values mean_pct sigma_pct three_sigma_pct worst_pct codes]]
foreach N {1 2 3} {
    set r0 [expr {pow(2.0, 1.0/$N)}]
    set eu {}; set et {}; set codes {}
    foreach die [lsort [dict keys $D]] {
        set dd [dict get $D $die]
        set res [::ladtrim::search [list ratios $dd $N] $N -exhaustive ${-exhaustive}]
        set c [dict get $res code]
        lappend codes $c
        set i 0
        foreach ru [ratios $dd $N 16] rt [ratios $dd $N $c] {
            set u [expr {100.0*($ru/$r0 - 1)}]; set v [expr {100.0*($rt/$r0 - 1)}]
            lappend eu $u; lappend et $v
            lappend dies [list $die [dict get $S $die] n$N [expr {$i < 7 ? "a" : "b"}] [expr {$i % 7}] $c [format %.4f $u] [format %.4f $v]]
            incr i
        }
    }
    lassign [stats $eu] m s t w
    lappend summ [list n$N untrimmed [llength $eu] $m $s $t $w 16]
    lappend meas [list ratio_mc_untrimmed n$N:mc $t sch]
    puts [format "mc_trim: N=%d untrimmed: mean %+.3f %% sigma %.3f %% 3sigma %.3f %% worst %+.3f %%" $N $m $s $t $w]
    lassign [stats $et] m s t w
    lappend summ [list n$N trimmed [llength $et] $m $s $t $w [join $codes ,]]
    lappend meas [list ratio_mc_trimmed n$N:mc $t sch]
    puts [format "mc_trim: N=%d trimmed:   mean %+.3f %% sigma %.3f %% 3sigma %.3f %% worst %+.3f %% codes %s" $N $m $s $t $w [join $codes ,]]
}
::sim::write_meas [file join ${-out} ladder_mc_summary$tag.tsv] $summ
::sim::write_meas [file join ${-out} ladder_mc_dies$tag.tsv] $dies
# the figure file named as flow/mc.tcl names its own (ladder_mc.sch.mc.meas, or .mc.<LIB>.tsv when informative)
set ff [dict get [::sim::mc_paths ${-out} ladder_mc sch ${-lib}] fig]
::sim::write_meas $ff [linsert $meas 0 [list [::sim::mc_header ${-n} ${-seed} tt_27_1v80 ${-lib}]]]
puts "mc_trim: wrote $ff (${-n} dies, seed ${-seed}, library ${-lib}[expr {$informative ? ", informative" : ""}])"
