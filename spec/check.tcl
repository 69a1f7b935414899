# Spec checker: holds every measured figure against the project's limit and prints the brief's
# figure beside it.
#   tclsh spec/check.tcl ?-spec spec/spec.tsv? ?-brief ../shared/spec/brief.tsv? ?-doc docs/hand-analysis.md?
#                        ?-meas FILE|DIR ...? ?-out build/spec? ?-require all|measured|ID,ID..? ?-coverage 1|0?
# Measurement files (*.meas, searched recursively under a DIR): id<TAB>condition<TAB>value<TAB>view.
# -require all       every spec row must be measured (the default; what sign-off uses)
# -require measured  rows without any measurement are listed as "not measured yet", not failed
# -require a,b       only those rows must be measured
# -coverage 0       the corner-coverage rule (typical + two extreme corners per corner row and view) is
#                    not judged, and the report says so on every row it would apply to: only for a run that
#                    names its corners on purpose (a planted fault checked at one corner); sign-off uses 1.
# Exit status: 0 all good; 1 a figure out of limit or a required row unmeasured or a corner row
# without typical + two extreme corners; 2 a malformed or inconsistent input (the message names the
# file, the line and what was expected).
# Output: one line per (row, condition, view) on stdout, and build/spec/report.tsv and report.md.

source [file join [file dirname [info script]] .. flow simlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

proc bad {msg} {
    puts stderr "check.tcl: $msg"
    exit 2
}
proc num_or_dash {s} {expr {$s eq "-" || [string is double -strict $s]}}

set usage "tclsh spec/check.tcl ?-spec FILE? ?-brief FILE? ?-doc FILE? ?-meas FILE|DIR ...? ?-out DIR? ?-require all|measured|ID,..? ?-coverage 1|0?"
set opt [dict create spec [file join $root spec spec.tsv] \
    brief [file normalize [file join $root .. shared spec brief.tsv]] \
    doc [file join $root docs hand-analysis.md] meas {} out [file join $root build spec] require all coverage 1]
if {[llength $argv] % 2} {bad "usage: $usage"}
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $opt $k]} {bad "unknown option -$k; usage: $usage"}
    if {$k eq "meas"} {dict lappend opt meas $v} else {dict set opt $k $v}
}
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
set required [switch -- $req {all {set order} measured {list} default {split $req ,}}]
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
    if {![dict exists $meas $id]} {
        if {$id in $required} {
            lappend fails "$id: not measured"
            lappend out [list $id - $btext $ltext - - $unit - FAIL "not measured"]
        } else {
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
        if {!$ok} {lappend fails "$id at $cond ($view): [fmt $val] $unit outside [limit_text $min $max]"}
        lappend out [list $id $cond $btext $ltext [fmt $val] [fmt $margin] $unit $view [expr {$ok ? "PASS" : "FAIL"}] ""]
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
                lappend fails "$id ($view): corner coverage: needs typical tt_27_1v80 and two extreme corners, has [join $conds {, }]"
                lappend out [list $id coverage $btext $ltext - - $unit $view FAIL "needs typical + 2 extreme corners, has: [join $conds { }]"]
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
if {[llength $fails]} {
    foreach f $fails {puts "FAIL $f"}
    puts "check.tcl: [llength $fails] failure(s)"
    exit 1
}
puts "check.tcl: [llength $out] figure(s) within limits"
exit 0
