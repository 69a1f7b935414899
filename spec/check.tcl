# Spec checker: holds every measured figure against the project's limit and prints the brief's
# figure beside it.
#   tclsh spec/check.tcl ?-spec spec/spec.tsv? ?-brief ../shared/spec/brief.tsv? ?-doc docs/hand-analysis.md?
#                        ?-meas FILE|DIR ...? ?-out build/spec? ?-require all|measured|none|ID,ID..?
#                        ?-unmet spec/unmet.tsv? ?-cover spec/coverage.tsv? ?-coverage 1|0? ?-verdict 1|0?
# Measurement files (*.meas, searched recursively under a DIR): id<TAB>condition<TAB>value<TAB>view.
# -require all       every spec row must be measured (the default)
# -require ID,ID     only those rows must be measured
# -require measured  every row on every view the brief asks for (spec/coverage.tsv) must be measured, except a
#                    row/view that the unmet list (-unmet, required) holds as an item (ROW/VIEW or ROW/VIEW/TAG):
#                    that one is printed "UNMET ... not measured" and does not fail
# -require none      a lint of the tables alone (no -meas allowed): nothing is measured, nothing is listed
# -unmet FILE        the unmet list (flow/unmet.tcl): a figure out of limit whose item is on it is still printed
#                    FAIL (with the item), in the report too, but does not set the exit status; the unmet list's
#                    own rules (tests/suites/unmet.tcl) make sure such an item is real and still failing
# -coverage 0        the corner-coverage rule (typical + two extreme corners per corner row and view) is
#                    not judged, and the output names the rows it skipped: only for a run that names its
#                    corners on purpose (a planted fault checked at one corner); sign-off uses 1.
# -verdict 0         write the report and exit 0 even with figures out of limit (only `make datasheet`, which
#                    shows them; the gate is `make spec`); a malformed input still exits 2
# A limit may differ from the brief's only with a reason into the hand analysis, and by a factor of 2 at most.
# Exit status: 0 all good; 1 a figure out of limit or a required row unmeasured or a corner row
# without typical + two extreme corners (none of them on the unmet list); 2 a malformed or inconsistent input
# (the message names the file, the line and what was expected).
# Output: one line per (row, condition, view) on stdout, and build/spec/report.tsv and report.md.

source [file join [file dirname [info script]] .. flow simlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

proc bad {msg} {
    puts stderr "check.tcl: $msg"
    exit 2
}
proc num_or_dash {s} {expr {$s eq "-" || [string is double -strict $s]}}

set usage "tclsh spec/check.tcl ?-spec FILE? ?-brief FILE? ?-doc FILE? ?-meas FILE|DIR ...? ?-out DIR? ?-require all|measured|none|ID,..? ?-unmet FILE? ?-cover FILE? ?-coverage 1|0? ?-verdict 1|0?"
set opt [dict create spec [file join $root spec spec.tsv] \
    brief [file normalize [file join $root .. shared spec brief.tsv]] \
    doc [file join $root docs hand-analysis.md] meas {} out [file join $root build spec] require all coverage 1 \
    unmet "" cover [file join $root spec coverage.tsv] verdict 1]
if {[llength $argv] % 2} {bad "usage: $usage"}
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $opt $k]} {bad "unknown option -$k; usage: $usage"}
    if {$k eq "meas"} {dict lappend opt meas $v} else {dict set opt $k $v}
}
if {[dict get $opt verdict] ni {0 1}} {bad "parameter -verdict=[dict get $opt verdict] out of range: legal 1 (exit 1 on a figure out of limit) or 0 (report only)"}
if {[dict get $opt require] eq "measured" && [dict get $opt unmet] eq ""} {bad "-require measured needs -unmet FILE: a row may go unmeasured only as an item of the unmet list"}
if {[dict get $opt require] eq "none" && [llength [dict get $opt meas]]} {bad "-require none is a lint of the tables: it takes no -meas"}
if {[dict get $opt coverage] ni {0 1}} {bad "parameter -coverage=[dict get $opt coverage] out of range: legal 1 (judge corner coverage) or 0 (a run at named corners only)"}

