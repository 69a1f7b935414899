# Writes blocks/latch/bench_powerup.spice (the committed bench is this script's output; rerun after
# changing the ramps):  tclsh blocks/latch/gen_bench_powerup.tcl ?RAMP_S ...?   (default 1e-6 1e-3 1e-2)
# One latch bank per ramp and D level (D tied to the ramping supply or to ground), WE low; every output
# must come up at 0 (Q < 20 % VDD, QB > 80 % VDD).
# Time resolution: each ramp is a PWL of SEG equal segments, so ngspice has a breakpoint every 1 % of the
# ramp and never steps across the supply at which the latch decides (a single-segment ramp with the step
# bounded by tmax alone let it take one 206 ns step across that point and land in the other state).
set seg 100
set ramps [expr {[llength $argv] ? $argv : {1e-6 1e-3 1e-2}}]
foreach r $ramps {
    if {![string is double -strict $r] || $r < 1e-9 || $r > 1} {
        puts stderr "gen_bench_powerup: parameter RAMP_S=$r out of range: legal 1e-9..1 (seconds)"; exit 2
    }
}
set tags {f s v x y z}
if {[llength $ramps] > [llength $tags]} {puts stderr "gen_bench_powerup: at most [llength $tags] ramps"; exit 2}
proc eng {t} {
    foreach {m u} {1 s 1e-3 ms 1e-6 us 1e-9 ns} {if {$t >= $m * 0.999} {return "[format %g [expr {$t / $m}]] $u"}}
}
set tmax 0
foreach r $ramps {if {$r > $tmax} {set tmax $r}}
set tstop [format %g [expr {1.2 * $tmax}]]
set tread [format %g [expr {1.19 * $tmax}]]
set n [expr {2 * [llength $ramps]}]
set L {}
lappend L "* Latch bank power-up bench (written by blocks/latch/gen_bench_powerup.tcl): the supply ramps from 0"
lappend L "* with WE held low; every latch must come up holding 0 (Q < 20 % VDD, QB > 80 % VDD). $n banks:"
set desc {}
foreach r $ramps t [lrange $tags 0 [llength $ramps]-1] {lappend desc "[eng $r] ($t)"}
lappend L "* ramps [join $desc {, }], each with D tied to the ramping supply (h) or to ground (l)."
lappend L "* Each ramp is $seg PWL segments (a breakpoint every [format %g [expr {100.0 / $seg}]] % of the ramp: the step never crosses"
lappend L "* the supply at which the latch decides). No spec figure: DATA powerup_errors (the tests require 0) of"
lappend L "* [expr {$n * 10}] outputs, and DATA powerup_err_<ramp><h|l> per bank."
lappend L "*   tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set short   (DATA-only corners are collected)"
lappend L "* short: tt_27_1v80 ss_m40_1v62 ff_85_1v62 fs_85_1v62 sf_m40_1v62 fs_m40_1v62 sf_85_1v62"
lappend L "* dut: blocks/latch/latch.spice"
lappend L "* dut_pex: build/latch/latch_bank_pex.spice"
lappend L "{{MODELS}}" "{{DUT}}" ".temp {{TEMP}}" ".param vdd={{VDD}}"
set banks {}
foreach r $ramps t [lrange $tags 0 [llength $ramps]-1] {
    set pts [list 0 0]
    for {set i 1} {$i <= $seg} {incr i} {
        lappend pts [format %.6g [expr {$r * $i / double($seg)}]] "{vdd*$i/$seg}"
    }
    set line "V$t v$t 0 PWL("
    set col 0
    foreach {a b} $pts {
        if {$col == 8} {lappend L $line; set line "+"; set col 0}
        append line " $a $b"
        incr col
    }
    lappend L "$line )"
    foreach lv {h l} {
        set d [expr {$lv eq "h" ? "v$t" : "0"}]
        set q {}; set qb {}
        for {set b 0} {$b < 5} {incr b} {lappend q q$t$lv$b; lappend qb qb$t$lv$b}
        lappend L "X$t$lv [lrepeat 5 $d] 0 [join $q] [join $qb] v$t 0 latch_bank"
        lappend banks $t$lv
    }
}
lappend L ".control" "tran 10n $tstop 0 [format %g [expr {$tmax / 10}]]" "let vd = {{VDD}}" "let nerr = 0"
foreach k $banks {
    lappend L "let e = 0"
    for {set b 0} {$b < 5} {incr b} {
        lappend L "meas tran vq find v(q$k$b) at=$tread" "meas tran vqb find v(qb$k$b) at=$tread"
        lappend L "if vq > 0.2*vd" "  let e = e + 1" "end" "if vqb < 0.8*vd" "  let e = e + 1" "end"
    }
    lappend L "let nerr = nerr + e" "echo DATA powerup_err_$k \$&e"
}
lappend L "echo DATA powerup_errors \$&nerr" ".endc" ".end"
set out [file join [file dirname [info script]] bench_powerup.spice]
set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
file rename -force $out.tmp $out
puts "gen_bench_powerup: wrote $out ($n banks, ramps [join $ramps {, }] s, $seg segments each)"
