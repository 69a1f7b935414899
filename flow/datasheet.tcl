# Datasheet generator: docs/datasheet.md from the spec checker's report, the measurement/DATA files,
# the figure benches (flow/figs/) and the xschem symbols.
#   tclsh flow/datasheet.tcl ?-report build/spec/report.tsv? ?-spec spec/spec.tsv? ?-brief ../shared/spec/brief.tsv?
#                            ?-sim build/sim? ?-figs build/figs? ?-iref build/iref?
#                            ?-out docs/datasheet.md? ?-plots DIR? ?-pictures DIR? ?-plot 1|0? ?-need all|iref|ladder|none?
#                            ?-unmet FILE? ?-altlib build/altlib?
# Every spec row is printed for the sch and the pex view: worst condition (least margin), value, margin,
# PASS/FAIL, number of conditions; a row/view without a measurement says "not measured".
# The reference (iref) has its own section: its rows for both views, temperature and start-up plots,
# layout picture (copied from <-iref>/iref_layout.png into -pictures) and area (<-iref>/iref_area.data).
# The section "Model library" (after the spec tables) names the sign-off library (spec/modellib.tsv, read by
# flow/simlib.tcl ::sim::signoff_lib) and sets, for iref_mc (sch, pex) and ratio_mc_untrimmed / ratio_mc_trimmed
# n1..n3 (sch), the signed-off figure (the *.mc.meas files under -sim, with their dies and seed) beside the other
# library's informative one (the *.mc.<lib>.tsv files under -altlib, written by `make altlib`: flow/mc.tcl -lib,
# blocks/ladder/mc_trim.tcl -lib) and their ratio; then -altlib's modellib/modellib.tsv (flow/modellib.tcl: lib
# quantity point value unit) with one column per library. A missing file says "not measured (make altlib)".
# Everything is written beside the markdown unless told otherwise: -plots defaults to <folder of -out>/plots,
# -pictures (where the layout picture is copied, and where the Layout section looks for *_layout.png) to the
# folder of -out. `make datasheet` (-out docs/datasheet.md) so writes docs/; a run with -out under build/
# writes nothing outside build/ (the datasheet suite: no test may change a tracked file).
# A figure whose input is missing is never drawn from nothing: the text names the missing file.
# -need names the figure groups that must be drawn (default all = iref and ladder): a needed figure
# that is skipped (missing input) or whose plot fails makes the exit status 1 (the file is still written,
# so the gap can be read). A plot that fails (gnuplot erroring) is an error in any group; gnuplot missing stops the run (below).
# -plot 1 (default) needs gnuplot on PATH (`make setup` installs Debian's gnuplot-nox): without it the run
# stops before writing anything, naming gnuplot. -plot 0 writes the text without running gnuplot (figures
# then say "not drawn (-plot 0)"; exit 0).
# Exit status: 0 written with every needed figure; 1 written, but a needed figure is missing or a plot
# failed; 2 bad option, unreadable spec, report or spec/modellib.tsv, or gnuplot missing with -plot 1 (nothing written).
set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval ::mksym {variable library 1}
source [file join $root flow mksym.tcl]

proc die {msg} {
    if {[info exists ::tmpdir]} {file delete -force $::tmpdir}
    puts stderr "datasheet.tcl: $msg"; exit 2
}
set usage "tclsh flow/datasheet.tcl ?-report F? ?-spec F? ?-brief F? ?-sim DIR? ?-figs DIR? ?-iref DIR? ?-out F.md? ?-plots DIR? ?-pictures DIR? ?-plot 1|0? ?-need all|iref|ladder|none? ?-unmet FILE? ?-altlib DIR?"
# plots and pictures: "" = beside -out (see the header)
set o [dict create report build/spec/report.tsv spec spec/spec.tsv \
    brief [file join .. shared spec brief.tsv] sim build/sim figs build/figs iref build/iref \
    out docs/datasheet.md plots "" pictures "" plot 1 need all unmet "" altlib build/altlib]
if {[llength $argv] % 2} {die "usage: $usage"}
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $o $k]} {die "unknown option -$k; usage: $usage"}
    dict set o $k $v
}
if {[dict get $o unmet] ne "" && ![file readable [dict get $o unmet]]} {die "parameter -unmet=[dict get $o unmet]: cannot read the file (tclsh flow/unmet.tcl print -out FILE writes it)"}
if {[dict get $o plot] ni {0 1}} {die "parameter -plot=[dict get $o plot] out of range: legal 0 or 1"}
foreach g [dict get $o need] {
    if {$g ni {all iref ladder none}} {die "parameter -need='[dict get $o need]' out of range: legal all, iref, ladder, none (a list)"}
}
if {"all" in [dict get $o need]} {dict set o need {iref ladder}}
if {[dict get $o plots] eq ""} {dict set o plots [file join [file dirname [dict get $o out]] plots]}
if {[dict get $o pictures] eq ""} {dict set o pictures [file dirname [dict get $o out]]}
# a missing tool is a failure, never a quieter datasheet
if {[dict get $o plot] && [auto_execok gnuplot] eq ""} {
    die "gnuplot not on PATH: the plots need it (`make setup` installs Debian's gnuplot-nox; -plot 0 writes the text without plots)"
}
cd $root
dict with o {}
# the sign-off model library and the kit's others (flow/simlib.tcl; spec/modellib.tsv)
source [file join $root flow simlib.tcl]
if {[catch {::sim::signoff_lib} signoff]} {die $signoff}
set otherlibs [lsearch -all -inline -not -exact [::sim::libs] $signoff]
set plotdir $plots
set doplot $plot
# figure errors that decide the exit status (needed group skipped, or any plot failed)
set figerr {}
proc figerror {group msg} {
    global need figerr
    if {$group eq "" || $group in $need} {lappend figerr $msg}
}
set tmpdir [file join build datasheet [pid]]
file delete -force $tmpdir
file mkdir $tmpdir