# ---- read a tab-separated table: skip '#' lines, first other line is the header
proc read_table {file want} {
    if {![file readable $file]} {bad "$file: cannot read the file"}
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set header {}; set rows {}; set n 0
    foreach line $lines {
        incr n
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$header eq ""} {
            foreach w $want {
                if {$w ni $f} {bad "$file:$n: header lacks column '$w' (expected columns: [join $want { }])"}
            }
            set header $f
            continue
        }
        if {[llength $f] != [llength $header]} {
            bad "$file:$n: expected [llength $header] tab-separated columns ([join $header { }]), got [llength $f]"
        }
        set d [dict create _line $n]
        foreach h $header v $f {dict set d $h [string trim $v]}
        lappend rows $d
    }
    if {$header eq ""} {bad "$file: no header line (expected columns: [join $want { }])"}
    return $rows
}

# ---- the brief
set brief [dict create]
foreach r [read_table [dict get $opt brief] {id parameter condition min typ max unit}] {
    set id [dict get $r id]
    if {[dict exists $brief $id]} {bad "[dict get $opt brief]:[dict get $r _line]: duplicate id '$id'"}
    foreach c {min max} {
        if {![num_or_dash [dict get $r $c]]} {bad "[dict get $opt brief]:[dict get $r _line]: column $c of '$id' is '[dict get $r $c]', expected a number or '-'"}
    }
    dict set brief $id $r
}

