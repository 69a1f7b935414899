#!/usr/bin/env tclsh
# The unmet list (issue 14): one list of every figure not met and every part of the brief not built.
#
#   tclsh flow/unmet.tcl print   ?OPTIONS?   print the list (spec/unmet.tsv), one line per item, then "unmet: K"
#   tclsh flow/unmet.tcl judge   ?OPTIONS?   print it, then hold it against the measurements (rules below);
#                                            exit 1 when a rule is broken
#   tclsh flow/unmet.tcl release ?OPTIONS?   print it; exit 1 while it holds a line (make release)
#   tclsh flow/unmet.tcl set NAME            the corner set NAME of spec/coverage.tsv, comma-separated
#   tclsh flow/unmet.tcl record -from DIR -targets "T .." ?-since FILE? ?-clean 0|1? ?-record FILE?
#                                            fold the main job's measurements under DIR (only files newer
#                                            than FILE, the target's start stamp, when given) into the record
#                                            spec/measured.tsv (committed; see README "The unmet list")
# OPTIONS: -list FILE (spec/unmet.tsv) -spec FILE (spec/spec.tsv) -brief FILE (../shared/spec/brief.tsv)
#   -next FILE (../shared/spec/brief-next.tsv) -cover FILE (spec/coverage.tsv) -doc FILE (docs/hand-analysis.md)
#   -record FILE (spec/measured.tsv) -meas DIR|FILE (fresh measurements, repeatable; default none)
#   -results FILE (a test run's results.tsv, for the proofs of kind 3; default none)
#   -cells DIR|FILE (netlists whose .subckt names are the cells an item may name; repeatable;
#   default blocks build/ladder build/bias_top) -work DIR (build/unmet) -out FILE (also write the printed list)
#
# Items, one line each in the list: id<TAB>issue<TAB>proof<TAB>gap. Ids:
#   ROW/VIEW[/TAG]    kind 1 (a figure of spec row ROW on view sch|pex, spacing tag TAG, out of limit) or
#                     kind 2 (a row/view/tag the brief asks for, spec/coverage.tsv, not measured over its set)
#   cell:CELL/WHAT    kind 3: a cell or view not built or not signed off in CI; CELL a .subckt of the kit;
#                     proof = the CI case(s) suite/case (glob) whose PASS shows it is done
#   run:make          kind 3: the full `make` on a clean clone (done when the record says targets all, clean 1)
#   next:ROW          kind 4: a row of the next phase's brief (brief-next.tsv) not yet in the spec table
# Measurements: the record (the main job's figures, with bench, commit and Monte Carlo dies and seed) and
# the fresh .meas files given with -meas (a test run's own); a fresh figure replaces the recorded one of the
# same row, condition and view (a Monte Carlo figure only by one over at least as many dies).
# Rules (judge): every derived kind 1, 2, 4 item and run:make when not done must be on the list ("not on the
# list"); a listed item that is met fails until its line is removed ("met now"); a listed id that names no
# spec row, view, tag, cell or brief item fails ("names nothing"); a malformed list or record fails.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow simlib.tcl]

proc die {msg} {puts stderr "unmet.tcl: $msg"; exit 2}
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc writef {f d} {file mkdir [file dirname $f]; set fh [open $f.tmp w]; puts -nonewline $fh $d; close $fh; file rename -force $f.tmp $f}

set usage "tclsh flow/unmet.tcl print|judge|release ?-list F? ?-spec F? ?-brief F? ?-next F? ?-cover F? ?-doc F? ?-record F? ?-meas D ..? ?-results F? ?-cells D ..? ?-work D? ?-out F? | set NAME | record -from DIR -targets LIST ?-since FILE? ?-clean 0|1? ?-record F?"
if {![llength $argv]} {die "usage: $usage"}
set mode [lindex $argv 0]
set opt [dict create list $root/spec/unmet.tsv spec $root/spec/spec.tsv \
    brief [file normalize $root/../shared/spec/brief.tsv] next [file normalize $root/../shared/spec/brief-next.tsv] \
    cover $root/spec/coverage.tsv doc $root/docs/hand-analysis.md record $root/spec/measured.tsv \
    meas {} results "" cells {} work $root/build/unmet out "" from "" targets "" clean 0 since ""]

