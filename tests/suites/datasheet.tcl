# Datasheet generator (flow/datasheet.tcl) on the hand-written inputs of tests/cases/datasheet/,
# the plot wrapper, and the xschem symbols (pins = the .subckt's, in its order, through xschem's netlister).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
namespace eval ::mksym {variable library 1}
source flow/mksym.tcl
set D tests/cases/datasheet
set W build/test/datasheet
file delete -force $W
file mkdir $W

proc gen {args} {
    global D W
    ::t::run tclsh flow/datasheet.tcl -report $D/report.tsv -spec $D/spec.tsv -brief $D/brief.tsv \
        -sim $D/figs -figs $D/figs -need none {*}$args
}
proc slurp {f} {set fh [open $f]; set t [read $fh]; close $fh; return $t}
# the markdown table row of ID in the section of VIEW
proc row {md view id} {
    set sec [lindex [regexp -inline "### View `$view`\[^\n\]*\n(.*?)\n\n" $md] 1]
    foreach l [split $sec \n] {if {[string match "| $id |*" $l]} {return $l}}
    return ""
}

set have_gnuplot [expr {[auto_execok gnuplot] ne ""}]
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
    if {!$have_gnuplot} {
        # without gnuplot the figure must say it was not drawn, and link no image
        return [list [expr {[string match "*iref_temp.png: plot failed*" $md] && ![string match "*(plots/iref_temp.png)*" $md]}] "no gnuplot: [lindex [regexp -inline {[^\n]*iref_temp.png[^\n]*} $md] 0]"]
    }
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
::t::case malformed_report_rejected {
    set fh [open $W/bad_report.tsv w]; puts $fh "id\tvalue\nr_pass\t3"; close $fh
    lassign [gen -report $W/bad_report.tsv -out $W/ds4.md -plot 0] rc4 log4
    list [expr {$rc4 == 2 && [string match "*header*not the checker's*" $log4] && ![file exists $W/ds4.md]}] $log4
}

# ---- symbols: every committed symbol has exactly its subckt's pins, in order (netlisted by xschem)
proc xschem_pins {sym pins name} {
    # a test schematic: the symbol with a label n<PIN> on each pin end; xschem netlists the instance line
    global W
    set sch "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append sch "C {[file normalize $sym]} 0 0 0 0 {name=x1}\n"
    set fh [open $sym]; set t [read $fh]; close $fh
    set i 0
    foreach l [split $t \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=(\S+?)[ \}]} $l -> x1 y1 x2 y2 p]} {
            append sch "C {lab_pin.sym} [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 0 0 {name=l[incr i] lab=n$p}\n"
        }
    }
    set base [file rootname [file tail $sym]]
    set fh [open $W/$base.sch w]; puts -nonewline $fh $sch; close $fh
    file delete -force $W/$base.spice
    lassign [::t::run timeout 60 xschem -n -x -q -s -o $W --netlist_filename $base.spice $W/$base.sch] rc out
    if {![file exists $W/$base.spice]} {error "xschem wrote no netlist (exit $rc): [string range $out 0 300]"}
    set fh [open $W/$base.spice]; set net [read $fh]; close $fh
    foreach l [split $net \n] {
        if {[string match "x1 *" $l]} {
            set w [regexp -all -inline {\S+} $l]
            return [lmap n [lrange $w 1 end-1] {string range $n 1 end}]
        }
    }
    error "no instance line x1 in $W/$base.spice"
}
set have_xschem [expr {[auto_execok xschem] ne ""}]
foreach {name spicef symf} $::mksym::table {
    ::t::case sym_$name {
        if {![file exists $symf]} {
            if {![file exists $spicef]} {return [list 1 "no netlist $spicef and no symbol yet (block not written)"]}
            return [list 0 "netlist $spicef exists but no symbol $symf: tclsh flow/mksym.tcl -all 1"]
        }
        if {![file exists $spicef]} {
            # generated netlist: make it with its generator (::mksym::gen)
            set gdir [file dirname $spicef]
            if {[dict exists $::mksym::gen $gdir]} {lassign [::t::run {*}[dict get $::mksym::gen $gdir]] grc gout}
            if {![file exists $spicef]} {return [list 0 "symbol $symf but its netlist $spicef is missing"]}
        }
        set want [::mksym::subckt_pins $spicef $name]
        set got [::mksym::sym_pins $symf]
        if {$got ne $want} {return [list 0 "$symf pins {$got} != .subckt {$want}"]}
        if {$have_xschem} {
            set net [xschem_pins $symf $want $name]
            if {$net ne $want} {return [list 0 "xschem netlists $symf as {$net}, .subckt has {$want}"]}
            return [list 1 "[llength $want] pins, xschem netlist order matches"]
        }
        list 1 "[llength $want] pins (xschem not on PATH: symbol file parsed only)"
    }
}
::t::case sym_check_catches_swapped_pins {
    # the planted symbol swaps IREF and IPTAT: both the file parse and xschem's netlist must disagree
    set want [::mksym::subckt_pins blocks/iref/iref.spice iref]
    set got [::mksym::sym_pins $D/bad_pins.sym]
    set ok [expr {$got ne $want}]
    set msg "parsed {$got}"
    if {$have_xschem} {
        set net [xschem_pins $D/bad_pins.sym $want iref]
        set ok [expr {$ok && $net ne $want && $net eq {VDD VSS IPTAT IREF}}]
        append msg ", xschem {$net}"
    }
    list $ok $msg
}
::t::case mksym_bad_input_named {
    file delete -force $W/x.sym
    lassign [::t::run tclsh flow/mksym.tcl -spice blocks/iref/iref.spice -subckt nosuch -out $W/x.sym] rc m
    list [expr {$rc == 1 && [string match "*no .subckt nosuch*" $m] && ![file exists $W/x.sym]}] $m
}
::t::case ratio_histograms_from_mc {
    # three synthetic dies: 3 x 14 ratios per histogram, one PNG per spacing (or "not drawn" without gnuplot)
    lassign [gen -out $W/ds5.md -plots $W/plots5] rc5 log5
    set m [slurp $W/ds5.md]
    set ok [expr {$rc5 == 0 && [regexp {N = 1: 3 dies, 42 ratios per histogram} $m] && [regexp {N = 3: 3 dies, 42 ratios per histogram} $m]
                  && [regexp {ladder bench_mc \(mc_trim.tcl\) \| tt_27_1v80 \| 3 \| 1 \|} $m]}]
    if {$have_gnuplot} {foreach N {1 2 3} {set ok [expr {$ok && [file exists $W/plots5/ratio_hist_n$N.png]}]}}
    list $ok $log5
}
::t::case ladder_tables_plotted {
    set ok [expr {[regexp {!\[taps.png\]\(plots/taps.png\)} $md] && [regexp {!\[span.png\]\(plots/span.png\)} $md]
                  && [regexp {tt_27_1v80: code 0 -28.57 / -28.57 %, code 31 \+26.79 / \+26.79 %} $md]}]
    if {!$have_gnuplot} {set ok [expr {[regexp {tt_27_1v80: code 0 -28.57} $md]}]}
    list $ok [lindex [regexp -inline {[^\n]*code 0[^\n]*} $md] 0]
}