# ---- anchors of the hand analysis (GitHub-style heading slugs)
set anchors {}
if {[file readable [dict get $opt doc]]} {
    set fh [open [dict get $opt doc]]
    foreach line [split [read $fh] \n] {
        if {[regexp {^#+\s+(.*)$} $line -> h]} {
            set s [string tolower [string trim $h]]
            regsub -all {[^a-z0-9 _-]} $s "" s
            lappend anchors [string map {" " -} $s]
        }
    }
    close $fh
}

# ---- the project's spec table
set specfile [dict get $opt spec]
set spec [dict create]
set order {}
foreach r [read_table $specfile {id min max unit kind cover condition reason}] {
    set id [dict get $r id]; set ln "$specfile:[dict get $r _line]"
    if {[dict exists $spec $id]} {bad "$ln: duplicate id '$id'"}
    foreach c {min max} {
        if {![num_or_dash [dict get $r $c]]} {bad "$ln: column $c of '$id' is '[dict get $r $c]', expected a number or '-'"}
    }
    if {[dict get $r kind] ni {within reach}} {bad "$ln: column kind of '$id' is '[dict get $r kind]', expected within or reach"}
    if {[dict get $r cover] ni {corners single}} {bad "$ln: column cover of '$id' is '[dict get $r cover]', expected corners or single"}
    if {[dict get $r min] eq "-" && [dict get $r max] eq "-"} {bad "$ln: row '$id' has no limit on either side"}
    set reason [dict get $r reason]
    if {$reason eq ""} {bad "$ln: row '$id' has an empty reason (expected 'brief' or 'revised: docs/hand-analysis.md#anchor ...')"}
    if {[dict exists $brief $id]} {
        set b [dict get $brief $id]
        set same 1
        foreach c {min max} {
            set x [dict get $r $c]; set y [dict get $b $c]
            if {($x eq "-") != ($y eq "-") || ($x ne "-" && abs($x - $y) > 1e-12 * (abs($y) + 1))} {set same 0}
        }
        if {!$same} {
            if {![regexp {^(revised|tightened):\s*\S*hand-analysis\.md#([A-Za-z0-9_-]+)\s+\S} $reason -> how anchor]} {
                bad "$ln: row '$id' limit [dict get $r min]..[dict get $r max] differs from the brief's [dict get $b min]..[dict get $b max] without a reason: expected 'revised: docs/hand-analysis.md#<anchor> <why>' or 'tightened: ...', got '$reason'"
            }
            foreach c {min max} {
                set x [dict get $r $c]; set y [dict get $b $c]
                if {$x ne "-" && $y ne "-" && $y != 0 && ($x / double($y) > 2.0 + 1e-9 || $x / double($y) < 0.5 - 1e-9 || $x * $y < 0)} {
                    bad "$ln: row '$id' $c $x differs from the brief's $y by more than a factor of 2 (a limit changes by 2x at most)"
                }
            }
            if {$anchor ni $anchors} {
                bad "$ln: row '$id' cites docs/hand-analysis.md#$anchor, but [dict get $opt doc] has no such heading"
            }
            if {$how eq "tightened"} {
                foreach {c cmp} {min < max >} {
                    set x [dict get $r $c]; set y [dict get $b $c]
                    if {$y ne "-" && ($x eq "-" || ($c eq "min" ? $x < $y : $x > $y))} {
                        bad "$ln: row '$id' says 'tightened' but its $c $x is looser than the brief's $y"
                    }
                }
            }
        } elseif {$reason ne "brief"} {
            bad "$ln: row '$id' has the brief's limits; its reason must be 'brief', got '$reason'"
        }
    }
    dict set spec $id $r
    lappend order $id
}
foreach id [dict keys $brief] {
    if {![dict exists $spec $id]} {bad "$specfile: brief row '$id' is missing from the spec table (every brief row stays)"}
}

# ---- the unmet list (ids only; flow/unmet.tcl judges the list itself) and the coverage table's views
set unmet [dict create]
if {[dict get $opt unmet] ne ""} {
    set uf [dict get $opt unmet]
    foreach r [read_table $uf {id issue proof gap}] {dict set unmet [dict get $r id] [dict get $r issue]}
}
set views [dict create]
if {[dict get $opt require] eq "measured"} {
    # the coverage table (flow/unmet.tcl reads it whole; here only each row's views; "set" lines skipped)
    set cf [dict get $opt cover]
    if {![file readable $cf]} {bad "$cf: cannot read the file"}
    set fh [open $cf]; set hdr {}
    foreach line [split [read $fh] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#" || [string match "set\t*" $line]} continue
        set f [split $line \t]
        if {$hdr eq ""} {set hdr $f; if {[lrange $f 0 1] ne {id views}} {close $fh; bad "$cf: header '[join $f { }]', expected id views tags set"}; continue}
        dict set views [lindex $f 0] [split [lindex $f 1] ,]
    }
    close $fh
    foreach id $order {if {![dict exists $views $id]} {bad "[dict get $opt cover]: spec row '$id' has no coverage line"}}
}
# the unmet item of a failing figure (ROW/VIEW/TAG or ROW/VIEW), or "" when it is not listed
proc listed {id view cond} {
    global unmet
    set it "$id/$view"
    if {[regexp {^([^:]+):} $cond -> tag]} {append it /$tag}
    if {$cond eq "coverage" || $cond eq "-"} {
        foreach k [dict keys $unmet] {if {$k eq $it || [string match $it/* $k]} {return $k}}
        return ""
    }
    expr {[dict exists $unmet $it] ? $it : ""}
}

# ---- measurements
set files {}
foreach m [dict get $opt meas] {
    if {[file isdirectory $m]} {
        lappend files {*}[lsort [split [string trim [exec find $m -name *.meas -type f]] \n]]
    } elseif {[file isfile $m]} {
        lappend files $m
    } else {
        bad "measurement path not found: $m"
    }
}
set files [lsearch -all -inline -not -exact $files ""]
set meas [dict create]
foreach f $files {
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fl [split [string trimright $line \r] \t]
        if {[llength $fl] != 4} {bad "$f:$n: expected 4 tab-separated fields (id condition value view), got [llength $fl]"}
        lassign $fl id cond val view
        if {![dict exists $spec $id]} {bad "$f:$n: id '$id' is not a row of $specfile"}
        if {![string is double -strict $val] || [regexp -nocase {nan|inf} $val]} {
            bad "$f:$n: value '$val' of '$id' is not a number"
        }
        if {$view ni {sch pex}} {bad "$f:$n: view '$view' of '$id' is not sch or pex"}
        if {$cond eq ""} {bad "$f:$n: empty condition for '$id'"}
        dict lappend meas $id [list $cond $view [expr {double($val)}] "$f:$n"]
    }
}

# ---- check
proc fmt {x} {
    if {$x eq "-"} {return "-"}
    return [format %.4g $x]
}
proc limit_text {min max} {
    if {$min eq "-"} {return "<= [fmt $max]"}
    if {$max eq "-"} {return ">= [fmt $min]"}
    return "[fmt $min]..[fmt $max]"
}
set out {}
set fails {}
set unmeasured {}
set notjudged {}
set req [dict get $opt require]
set required [switch -- $req {all {set order} measured - none {list} default {split $req ,}}]
set excused {}
foreach id $required {
    if {![dict exists $spec $id]} {bad "-require names '$id', which is not a row of $specfile"}
}
foreach id $order {
    set r [dict get $spec $id]
    set min [dict get $r min]; set max [dict get $r max]; set unit [dict get $r unit]
    set btext "-"
    if {[dict exists $brief $id]} {
        set b [dict get $brief $id]
        set btext [limit_text [dict get $b min] [dict get $b max]]
    }
    set ltext [limit_text $min $max]
    if {$req eq "measured"} {
        # every view the brief asks for: measured, or an item of the unmet list
        foreach view [dict get $views $id] {
            if {[dict exists $meas $id] && [llength [lsearch -all -index 1 -exact [dict get $meas $id] $view]]} continue
            set it [listed $id $view -]
            if {$it ne ""} {
                lappend excused "$id ($view): not measured (unmet $it, issue [dict get $unmet $it])"
                lappend out [list $id - $btext $ltext - - $unit $view FAIL "not measured; unmet $it"]
            } else {
                lappend fails "$id ($view): not measured, and not on the unmet list"
                lappend out [list $id - $btext $ltext - - $unit $view FAIL "not measured"]
            }
        }
    }
    if {![dict exists $meas $id]} {
        if {$id in $required} {
            lappend fails "$id: not measured"
            lappend out [list $id - $btext $ltext - - $unit - FAIL "not measured"]
        } elseif {$req ni {measured none}} {
            lappend unmeasured $id
        }
        continue
    }
    # worst value per (condition, view)
    set worst [dict create]
    foreach m [dict get $meas $id] {
        lassign $m cond view val where
        if {[dict get $r kind] eq "reach"} {
            switch -- $cond {
                code0  {if {$min eq "-"} {bad "$where: '$id' is kind reach but has no min"}; set margin [expr {$min - $val}]}
                code31 {if {$max eq "-"} {bad "$where: '$id' is kind reach but has no max"}; set margin [expr {$val - $max}]}
                default {bad "$where: '$id' is kind reach: condition must be code0 or code31, got '$cond'"}
            }
        } else {
            set margin Inf
            if {$min ne "-"} {set margin [expr {min($margin, $val - $min)}]}
            if {$max ne "-"} {set margin [expr {min($margin, $max - $val)}]}
        }
        set key [list $cond $view]
        if {![dict exists $worst $key] || $margin < [lindex [dict get $worst $key] 1]} {
            dict set worst $key [list $val $margin]
        }
    }
    foreach key [lsort -dictionary [dict keys $worst]] {
        lassign $key cond view
        lassign [dict get $worst $key] val margin
        set ok [expr {$margin >= 0}]
        set note ""
        if {!$ok} {
            set msg "$id at $cond ($view): [fmt $val] $unit outside [limit_text $min $max]"
            set it [listed $id $view $cond]
            if {$it ne ""} {lappend excused "$msg (unmet $it, issue [dict get $unmet $it])"; set note "unmet $it"} else {lappend fails $msg}
        }
        lappend out [list $id $cond $btext $ltext [fmt $val] [fmt $margin] $unit $view [expr {$ok ? "PASS" : "FAIL"}] $note]
    }
    # corner coverage per view: typical plus at least two other corners
    if {[dict get $r cover] eq "corners" && ![dict get $opt coverage]} {
        lappend notjudged $id
    } elseif {[dict get $r cover] eq "corners"} {
        foreach view {sch pex} {
            set conds [lsort -unique [lmap k [dict keys $worst] {if {[lindex $k 1] ne $view} continue; lindex $k 0}]]
            if {![llength $conds]} continue
            # a condition may carry a tag before ':' (e.g. n1:ss_27_1v80); the corner is what follows
            set cs [lsort -unique [lmap c $conds {regsub {^.*:} $c ""}]]
            set typ [llength [lmap c $cs {if {![::sim::is_typical $c]} continue; set c}]]
            set ext [llength [lmap c $cs {if {[::sim::is_typical $c] || [catch {::sim::parse_corner $c}]} continue; set c}]]
            if {!$typ || $ext < 2} {
                set msg "$id ($view): corner coverage: needs typical tt_27_1v80 and two extreme corners, has [join $conds {, }]"
                set it [listed $id $view coverage]
                if {$it ne ""} {lappend excused "$msg (unmet $it, issue [dict get $unmet $it])"} else {lappend fails $msg}
                lappend out [list $id coverage $btext $ltext - - $unit $view FAIL "needs typical + 2 extreme corners, has: [join $conds { }][expr {$it ne "" ? "; unmet $it" : ""}]"]
            }
        }
    }
}

# ---- print and write
set hdr {id condition brief limit measured margin unit view result note}
puts [format "%-20s %-16s %-12s %-12s %-11s %-11s %-7s %-4s %s" {*}[lrange $hdr 0 8]]
foreach l $out {
    puts [string trimright [format "%-20s %-16s %-12s %-12s %-11s %-11s %-7s %-4s %s %s" {*}$l]]
}
file mkdir [dict get $opt out]
set fh [open [file join [dict get $opt out] report.tsv] w]
puts $fh [join $hdr \t]
foreach l $out {puts $fh [join $l \t]}
close $fh
set fh [open [file join [dict get $opt out] report.md] w]
puts $fh "| id | condition | brief | limit | measured | margin | unit | view | result |"
puts $fh "|---|---|---|---|---|---|---|---|---|"
foreach l $out {puts $fh "| [join [lrange $l 0 8] { | }] |"}
if {[llength $unmeasured]} {puts $fh "\nNot measured yet: [join $unmeasured {, }]"}
close $fh
if {[llength $notjudged]} {puts "corner coverage not judged (-coverage 0, corners named by the run): [join $notjudged {, }]"}
if {[llength $unmeasured]} {puts "not measured yet ([llength $unmeasured] rows): [join $unmeasured {, }]"}
foreach f $excused {puts "UNMET $f"}
if {[llength $fails]} {
    foreach f $fails {puts "FAIL $f"}
    puts "check.tcl: [llength $fails] failure(s)[expr {[llength $excused] ? ", [llength $excused] more on the unmet list" : ""}][expr {[dict get $opt verdict] ? "" : " (-verdict 0: report only)"}]"
    exit [dict get $opt verdict]
}
if {$req eq "none"} {puts "check.tcl: tables consistent (spec [llength $order] rows, brief [dict size $brief] rows)"; exit 0}
puts "check.tcl: [llength [lsearch -all -inline -index 8 $out PASS]] figure(s) within limits[expr {[llength $excused] ? ", [llength $excused] failing on the unmet list" : ""}]"
exit 0