# ---- inputs
proc read_tsv {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set rows {}
    foreach l [split $t \n] {
        if {[string trim $l] eq "" || [string match #* $l]} continue
        lappend rows [split $l \t]
    }
    return $rows
}
if {![file readable $spec]} {die "spec table not found: $spec"}
set specrows {}
set hdr {}
foreach r [read_tsv $spec] {
    if {![llength $hdr]} {set hdr $r; continue}
    if {[llength $r] < 7} {die "$spec: row '[join $r { }]' has [llength $r] columns, expected [llength $hdr]"}
    lappend specrows [dict create id [lindex $r 0] min [lindex $r 1] max [lindex $r 2] unit [lindex $r 3] \
        kind [lindex $r 4] cover [lindex $r 5] cond [lindex $r 6]]
}
set bparam {}
set blim {}
if {[file readable $brief]} {
    set bh {}
    foreach r [read_tsv $brief] {
        if {![llength $bh]} {set bh $r; continue}
        set i [lsearch $bh parameter]
        if {$i >= 0} {dict set bparam [lindex $r 0] [lindex $r $i]}
        set i [lsearch $bh min]; set j [lsearch $bh max]
        if {$i >= 0 && $j >= 0} {dict set blim [lindex $r 0] [list [lindex $r $i] [lindex $r $j]]}
    }
}
# report rows: id condition brief limit measured margin unit view result note
set reprows {}
set report_missing 0
if {![file exists $report]} {
    set report_missing 1
} else {
    set rh {}
    foreach r [read_tsv $report] {
        if {![llength $rh]} {
            set rh $r
            if {[lrange $rh 0 8] ne {id condition brief limit measured margin unit view result}} {
                die "$report: header '[join $rh { }]' is not the checker's (id condition brief limit measured margin unit view result note)"
            }
            continue
        }
        if {[llength $r] < 9} {die "$report: row '[join $r { }]' has [llength $r] columns, expected 10"}
        lappend reprows $r
    }
}
proc fmt {x} {
    if {![string is double -strict $x]} {return $x}
    if {$x == 0} {return 0}
    return [format %.4g $x]
}
proc limit_text {min max} {
    if {$min eq "-"} {return "<= [fmt $max]"}
    if {$max eq "-"} {return ">= [fmt $min]"}
    return "[fmt $min]..[fmt $max]"
}

# ---- markdown
set md {}
proc p {args} {global md; append md [join $args ""] \n}
p "# SKY130 bias kit: nanoamp reference with trimmed PTAT ladder distributor - datasheet"
p ""
p "Generated by `tclsh flow/datasheet.tcl` (`make datasheet`) from `$report`, the DATA files under"
p "`$sim` and `$figs`, and the xschem symbols; do not edit by hand. Numbers are what the benches measured"
p "at the time of generation; a row without a measurement says **not measured**."
if {![catch {exec git -C $root rev-parse --short HEAD} head]} {
    set dirty {}
    catch {set dirty [exec git -C $root status --porcelain --untracked-files=no -- blocks kit flow spec]}
    set dirty [lmap l [split $dirty \n] {if {[string trim $l] eq ""} continue; lindex $l end}]
    p "Sources at commit `$head`[expr {[llength $dirty] ? "; files changed but not committed at generation: [join $dirty {, }]" : ""}]."
}
p ""
p "## Description"
p ""
p "A 1.8 V SKY130 bias block for nanoamp analog circuits. A beta-multiplier PTAT core (K = 8, res_xhigh_po R1)"
p "with a CTAT (pnp V_BE / R2) share summed in gives I_REF of about 10 nA with a flat I/T law, and a pure PTAT"
p "copy I_PTAT feeds the distributor: two matched eight-tap res_xhigh_po ladders per spacing whose tap nfets"
p "deliver currents in ratios of 2^(1/N) per step (N = 1, 2, 3), with a 5-bit thermometer trim DAC on the ladder"
p "current held in a latch bank. Only primitive devices drawn by the kit's Magic generators; no ideal element"
p "inside the block. The top cell `bias_top` connects reference (I_PTAT into the ladder input), latch bank\n(trim code) and one ladder pair, with VDD-VSS decoupling; its outputs are the 16 tap currents."
p ""

# ---- pins
set pindesc {
    VDD "supply, 1.62..1.98 V"
    VSS "ground"
    IREF "output: I_REF sourced out of the pin (cascoded pfet), keep at 0.2..1.2 V"
    IPTAT "output: PTAT current sourced out of the pin, for the ladder current"
    IIN "input: PTAT ladder current, sourced into the pin (from the reference's IPTAT)"
    WE "input: latch write enable (high = transparent)"
}
proc pin_desc {p} {
    global pindesc
    if {[dict exists $pindesc $p]} {return [dict get $pindesc $p]}
    if {[regexp {^D([0-9])$} $p -> k]} {return "input: trim code bit $k (D4 = MSB)"}
    if {[regexp {^A([0-9])$} $p -> k]} {return "output: ladder A tap $k current, sunk into the pin (nfet, cascoded)"}
    if {[regexp {^B([0-9])$} $p -> k]} {return "output: ladder B tap $k current, sunk into the pin (nfet, cascoded)"}
    if {[regexp {^Q([0-9])$} $p -> k]} {return "output: latched bit $k"}
    if {[regexp {^QB([0-9])$} $p -> k]} {return "output: latched bit $k, inverted"}
    return ""
}
p "## Pins"
p ""
foreach {name spicef symf} $::mksym::table {
    set have_sym [file readable $symf]
    if {[catch {::mksym::subckt_pins $spicef $name} pins]} {
        if {$have_sym} {
            set pins [::mksym::sym_pins $symf]
            p "### `$name` (symbol `$symf`; netlist $spicef missing, pins from the symbol)"
        } else {
            p "### `$name`"
            p ""
            p "Not available: $pins; no symbol `$symf`."
            p ""
            continue
        }
    } else {
        p "### `$name` (`$spicef`, symbol `$symf`[expr {$have_sym ? "" : " - not generated yet"}])"
        if {$have_sym && [::mksym::sym_pins $symf] ne $pins} {
            p ""
            p "**Symbol out of step**: `$symf` pins differ from the .subckt (run `tclsh flow/mksym.tcl -all 1`)."
        }
    }
    p ""
    p "`.subckt $name [join $pins { }]`"
    p ""
    # compress buses: A0..A7 etc. in one row
    set rows {}
    set seen {}
    foreach pn $pins {
        if {[regexp {^([A-Z]+)([0-9]+)$} $pn -> base k] && $base ni {VDD VSS}} {
            set grp [lsearch -all -inline -regexp $pins "^${base}\[0-9\]+\$"]
            if {[llength $grp] > 1} {
                if {$base in $seen} continue
                lappend seen $base
                set d [regsub { [0-9]+} [pin_desc [lindex $grp 0]] " <k>"]
                set d [regsub {bit <k> \(D4 = MSB\)} $d {bits (D4 = MSB)}]
                lappend rows [list "[lindex $grp 0]..[lindex $grp end]" $d]
                continue
            }
        }
        lappend rows [list $pn [pin_desc $pn]]
    }
    p "| pin | function |"
    p "|---|---|"
    foreach r $rows {p "| [lindex $r 0] | [lindex $r 1] |"}
    p ""
}

# ---- spec table
p "## Specification: measured against the project limits"
p ""
if {$report_missing} {
    p "No checker report: `$report` is missing (run `make spec`); every row below is not measured."
    p ""
}
p "Worst condition = the condition with the least margin to the limit (margin < 0: out of limit). Limits are"
p "`spec/spec.tsv` (fixed); the brief's figure is shown beside it. n = conditions measured."
p ""
set nfail 0; set nnm 0; set npass 0
foreach view {sch pex} {
    p "### View `$view` ([expr {$view eq "sch" ? "schematic netlist" : "extracted layout netlist"}])"
    p ""
    p "| id | parameter | brief | limit | unit | worst condition | measured | margin | n | result |"
    p "|---|---|---|---|---|---|---|---|---|---|"
    foreach s $specrows {
        set id [dict get $s id]
        set par [expr {[dict exists $bparam $id] ? [dict get $bparam $id] : [dict get $s cond]}]
        set lim [limit_text [dict get $s min] [dict get $s max]]
        set bl [expr {[dict exists $blim $id] ? [limit_text {*}[dict get $blim $id]] : "-"}]
        set rows [lsearch -all -inline -index 0 -exact $reprows $id]
        set rows [lsearch -all -inline -index 7 -exact $rows $view]
        # the checker's "not measured" row (condition -, -require measured) carries the unmet item, if any
        set nm [lsearch -inline -index 1 -exact $rows -]
        set rows [lsearch -all -inline -not -index 1 -exact $rows -]
        if {![llength $rows]} {
            set why [expr {$nm ne "" && [regexp {unmet (\S+)} [lindex $nm 9] -> it] ? "not measured (unmet list: $it)" : "not measured"}]
            p "| $id | $par | $bl | $lim | [dict get $s unit] | - | not measured | - | 0 | $why |"
            incr nnm
            continue
        }
        set worst {}; set wm Inf; set res PASS; set notes {}
        foreach r $rows {
            lassign $r - cond - - meas margin - - result note
            if {$result ne "PASS"} {set res FAIL}
            if {$note ne ""} {lappend notes "$cond: $note"}
            if {![string is double -strict $margin]} {
                if {$result ne "PASS" && $wm ne "-"} {set worst $r; set wm "-"}
                continue
            }
            if {$wm ne "-" && $margin < $wm} {set worst $r; set wm $margin}
        }
        set n [llength [lsearch -all -not -index 1 -exact $rows coverage]]
        lassign $worst - wc - - wv wmg
        set rtext [expr {$res eq "PASS" ? "PASS" : "**FAIL**"}]
        if {[llength $notes]} {append rtext " ([join $notes {; }])"}
        p "| $id | $par | $bl | $lim | [dict get $s unit] | $wc | [fmt $wv] | [fmt $wmg] | $n | $rtext |"
        if {$res eq "PASS"} {incr npass} else {incr nfail}
    }
    p ""
}
p "Summary: $npass row/view PASS, $nfail FAIL, $nnm not measured (of [expr {2 * [llength $specrows]}] rows x views)."
p ""
# the unmet list (flow/unmet.tcl print), as the run that wrote this datasheet printed it
if {[dict get $o unmet] ne ""} {
    p "### The unmet list"
    p ""
    p "What is not met yet (spec/unmet.tsv; README \"The unmet list\"); no release while it holds a line:"
    p ""
    p "```"
    set fh [open [dict get $o unmet]]; p [string trimright [read $fh]]; close $fh
    p "```"
    p ""
}

# per-condition detail of the failing rows
set failrows [lsearch -all -inline -not -index 1 -exact [lsearch -all -inline -index 8 -exact $reprows FAIL] -]
if {[llength $failrows]} {
    p "Failing conditions:"
    p ""
    p "| id | condition | view | measured | limit | margin | note |"
    p "|---|---|---|---|---|---|---|"
    foreach r $failrows {
        lassign $r id cond - lim meas margin - view - note
        p "| $id | $cond | $view | [fmt $meas] | $lim | [fmt $margin] | $note |"
    }
    p ""
}

# ---- model library (issue 15): the sign-off library, and the other library's Monte Carlo figures beside the
# signed-off ones (informative: `make altlib` writes them as <bench>.<view>.mc.<lib>.tsv under -altlib, never as
# .meas, so the checker and the unmet list never see them)
proc meas_files {dir {pat *.meas}} {
    set out [glob -nocomplain -types f -directory $dir $pat]
    foreach d [glob -nocomplain -types d -directory $dir *] {lappend out {*}[meas_files $d $pat]}
    return $out
}
# figure lines of a Monte Carlo file (.mc.meas or an informative .mc.<lib>.tsv): dict {id cond view} ->
# {value dies seed corner lib file}; the first line "# mc dies=N seed=S corner=C ?lib=L ...?" is required.
# Each file is read once (the table asks every file for each of its rows).
proc mc_figures {f} {
    global mc_read
    if {[info exists mc_read($f)]} {return $mc_read($f)}
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set h [lindex $lines 0]
    if {![regexp {^#\s*mc\s+dies=(\d+)\s+seed=(\d+)\s+corner=(\S+)(?:\s+lib=(\S+))?} $h -> dies seed corner lib]} {
        error "first line '$h' is not '# mc dies=N seed=S corner=C'"
    }
    set out {}
    foreach l [lrange $lines 1 end] {
        if {[string trim $l] eq "" || [string match #* $l]} continue
        set c [split $l \t]
        if {[llength $c] != 4 || ![string is double -strict [lindex $c 2]]} {error "line '$l' is not id<TAB>condition<TAB>value<TAB>view"}
        lassign $c id cond val view
        dict set out [list $id $cond $view] [dict create value $val dies $dies seed $seed corner $corner lib $lib file $f]
    }
    return [set mc_read($f) $out]
}
# the figure of key {id cond view} over FILES: the run with the most dies (then the newest file);
# returns {} (none), or the figure dict; unreadable files go to the list named by badvar
proc mc_pick {files key badvar} {
    upvar $badvar bad
    set best {}
    foreach f $files {
        if {[catch {mc_figures $f} figs]} {
            if {[lsearch -exact -index 0 $bad $f] < 0} {lappend bad [list $f $figs]}
            continue
        }
        if {![dict exists $figs $key]} continue
        set c [dict get $figs $key]
        dict set c mtime [file mtime $f]
        if {![llength $best] || [dict get $c dies] > [dict get $best dies]
            || ([dict get $c dies] == [dict get $best dies] && [dict get $c mtime] > [dict get $best mtime])} {set best $c}
    }
    return $best
}
p "## Model library"
p ""
p "Every row above is simulated with one sign-off model library: **`$signoff`** (`libs.tech/$signoff`; the line"
p "`signoff<TAB>$signoff` of `spec/modellib.tsv`; docs/hand-analysis.md \"Model library\"). The kit's other"
p "library[expr {[llength $otherlibs] > 1 ? "s" : ""}]: [join [lmap l $otherlibs {string cat "`" $l "` (`libs.tech/" $l "`)"}] {, }]."
p ""
p "The other library's Monte Carlo figures below are **informative, not signed off** (they never reach the spec check"
p "or the unmet list); a figure differs from its signed-off one only by the library (same bench, corner tt_27_1v80, seed, dies)."
p ""
set unitof {}
foreach s $specrows {dict set unitof [dict get $s id] [dict get $s unit]}
set so_files [lsort [meas_files $sim *.mc.meas]]
set alt_files {}
foreach l $otherlibs {dict set alt_files $l [lsort [meas_files $altlib *.mc.$l.tsv]]}
set bad {}
# {id condition view the target that measures the signed-off figure}
set mlrows {
    {iref_mc mc sch iref} {iref_mc mc pex iref}
    {ratio_mc_untrimmed n1:mc sch ladder} {ratio_mc_untrimmed n2:mc sch ladder} {ratio_mc_untrimmed n3:mc sch ladder}
    {ratio_mc_trimmed n1:mc sch ladder} {ratio_mc_trimmed n2:mc sch ladder} {ratio_mc_trimmed n3:mc sch ladder}
}
set hd "| figure | condition | view | unit | signed off ($signoff) | dies | seed |"
set sep "|---|---|---|---|---|---|---|"
foreach l $otherlibs {append hd " $l (informative) | dies | seed | $l / $signoff |"; append sep "---|---|---|---|"}
p $hd
p $sep
set alt_nm 0
foreach r $mlrows {
    lassign $r id cond view target
    set key [list $id $cond $view]
    set so [mc_pick $so_files $key bad]
    set cells [list $id $cond $view [expr {[dict exists $unitof $id] ? [dict get $unitof $id] : "-"}]]
    if {[llength $so]} {
        lappend cells "**[fmt [dict get $so value]]**" [dict get $so dies] [dict get $so seed]
    } else {
        lappend cells "not measured (make $target)" - -
    }
    foreach l $otherlibs {
        set a [mc_pick [dict get $alt_files $l] $key bad]
        if {![llength $a]} {
            lappend cells "not measured (make altlib)" - - -
            incr alt_nm
            continue
        }
        lappend cells [fmt [dict get $a value]] [dict get $a dies] [dict get $a seed]
        if {![llength $so]} {lappend cells -; continue}
        set diff {}
        foreach k {dies seed corner} {
            if {[dict get $a $k] ne [dict get $so $k]} {lappend diff "$k [dict get $a $k] vs [dict get $so $k]"}
        }
        if {[dict get $a lib] ne $l} {lappend diff "file names lib=[dict get $a lib]"}
        set ratio -
        if {[dict get $so value] != 0} {set ratio [format %.3f [expr {double([dict get $a value]) / [dict get $so value]}]]}
        if {[llength $diff]} {append ratio " (not comparable: [join $diff {, }])"}
        lappend cells $ratio
    }
    p "| [join $cells { | }] |"
}
p ""
if {[llength $bad]} {
    p "Unreadable Monte Carlo file(s), not used: [join [lmap b $bad {string cat "`" [lindex $b 0] "` (" [lindex $b 1] ")"}] {; }]."
    p ""
}
p "Signed-off figures from the `*.mc.meas` files under `$sim`; the other library's from `*.mc.<lib>.tsv` under `$altlib`"
p "(`make altlib`); a figure measured more than once: the run with the most dies."
p ""
set mlf [file join $altlib modellib modellib.tsv]
p "### The two libraries measured side by side (flow/modellib.tcl)"
p ""
if {![file readable $mlf]} {
    p "not measured (make altlib): `$mlf` missing."
} else {
    # lib quantity point value unit -> one row per quantity and point, one column per library
    set mv {}; set mkeys {}; set mlibs {}; set mbad 0
    foreach r [read_tsv $mlf] {
        if {[lindex $r 0] eq "lib"} continue
        if {[llength $r] < 5} {incr mbad; continue}
        lassign $r lib q pt v u
        set k [list $q $pt $u]
        if {$k ni $mkeys} {lappend mkeys $k}
        if {$lib ni $mlibs} {lappend mlibs $lib}
        dict set mv $k $lib $v
    }
    # the sign-off library first, then the kit's order, then anything else the file names
    set cols [lsearch -all -inline -exact $mlibs $signoff]
    foreach l [concat $otherlibs $mlibs] {if {$l in $mlibs && $l ni $cols} {lappend cols $l}}
    if {![llength $mkeys]} {
        p "not measured (make altlib): `$mlf` holds no line `lib quantity point value unit`."
    } else {
        p "From `$mlf` ([clock format [file mtime $mlf] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)[expr {$mbad ? "; $mbad malformed line(s) left out" : ""}]:"
        p ""
        p "| quantity | point | unit | [join [lmap l $cols {expr {$l eq $signoff ? "$l (sign-off)" : $l}}] { | }] |"
        p "|---|---|---|[string repeat ---| [llength $cols]]"
        foreach k $mkeys {
            lassign $k q pt u
            p "| $q | $pt | $u | [join [lmap l $cols {expr {[dict exists $mv $k $l] ? [dict get $mv $k $l] : "-"}}] { | }] |"
        }
    }
}
p ""
p "Reproduce:"
p ""
p "    make iref ladder altlib && make datasheet   # the signed-off and the informative Monte Carlo runs, the library comparison"
p ""

set figgroup iref
set figlog {}
proc missing {name files} {
    global md figlog
    set m {}
    foreach f $files {if {![file readable $f]} {lappend m $f}}
    if {[llength $m]} {
        p "**$name: skipped**, missing input: [join [lmap f $m {string cat "`" $f "`"}] {, }]"
        p ""
        lappend figlog "skipped $name: missing [join $m { }]"
        figerror $::figgroup "$name: missing [join $m { }]"
    } else {
        p "Data: [join [lmap f $files {string cat "`" $f "` (" [clock format [file mtime $f] -format {%Y-%m-%d %H:%M} -gmt 1] " UTC)"}] {, }]."
        p ""
    }
    return [llength $m]
}
# DATA file rows (name condition value) -> dict cond -> name -> value
proc data_dict {file} {
    set d {}
    foreach r [read_tsv $file] {
        lassign $r nm cond val
        dict set d $cond $nm $val
    }
    return $d
}
# run flow/plot.tcl; returns 1 if the PNG was written
proc plot {png args} {
    global doplot md figlog plotdir root
    set out [file join $plotdir $png]
    if {!$doplot} {
        p "(not drawn: -plot 0)"; p ""
        lappend figlog "not drawn $png (-plot 0)"
        return 0
    }
    if {[catch {exec tclsh [file join $root flow plot.tcl] -out $out {*}$args} err]} {
        p "**$png: plot failed**: [string map {\n " "} $err]"; p ""
        lappend figlog "plot failed $png: $err"
        figerror "" "$png: plot failed: $err"
        return 0
    }
    p "!\[$png\]([relpath $out])"
    p ""
    lappend figlog "wrote $out"
    return 1
}
# path of F relative to the directory of the markdown file (absolute when not below it)
proc relpath {f} {
    set base [file normalize [file dirname $::out]]
    set f [file normalize $f]
    if {[string first $base/ $f] == 0} {return [string range $f [expr {[string length $base] + 1}] end]}
    return $f
}
proc wcols {file rows} {
    set fh [open $file w]
    foreach r $rows {puts $fh [join $r " "]}
    close $fh
}
proc cmd {text} {p "Reproduce:"; p ""; p "    $text"; p ""}

# ---- the current reference (issue 4): its rows on both views, its own figures, layout and area
p "## Current reference `iref` (issue 4)"
p ""
p "The reference's spec rows on the schematic (`sch`) and the extracted R+C layout (`pex`): worst condition"
p "(least margin) and its value. The project limit is `spec/spec.tsv`; the brief's figure beside it."
p "Margin = distance to the nearer project limit in the row's unit (negative: out of limit)."
p ""
set irefrows {iref_typ iref_process iref_mc iref_drift iref_line startup}
p "| id | parameter | brief | limit | unit | sch worst condition | sch measured | sch margin | pex worst condition | pex measured | pex margin | result |"
p "|---|---|---|---|---|---|---|---|---|---|---|---|"
proc worst_of {id view} {
    # {cond value margin n result} of the least-margin condition, or {} when not measured
    global reprows
    set rows [lsearch -all -inline -index 7 -exact [lsearch -all -inline -index 0 -exact $reprows $id] $view]
    if {![llength $rows]} {return {}}
    set worst {}; set wm Inf; set res PASS
    foreach r $rows {
        lassign $r - cond - - meas margin - - result
        if {$result ne "PASS"} {set res FAIL}
        if {![string is double -strict $margin]} {
            if {$result ne "PASS" && $wm ne "-"} {set worst $r; set wm "-"}
            continue
        }
        if {$wm ne "-" && $margin < $wm} {set worst $r; set wm $margin}
    }
    set n [llength [lsearch -all -not -index 1 -exact $rows coverage]]
    list [lindex $worst 1] [lindex $worst 4] [lindex $worst 5] $n $res
}
set iref_nm {}
foreach id $irefrows {
    set s [lsearch -inline -index 0 -exact [lmap x $specrows {list [dict get $x id] $x}] $id]
    if {![llength $s]} {p "| $id | not in spec/spec.tsv | | | | | | | | | | |"; continue}
    set s [lindex $s 1]
    set par [expr {[dict exists $bparam $id] ? [dict get $bparam $id] : [dict get $s cond]}]
    set lim [limit_text [dict get $s min] [dict get $s max]]
    set bl [expr {[dict exists $blim $id] ? [limit_text {*}[dict get $blim $id]] : "-"}]
    set cells {}; set res {}
    foreach view {sch pex} {
        set w [worst_of $id $view]
        if {![llength $w]} {
            lappend cells - "not measured" -
            lappend res "$view not measured"; lappend iref_nm "$id/$view"
            continue
        }
        lassign $w wc wv wmg n r
        lappend cells "$wc (of $n)" [fmt $wv] [fmt $wmg]
        lappend res [expr {$r eq "PASS" ? "$view PASS" : "$view **FAIL**"}]
    }
    p "| $id | $par | $bl | $lim | [dict get $s unit] | [join $cells { | }] | [join $res {, }] |"
}
p ""
if {[llength $iref_nm]} {
    p "Not measured: [join $iref_nm {, }]."
    p ""
}
# the reference alone (bench_op DATA over its corner set): informative, the spec's idd rows are the whole block's
p "The reference alone, from `bench_op` (every corner it ran; informative - the spec's `idd_typ` / `idd_max`"
p "rows are for the whole block and come from `bias_top`):"
p ""
p "| view | corners | I_REF tt 27 C 1.80 V | I_REF min .. max (corner) | I_PTAT tt | supply current tt | supply current max (corner) |"
p "|---|---|---|---|---|---|---|"
foreach view {sch pex} {
    set f [file join $sim bench_op.$view.data.tsv]
    if {![file readable $f]} {p "| $view | not measured (`$f` missing) | | | | | |"; continue}
    set d [data_dict $f]
    set conds [dict keys $d]
    set get {{c nm} {upvar d d; expr {[dict exists $d $c $nm] ? [dict get $d $c $nm] : "-"}}}
    set ir [lsort -real -index 1 [lmap c $conds {if {![dict exists $d $c iref]} continue; list $c [dict get $d $c iref]}]]
    set id [lsort -real -index 1 [lmap c $conds {if {![dict exists $d $c idd]} continue; list $c [dict get $d $c idd]}]]
    set cells [list $view [llength $conds] "[fmt [apply $get tt_27_1v80 iref]] nA"]
    if {[llength $ir]} {
        lappend cells "[fmt [lindex $ir 0 1]] ([lindex $ir 0 0]) .. [fmt [lindex $ir end 1]] ([lindex $ir end 0]) nA"
    } else {lappend cells -}
    lappend cells "[fmt [apply $get tt_27_1v80 iptat]] nA" "[fmt [apply $get tt_27_1v80 idd]] nA"
    if {[llength $id]} {lappend cells "[fmt [lindex $id end 1]] nA ([lindex $id end 0])"} else {lappend cells -}
    p "| [join $cells { | }] |"
}
p ""
cmd "NPROC=2 make iref && make spec   # every row above: layout sign-off, full corner sets and the 200-die MC on both views"

# area and layout picture
p "### Layout and area"
p ""
set af [file join $iref iref_area.data]
if {[file readable $af]} {
    set fh [open $af]; set al [split [string trim [read $fh]] \n]; close $fh
    set a [lindex [split [lindex $al 0] \t] 2]
    set bb [string trim [string trimleft [lindex $al 1] #]]
    p "Reference alone: **[format %.4f $a] mm2** ($bb, layout bounding box, guard rings included; `$af`)."
    p "The spec's `area` row (<= 0.04 mm2) is for the whole bias block (`bias_top`), which contains this cell."
} else {
    p "**Area: not measured**, `$af` missing."
    lappend figlog "skipped iref area: missing $af"
    figerror iref "iref area: missing $af"
}
p ""
set lsrc [file join $iref iref_layout.png]
set ldst [file join $pictures iref_layout.png]
if {[file readable $lsrc] && [file size $lsrc] > 1000} {
    file mkdir $pictures
    file copy -force $lsrc $ldst
    lappend figlog "copied $lsrc to $ldst"
    p "!\[iref layout\]([relpath $ldst])"
    p ""
    p "Picture from the layout of this run (`$lsrc`, [clock format [file mtime $lsrc] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)."
} else {
    p "**Layout picture: skipped**, `$lsrc` missing (written by the iref_layout suite)."
    lappend figlog "skipped iref layout picture: missing $lsrc"
    figerror iref "iref layout picture: missing $lsrc"
}
p ""
cmd "tclsh tests/run.tcl iref_layout && make datasheet   # layout, sign-off, area, picture (build/iref/)"
p "### Figures"
p ""
# 1. I_REF vs temperature per process corner
p "#### I_REF vs temperature, every process corner (1.80 V, schematic view)"
p ""
set f1 [file join $figs fig_iref_temp.sch.data.tsv]
if {![missing "I_REF vs temperature" [list $f1]]} {
    set d [data_dict $f1]
    set series {}
    foreach c [lsort [dict keys $d]] {
        set pts {}
        dict for {nm v} [dict get $d $c] {
            if {[regexp {^iref_T(-?[0-9.]+)$} $nm -> t]} {lappend pts [list $t $v]}
        }
        if {![llength $pts]} continue
        set pts [lsort -real -index 0 $pts]
        set df [file join $::tmpdir iref_temp_$c.dat]
        wcols $df $pts
        lappend series -series [list [regsub {_27_1v80$} $c ""] $df 1 2]
    }
    if {![llength $series]} {
        p "**I_REF vs temperature: skipped**, `$f1` has no iref_T<t> rows"; p ""
        lappend figlog "skipped I_REF vs temperature: no iref_T rows in $f1"
        figerror iref "I_REF vs temperature: no iref_T rows in $f1"
    } else {
        plot iref_temp.png -title "I_REF vs temperature" -xlabel "T (C)" -ylabel "I_REF (nA)" -style linespoints {*}$series
        # the spec's law: I_REF/T relative to its 27 C value (iref_drift)
        set series {}
        foreach c [lsort [dict keys $d]] {
            if {![dict exists $d $c iref_T27]} continue
            set q27 [expr {[dict get $d $c iref_T27] / 300.15}]
            set pts {}
            dict for {nm v} [dict get $d $c] {
                if {[regexp {^iref_T(-?[0-9.]+)$} $nm -> t]} {lappend pts [list $t [expr {100.0 * ($v / ($t + 273.15) / $q27 - 1)}]]}
            }
            set df [file join $::tmpdir drift_$c.dat]
            wcols $df [lsort -real -index 0 $pts]
            lappend series -series [list [regsub {_27_1v80$} $c ""] $df 1 2]
        }
        if {[llength $series]} {
            p "I_REF/T relative to its 27 C value (the `iref_drift` figure, limit +-2 %):"
            p ""
            plot iref_drift.png -title "I_REF/T vs its 27 C value" -xlabel "T (C)" -ylabel "deviation (%)" -style linespoints {*}$series
        }
    }
}
cmd "tclsh flow/corners.tcl -bench flow/figs/fig_iref_temp.spice -set short -out build/figs && make datasheet"

# 2. start-up waveform
p "#### Start-up: VDD ramp 0 -> supply in 1 us, all nodes from 0 V (schematic view)"
p ""
set sc {tt_27_1v80 ss_m40_1v62}
set f2 [lmap c $sc {file join $figs fig_iref_startup sch $c startup.txt}]
if {![missing "start-up waveform" $f2]} {
    set series {}
    foreach c $sc f $f2 {lappend series -series [list "I_REF $c" $f {($1*1e3)} 4]}
    # y range from the final currents (the uic start has a short capacitive spike of uA)
    set yr {}
    set fd [file join $figs fig_iref_startup.sch.data.tsv]
    if {[file readable $fd]} {
        set fin [lmap r [read_tsv $fd] {if {[lindex $r 0] ne "ifinal"} continue; lindex $r 2}]
        if {[llength $fin]} {set yr [list -yrange "-1:[format %.3g [expr {1.6 * [tcl::mathfunc::max {*}$fin]}]]"]}
    }
    plot startup.png -xrange 0:0.3 {*}$yr -title "I_REF start-up (1 us VDD ramp)" -xlabel "t (ms)" -ylabel "I_REF (nA)" {*}$series
}
cmd "tclsh flow/corners.tcl -bench flow/figs/fig_iref_startup.spice -set short -out build/figs && make datasheet"

# ---- corners and Monte Carlo
p "## Corners and Monte Carlo"
p ""
p "Corner names `<fet>\[-<res>\]_<temp>_<vdd>`: FET tt ss ff sf fs, resistor tt ll hh, -40/27/85 C, 1.62/1.80/1.98 V"
p "(135 in the full set). Conditions measured per view (from the report):"
p ""
foreach view {sch pex} {
    set cs [lsort -unique [lmap r [lsearch -all -inline -index 7 -exact $reprows $view] {regsub {^.*:} [lindex $r 1] ""}]]
    set cs [lsearch -all -inline -not -exact $cs coverage]
    p "- `$view`: [expr {[llength $cs] ? "[llength $cs] conditions: [join $cs {, }]" : "none"}]"
}
p ""
set mf [lsort [meas_files $sim]]
if {[llength $mf]} {
    p "Measurement files under `$sim` (written):"
    p ""
    foreach f $mf {p "- `[string range $f [expr {[string length $sim] + 1}] end]` ([clock format [file mtime $f] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)"}
    p ""
}
set mcs [lsort [glob -nocomplain -directory $sim *.mc.summary.tsv]]
set lsum [file join $sim ladder_mc_summary.tsv]
if {![llength $mcs] && ![file readable $lsum]} {
    p "Monte Carlo: no summary found (`$sim/*.mc.summary.tsv`, `$lsum` missing)."
} else {
    p "Monte Carlo runs (mismatch models tt_mm, die i runs `.option seed = seed + i`):"
    p ""
    p "| bench | corner | dies | first seed | values |"
    p "|---|---|---|---|---|"
    foreach f $mcs {
        set rows [read_tsv $f]
        set h [lindex $rows 0]
        if {[lrange $h 0 1] ne {name n}} {p "| [file tail $f] | malformed header | | | |"; continue}
        set names {}; set nd ""; set sd ""; set cn ""
        foreach r [lrange $rows 1 end] {
            lassign $r nm n mean sigma - - seed corner
            lappend names "$nm mean [fmt $mean] sigma [fmt $sigma]"
            set nd $n; set sd $seed; set cn $corner
        }
        p "| [regsub {\.mc\.summary\.tsv$} [file tail $f] ""] | $cn | $nd | $sd | [join $names {; }] |"
    }
    if {[file readable $lsum]} {
        set lt [file join $sim ladder_mc_dies.tsv]
        set nd "?"; set sd "?"
        if {[file readable $lt]} {
            set dies [lsort -unique [lmap r [lrange [read_tsv $lt] 1 end] {lindex $r 0}]]
            set seeds [lsort -integer -unique [lmap r [lrange [read_tsv $lt] 1 end] {lindex $r 1}]]
            set nd [llength $dies]; set sd [lindex $seeds 0]
        }
        set v {}
        foreach r [lrange [read_tsv $lsum] 1 end] {lappend v "[lindex $r 0] [lindex $r 1] 3sigma [fmt [lindex $r 5]] %"}
        p "| ladder bench_mc (mc_trim.tcl) | tt_27_1v80 | $nd | $sd | [join $v {; }] |"
    }
}
p ""

# ---- figures
p "## Figures"
p ""
p "The reference's figures (temperature, start-up) are in its section above."
p ""
set figgroup ladder
# 3.-5. ladder figures from the ladder's datasheet tables (blocks/ladder/post.tcl, blocks/ladder/mc_trim.tcl)
proc check_header {f want} {
    set h [lindex [read_tsv $f] 0]
    if {$h ne $want} {
        p "**[file tail $f]: skipped**, header `[join $h { }]` is not `[join $want { }]`"; p ""
        lappend ::figlog "skipped $f: header [join $h { }]"
        figerror $::figgroup "skipped $f: header [join $h { }]"
        return 0
    }
    return 1
}
set f3 [file join $sim ladder_taps.tsv]
p "### Tap currents vs tap, three spacings (typical corner, 27 C, code as in bench_drift)"
p ""
if {![missing "tap currents vs tap" [list $f3]] && [check_header $f3 {corner spacing ladder tap temp_C current_nA}]} {
    set rows [lrange [read_tsv $f3] 1 end]
    set conds [lsort -unique [lmap r $rows {lindex $r 0}]]
    set c [expr {"tt_27_1v80" in $conds ? "tt_27_1v80" : [lindex $conds 0]}]
    set series {}
    foreach N {1 2 3} {
        foreach l {a b} {
            set pts [lmap r $rows {
                lassign $r rc sp lad k t i
                if {$rc ne $c || $sp ne "n$N" || $lad ne $l || $t != 27} continue
                list $k [expr {abs($i)}]
            }]
            if {[llength $pts] != 8} continue
            set df [file join $::tmpdir taps_n$N$l.dat]
            wcols $df [lsort -integer -index 0 $pts]
            lappend series -series [list "N=$N [string toupper $l]" $df 1 2]
        }
    }
    if {![llength $series]} {
        p "**tap currents vs tap: skipped**, `$f3` has no complete set of 8 taps at $c, 27 C"; p ""
        lappend figlog "skipped tap currents: no complete tap set in $f3"
        figerror $::figgroup "skipped tap currents: no complete tap set in $f3"
    } else {
        p "Corner $c, 27 C."
        p ""
        plot taps.png -title "Tap current vs tap ($c, 27 C)" -xlabel "tap k" -ylabel "I (nA)" -logy 1 -style linespoints {*}$series
    }
}
cmd "tclsh blocks/ladder/gen_ladder_netlist.tcl && tclsh flow/corners.tcl -bench blocks/ladder/bench_drift.spice -set short -out build/sim && tclsh flow/corners.tcl -bench blocks/ladder/bench_trim.spice -set short -out build/sim && tclsh blocks/ladder/post.tcl -dir build/sim && make datasheet"

set f4 [file join $sim ladder_span.tsv]
p "### Ladder span vs trim code (N = 1 instance, relative to code 16, every corner run)"
p ""
if {![missing "span vs trim code" [list $f4]] && [check_header $f4 {corner code span_a_V span_b_V rel_a_pct rel_b_pct}]} {
    set rows [lrange [read_tsv $f4] 1 end]
    set series {}
    foreach c [lsort -unique [lmap r $rows {lindex $r 0}]] {
        set pts [lmap r $rows {if {[lindex $r 0] ne $c} continue; list [lindex $r 1] [lindex $r 4] [lindex $r 5]}]
        if {[llength $pts] != 32} continue
        set df [file join $::tmpdir span_$c.dat]
        wcols $df [lsort -integer -index 0 $pts]
        lappend series -series [list "$c A" $df 1 2] -series [list "$c B" $df 1 3]
        set p0 [lindex [lsort -integer -index 0 $pts] 0]; set p31 [lindex [lsort -integer -index 0 $pts] end]
        lappend spanlines [format "%s: code 0 %+.2f / %+.2f %%, code 31 %+.2f / %+.2f %% (A / B)" $c [lindex $p0 1] [lindex $p0 2] [lindex $p31 1] [lindex $p31 2]]
    }
    if {![llength $series]} {
        p "**span vs trim code: skipped**, `$f4` has no corner with all 32 codes"; p ""
        lappend figlog "skipped span vs code: no corner with 32 codes in $f4"
        figerror $::figgroup "skipped span vs code: no corner with 32 codes in $f4"
    } else {
        plot span.png -title "Ladder span vs trim code (relative to code 16)" -xlabel "trim code" -ylabel "span change (%)" -style linespoints {*}$series
        foreach l $spanlines {p "- $l"}
        p ""
    }
}
cmd "(bench_trim and post.tcl as above)"

p "### Adjacent tap-ratio error, Monte Carlo, before and after the per-die trim"
p ""
set f5 [file join $sim ladder_mc_dies.tsv]
if {![missing "ratio-error histograms" [list $f5]] && [check_header $f5 {die seed spacing ladder k code_trimmed err_untrimmed_pct err_trimmed_pct}]} {
    set rows [lrange [read_tsv $f5] 1 end]
    foreach N {1 2 3} {
        set sel [lsearch -all -inline -index 2 -exact $rows n$N]
        if {![llength $sel]} {
            p "**N = $N: skipped**, no n$N rows in `$f5`"; p ""
            lappend figlog "skipped histogram N=$N: no rows in $f5"
            figerror $::figgroup "skipped histogram N=$N: no rows in $f5"
            continue
        }
        set eu [lmap r $sel {lindex $r 6}]; set et [lmap r $sel {lindex $r 7}]
        set ndie [llength [lsort -unique [lmap r $sel {lindex $r 0}]]]
        set all [concat $eu $et]
        set lo [tcl::mathfunc::min {*}$all]; set hi [tcl::mathfunc::max {*}$all]
        set w [expr {max(($hi - $lo) / 30.0, 1e-3)}]
        set series {}
        foreach var {eu et} lab {"untrimmed (code 16)" "trimmed (per-die code)"} {
            set h {}
            for {set b 0} {$b <= 30} {incr b} {lappend h 0}
            foreach x [set $var] {set b [expr {int(($x - $lo) / $w)}]; if {$b > 30} {set b 30}; lset h $b [expr {[lindex $h $b] + 1}]}
            set pts {}
            for {set b 0} {$b <= 30} {incr b} {lappend pts [list [expr {$lo + ($b + 0.5) * $w}] [lindex $h $b]]}
            set df [file join $::tmpdir hist_n${N}_$var.dat]
            wcols $df $pts
            lappend series -series [list $lab $df 1 2]
        }
        p "N = $N: $ndie dies, [llength $eu] ratios per histogram."
        p ""
        plot ratio_hist_n$N.png -title "Adjacent ratio error, N = $N" -xlabel "error vs 2^(1/$N) (%)" -ylabel "count" -style boxes {*}$series
    }
}
cmd "tclsh blocks/ladder/mc_trim.tcl -n 200 -seed 1 -jobs 3 -out build/sim && make datasheet"

# ---- layout pictures
p "## Layout"
p ""
set lp [lsort [glob -nocomplain -directory $pictures *_layout.png]]
if {![llength $lp]} {
    p "No layout picture (`$pictures/*_layout.png`) yet."
} else {
    foreach f $lp {
        if {[file tail $f] eq "iref_layout.png"} {p "### iref"; p ""; p "In the reference's section above."; p ""; continue}
        p "### [regsub {_layout\.png$} [file tail $f] ""]"
        p ""
        p "!\[[file tail $f]\]([relpath $f])"
        p ""
    }
}
p ""
p "## Reproducing everything"
p ""
p "    make            # layouts, every bench over its corner set and Monte Carlo, spec check, this datasheet"
p "    make datasheet  # only this file and docs/plots/ from what is under build/"

# ---- write (temp name, then rename)
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts -nonewline $fh $md; close $fh
file rename -force $out.tmp $out
file delete -force $tmpdir
foreach l $figlog {puts "datasheet.tcl: $l"}
puts "datasheet.tcl: wrote $out ($npass PASS, $nfail FAIL, $nnm not measured)"
if {[llength $figerr]} {
    foreach e $figerr {puts stderr "datasheet.tcl: ERROR: figure not drawn: $e"}
    puts stderr "datasheet.tcl: [llength $figerr] needed figure(s) missing (needed groups: $need)"
    exit 1
}