# ---- tab-separated table: '#' lines skipped, the first other line is the header (or, with lead, lines
# whose first field is LEAD are returned apart: {lead-rows rows})
proc table {file want {lead ""}} {
    if {![file readable $file]} {die "$file: cannot read the file"}
    set header {}; set rows {}; set leads {}; set n 0
    foreach line [split [readf $file] \n] {
        incr n
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$lead ne "" && [lindex $f 0] eq $lead} {lappend leads [list $n {*}[lrange $f 1 end]]; continue}
        if {$header eq ""} {
            foreach w $want {if {$w ni $f} {die "$file:$n: header lacks column '$w' (expected columns: [join $want { }])"}}
            set header $f; continue
        }
        if {[llength $f] != [llength $header]} {die "$file:$n: expected [llength $header] tab-separated columns ([join $header { }]), got [llength $f]"}
        set d [dict create _line $n]
        foreach h $header v $f {dict set d $h [string trim $v]}
        lappend rows $d
    }
    if {$header eq ""} {die "$file: no header line (expected columns: [join $want { }])"}
    if {$lead ne ""} {return [list $leads $rows]}
    return $rows
}

# ---- corner sets of the coverage table
proc load_cover {file} {
    global sets cover
    lassign [table $file {id views tags set} set] leads rows
    set sets [dict create full [join [::sim::full_set] ,]]
    foreach l $leads {
        lassign $l n name corners
        if {$name eq "" || $corners eq ""} {die "$file:$n: a set line is: set<TAB>NAME<TAB>corner,corner,.."}
        foreach c [split $corners ,] {if {[catch {::sim::parse_corner $c} e]} {die "$file:$n: set $name: $e"}}
        dict set sets $name $corners
    }
    set cover [dict create]
    foreach r $rows {
        set s [dict get $r set]
        if {$s ni [list {*}[dict keys $sets] mc200 range layout]} {die "$file:[dict get $r _line]: set '$s' of '[dict get $r id]' is not a set of the file nor mc200, range, layout"}
        foreach v [split [dict get $r views] ,] {if {$v ni {sch pex}} {die "$file:[dict get $r _line]: view '$v' of '[dict get $r id]' is not sch or pex"}}
        dict set cover [dict get $r id] $r
    }
}

if {$mode eq "set"} {
    if {[llength $argv] != 2} {die "usage: tclsh flow/unmet.tcl set NAME"}
    load_cover [dict get $opt cover]
    set name [lindex $argv 1]
    if {![dict exists $sets $name]} {die "parameter set=$name out of range: legal [join [dict keys $sets] {, }]"}
    puts [dict get $sets $name]
    exit 0
}
if {$mode ni {print judge release record}} {die "unknown mode '$mode'; usage: $usage"}
set rest [lrange $argv 1 end]
if {[llength $rest] % 2} {die "usage: $usage"}
foreach {k v} $rest {
    set k [string trimleft $k -]
    if {![dict exists $opt $k]} {die "unknown option -$k; usage: $usage"}
    if {$k in {meas cells}} {dict lappend opt $k $v} else {dict set opt $k $v}
}
if {![llength [dict get $opt cells]]} {dict set opt cells [list $root/blocks $root/build/ladder $root/build/bias_top]}

# ---- measurement files: {id cond value view source dies seed}
proc meas_files {paths} {
    set files {}
    foreach m $paths {
        if {[file isdirectory $m]} {
            lappend files {*}[lsort [split [string trim [exec find $m -name *.meas -type f]] \n]]
        } elseif {[file isfile $m]} {lappend files $m} else {die "measurement path not found: $m"}
    }
    return [lsearch -all -inline -not -exact $files ""]
}
proc read_meas {f {src ""}} {
    if {$src eq ""} {set src [file tail $f]}
    set out {}; set dies 0; set seed -; set n 0
    foreach line [split [readf $f] \n] {
        incr n
        if {[regexp {^#\s*mc\s+dies=(\d+)\s+seed=(\S+)} $line -> dies seed]} continue
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fl [split [string trimright $line \r] \t]
        if {[llength $fl] != 4} {die "$f:$n: expected 4 tab-separated fields (id condition value view), got [llength $fl]"}
        lassign $fl id cond val view
        set mc [string match *.mc.meas $f]
        lappend out [list $id $cond $val $view $src [expr {$mc ? $dies : "-"}] [expr {$mc ? $seed : "-"}]]
    }
    return $out
}
# the commit of the checkout that holds DIR (the one whose make wrote the figures), +changes when it has
# uncommitted changes to tracked files
proc git_commit {dir} {
    if {[catch {exec git -C $dir rev-parse --short HEAD} c]} {return unknown}
    if {![catch {exec git -C $dir status --porcelain --untracked-files=no} s] && [string trim $s] ne ""} {append c +changes}
    return $c
}

# ---- record mode: fold DIR's .meas files into the record
if {$mode eq "record"} {
    set from [dict get $opt from]
    if {$from eq "" || ![file isdirectory $from]} {die "parameter -from='$from' out of range: legal a directory of .meas files (build/sim after make)"}
    set targets [dict get $opt targets]
    set legal {kit demo iref latch ladder top faults all}
    if {![llength $targets]} {die "parameter -targets is empty: legal one or more of [join $legal {, }]"}
    foreach t $targets {if {$t ni $legal} {die "parameter -targets=$t out of range: legal [join $legal {, }]"}}
    if {[dict get $opt clean] ni {0 1}} {die "parameter -clean=[dict get $opt clean] out of range: legal 0 or 1"}
    set rf [dict get $opt record]
    set old {}; set oldt {}
    if {[file exists $rf]} {
        set old [table $rf {id condition value view source dies seed commit}]
        regexp -line {^# targets: (.*)$} [readf $rf] -> oldt
    }
    set new {}; set srcs {}
    set commit [git_commit $from]
    set since [dict get $opt since]
    if {$since ne "" && ![file exists $since]} {die "parameter -since=$since: no such stamp file (the target's start)"}
    foreach f [meas_files [list $from]] {
        if {$since ne "" && [file mtime $f] < [file mtime $since]} continue
        # the source: the file's path under DIR (build/sim/ladder/bench_line.sch.meas is not the reference's)
        set rel [string range [file normalize $f] [string length [file normalize $from]/] end]
        foreach m [read_meas $f $rel] {
            lassign $m id cond val view src dies seed
            lappend new [list $id $cond $val $view $src $dies $seed $commit]
            dict set srcs $src 1
        }
    }
    if {![llength $new]} {die "no measurement under $from[expr {$since ne "" ? " newer than $since" : ""}]: nothing to record"}
    # a bench file measured now replaces every line it gave before
    set keep {}
    foreach r $old {
        if {[dict exists $srcs [dict get $r source]]} continue
        lappend keep [lmap k {id condition value view source dies seed commit} {dict get $r $k}]
    }
    set all [lsort -index 0 [lsort -dictionary -index 1 [concat $keep $new]]]
    set tg [lsort -unique [concat $oldt $targets]]
    if {"all" in $targets} {set tg all}
    set txt "# The main job's measurements (make), folded in by `tclsh flow/unmet.tcl record` (Makefile target record).\n"
    append txt "# flow/unmet.tcl reads it beside a test run's own figures to derive the unmet list. Do not edit by hand.\n"
    set fromtxt [expr {[string first $root/ [file normalize $from]] == 0 ? [string range [file normalize $from] [string length $root/] end] : [file tail $from]}]
    append txt "# targets: $tg\n# clean: [dict get $opt clean]\n# last: [clock format [clock seconds] -format %Y-%m-%d -gmt 1] commit $commit, [llength $new] figures from $fromtxt\n"
    append txt "id\tcondition\tvalue\tview\tsource\tdies\tseed\tcommit\n"
    foreach r $all {append txt [join $r \t] \n}
    writef $rf $txt
    puts "unmet.tcl: recorded [llength $new] figures ([dict size $srcs] files) from $from into $rf ([llength $all] in all; targets $tg)"
    exit 0
}

# ---------------------------------------------------------------- print / judge / release
load_cover [dict get $opt cover]
set spec [dict create]
foreach r [table [dict get $opt spec] {id min max unit kind cover condition reason}] {dict set spec [dict get $r id] $r}
set next [dict create]
foreach r [table [dict get $opt next] {id parameter condition min max unit}] {dict set next [dict get $r id] $r}
foreach id [dict keys $cover] {if {![dict exists $spec $id]} {die "[dict get $opt cover]: row '$id' is not a row of [dict get $opt spec]"}}
foreach id [dict keys $spec] {if {![dict exists $cover $id]} {die "[dict get $opt cover]: spec row '$id' has no coverage line (what the brief asks it to be measured over)"}}

# the list
set listf [dict get $opt list]
set items [dict create]; set order {}
foreach r [table $listf {id issue proof gap}] {
    set id [dict get $r id]
    if {[dict exists $items $id]} {die "$listf:[dict get $r _line]: duplicate id '$id'"}
    if {![string is integer -strict [dict get $r issue]]} {die "$listf:[dict get $r _line]: issue of '$id' is '[dict get $r issue]', expected the number of the open issue that will close it"}
    if {[dict get $r gap] eq ""} {die "$listf:[dict get $r _line]: '$id' has no gap (the measured gap, or 'not built')"}
    dict set items $id $r
    lappend order $id
}

# the record and the fresh measurements, merged by row|condition|view
set recf [dict get $opt record]
set rechead ""
set merged [dict create]
if {[file exists $recf]} {
    set rechead [readf $recf]
    foreach r [table $recf {id condition value view source dies seed commit}] {
        set k [list [dict get $r id] [dict get $r condition] [dict get $r view]]
        dict set merged $k [list [dict get $r value] "record [dict get $r source] @[dict get $r commit]" [dict get $r dies] [dict get $r seed]]
    }
}
set fresh [meas_files [dict get $opt meas]]
foreach f $fresh {
    foreach m [read_meas $f] {
        lassign $m id cond val view src dies seed
        set k [list $id $cond $view]
        if {[dict exists $merged $k] && $dies ne "-"} {
            set od [lindex [dict get $merged $k] 2]
            if {[string is integer -strict $od] && $od > $dies} continue
        }
        dict set merged $k [list $val "[file tail [file dirname $f]]/$src" $dies $seed]
    }
}
foreach k [dict keys $merged] {
    if {![dict exists $spec [lindex $k 0]]} {die "measurement of '[lindex $k 0]' ([lindex [dict get $merged $k] 1]): not a row of [dict get $opt spec]"}
}
# the checker on the merged figures (one gate: the same limits and kinds as spec/check.tcl)
set work [dict get $opt work]
file delete -force $work
file mkdir $work
set txt ""
dict for {k v} $merged {append txt [join [list [lindex $k 0] [lindex $k 1] [lindex $v 0] [lindex $k 2]] \t] \n}
file mkdir $work/merged
if {$txt ne ""} {writef $work/merged/all.meas $txt}
writef $work/empty.tsv "id\tissue\tproof\tgap\n"
set rc [catch {exec tclsh $root/spec/check.tcl -spec [dict get $opt spec] -brief [dict get $opt brief] -doc [dict get $opt doc] \
    -cover [dict get $opt cover] -meas $work/merged -require measured -unmet $work/empty.tsv -out $work/spec 2>@1} ctext opts]
if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $opts -errorcode] 2] == 2} {die "the checker refused the merged measurements: $ctext"}
if {![file exists $work/spec/report.tsv]} {die "the checker wrote no report: $ctext"}

# ---- derive the items
set derived [dict create]   ;# id -> {kind gap}
proc tag_of {cond} {expr {[regexp {^([^:]+):} $cond -> t] ? $t : ""}}
proc item_id {row view tag} {expr {$tag eq "" ? "$row/$view" : "$row/$view/$tag"}}
proc derive {id kind gap} {
    global derived
    if {[dict exists $derived $id]} {
        lassign [dict get $derived $id] k0 g0
        dict set derived $id [list "$k0+$kind" "$g0; $gap"]
    } else {dict set derived $id [list $kind $gap]}
}
# kind 1: a figure out of limit (worst per item)
set worst [dict create]
set rep [split [string trim [readf $work/spec/report.tsv]] \n]
foreach l [lrange $rep 1 end] {
    lassign [split $l \t] id cond brief limit val margin unit view res note
    if {$res ne "FAIL" || $cond in {- coverage}} continue
    set it [item_id $id $view [tag_of $cond]]
    if {![dict exists $worst $it] || $margin < [lindex [dict get $worst $it] 0]} {
        set src [lindex [dict get $merged [list $id $cond $view]] 1]
        dict set worst $it [list $margin "$val $unit at $cond vs $limit ($src)"]
    }
}
dict for {it w} $worst {derive $it 1 "out of limit: [lindex $w 1]"}
# kind 2: not measured over the set the brief asks for
set tagsseen [dict create]
dict for {k v} $merged {
    set t [tag_of [lindex $k 1]]
    if {$t ne ""} {dict set tagsseen [lindex $k 0] $t 1}
}
dict for {id r} $cover {
    set s [dict get $r set]
    set tags [expr {[dict get $r tags] eq "-" ? {""} : [split [dict get $r tags] ,]}]
    foreach view [split [dict get $r views] ,] {
        foreach tag $tags {
            set pre [expr {$tag eq "" ? "" : "$tag:"}]
            switch -- $s {
                mc200  {set want [list ${pre}mc]}
                range  {set want {code0 code31}}
                layout {set want {layout}}
                default {set want [lmap c [split [dict get $sets $s] ,] {string cat $pre $c}]}
            }
            set have 0; set short {}
            foreach c $want {
                set k [list $id $c $view]
                if {![dict exists $merged $k]} continue
                if {$s eq "mc200"} {
                    set d [lindex [dict get $merged $k] 2]
                    if {![string is integer -strict $d] || $d < 200} {lappend short "$c over $d dies"; continue}
                }
                incr have
            }
            if {$have < [llength $want]} {
                set gap [expr {$have == 0 && ![llength $short] ? "not measured" : "measured $have of [llength $want] conditions"}]
                append gap " (set $s)"
                if {[llength $short]} {append gap ", Monte Carlo [join $short {, }] (fewer than 200)"}
                derive [item_id $id $view $tag] 2 $gap
            }
        }
    }
}
# kind 3: the full make run
set madeall [expr {[regexp -line {^# targets: all$} $rechead] && [regexp -line {^# clean: 1$} $rechead]}]
if {!$madeall} {
    set t [expr {[regexp -line {^# targets: (.*)$} $rechead -> tt] ? "recorded targets: $tt" : "no record"}]
    derive run:make 3 "the full make has not run end to end on a clean clone ($t)"
}
# kind 4: the next phase's rows not yet in the spec table
dict for {id r} $next {if {![dict exists $spec $id]} {derive next:$id 4 "not built ([dict get $r parameter]: [dict get $r condition])"}}

# ---- the cells an item may name, and the test results (kind 3 proofs)
set cells [dict create]
proc netlists {paths} {
    set out {}
    foreach p $paths {
        if {[file isdirectory $p]} {lappend out {*}[split [string trim [exec find $p -name *.spice -type f]] \n]} elseif {[file isfile $p]} {lappend out $p}
    }
    return [lsearch -all -inline -not -exact $out ""]
}
foreach f [netlists [dict get $opt cells]] {
    foreach {- c} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [readf $f]] {dict set cells $c 1}
}
set results {}
if {[dict get $opt results] ne ""} {
    if {![file readable [dict get $opt results]]} {die "parameter -results=[dict get $opt results]: cannot read the file"}
    foreach l [split [readf [dict get $opt results]] \n] {
        set f [split $l \t]
        if {[llength $f] >= 3} {lappend results [list [lindex $f 0]/[lindex $f 1] [lindex $f 2]]}
    }
}
set suites [lmap f [glob -nocomplain -directory $root/tests/suites *.tcl] {file rootname [file tail $f]}]

# ---- check the list against the derivation
set broken {}
set lines {}
foreach id $order {
    set r [dict get $items $id]
    set gap [dict get $r gap]
    set why ""; set met 0
    if {[regexp {^([^/:]+)/(sch|pex|[^/]+)(?:/([^/]+))?$} $id -> row view tag] && ![string match *:* $id]} {
        if {![dict exists $spec $row]} {set why "'$row' is not a row of [dict get $opt spec]"} \
        elseif {$view ni {sch pex}} {set why "view '$view' is not sch or pex"} \
        elseif {$view ni [split [dict get $cover $row views] ,]} {set why "the brief asks no $view view of '$row' (spec/coverage.tsv)"} \
        elseif {$tag ne "" && $tag ni [split [dict get $cover $row tags] ,] && ![dict exists $tagsseen $row $tag]} {set why "tag '$tag' of '$row' is neither in spec/coverage.tsv nor in any measurement"}
        if {$why eq "" && ![dict exists $derived $id]} {set met 1}
    } elseif {[regexp {^cell:([^/]+)/(\S+)$} $id -> cell what]} {
        set proof [dict get $r proof]
        if {![dict exists $cells $cell]} {set why "no .subckt $cell in [join [dict get $opt cells] {, }]"} \
        elseif {$proof in {"" -}} {set why "a cell item needs a proof: the CI case(s) suite/case whose PASS shows it done"} \
        elseif {[lindex [split $proof /] 0] ni $suites} {set why "proof '$proof' names no suite of tests/suites"}
        if {$why eq ""} {
            set m [lsearch -all -inline -index 0 -glob $results $proof]
            if {[llength $m] && ![llength [lsearch -all -inline -index 1 -not -exact $m PASS]]} {set met 1; set gap "[llength $m] case(s) $proof PASS"}
        }
    } elseif {$id eq "run:make"} {
        if {$madeall} {set met 1}
    } elseif {[regexp {^next:(\S+)$} $id -> row]} {
        if {![dict exists $next $row]} {set why "'$row' is not a row of [dict get $opt next]"} \
        elseif {[dict exists $spec $row]} {set met 1; set gap "'$row' is in the spec table now: list its row/view items instead"}
    } else {
        set why "not an item id (ROW/VIEW\[/TAG\], cell:CELL/WHAT, run:make, next:ROW)"
    }
    if {$why ne ""} {lappend broken "names nothing: $id: $why"; set gap "?? $why"} \
    elseif {$met} {lappend broken "met now, remove its line from [file tail $listf]: $id ($gap)"} \
    elseif {[dict exists $derived $id]} {set gap [lindex [dict get $derived $id] 1]}
    lappend lines [format "UNMET %-34s issue %-3s %s" $id [dict get $r issue] $gap]
}
dict for {id d} $derived {
    if {![dict exists $items $id]} {lappend broken "not on the list: $id (kind [lindex $d 0]: [lindex $d 1])"}
}

# ---- print
set src "record [file tail $recf][expr {$rechead ne "" && [regexp -line {^# last: (.*)$} $rechead -> last] ? " ($last)" : " (none)"}]"
if {[llength $fresh]} {append src ", [llength $fresh] fresh .meas file(s)"}
set out "unmet list ([file tail $listf]; figures: $src):\n"
foreach l $lines {append out $l \n}
append out "unmet: [llength $order]\n"
if {$mode eq "judge"} {
    foreach b $broken {append out "UNMET-RULE $b\n"}
    append out "unmet rules: [expr {[llength $broken] ? "[llength $broken] broken" : "held"}] ([dict size $derived] items derived from the figures, [llength $order] listed)\n"
}
puts -nonewline $out
if {[dict get $opt out] ne ""} {writef [dict get $opt out] $out}
switch -- $mode {
    judge   {exit [expr {[llength $broken] ? 1 : 0}]}
    release {
        if {[llength $order]} {puts "release refused: the unmet list holds [llength $order] item(s)"; exit 1}
        exit 0
    }
    default {exit 0}
}
