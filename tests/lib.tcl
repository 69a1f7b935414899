# Test helper: every suite sources this file and records cases through ::t::case.
# Results are appended to build/test/results.tsv as  suite<TAB>case<TAB>PASS|FAIL<TAB>message
namespace eval ::t {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable suite [file rootname [file tail $::argv0]]
    variable results [file join $root build test results.tsv]
    file mkdir [file dirname $results]
}

# Known open cases: tests/cases/known_open.tsv lists suite/case names whose failure is a measured,
# documented design gap of an open issue (columns: suite/case, issue, reason). Such a case that fails
# is recorded OPEN (reported, not counted as failed); one that passes is recorded FAIL, so the list
# cannot go stale. Everything else is unchanged.
proc ::t::known_open {} {
    variable root; variable suite; variable known
    if {[info exists known]} {return $known}
    set known {}
    set f [file join $root tests cases known_open.tsv]
    if {![file exists $f]} {return $known}
    set fh [open $f]
    foreach l [split [read $fh] \n] {
        if {$l eq "" || [string match #* $l]} continue
        lassign [split $l \t] sc issue reason
        if {[string match $suite/* $sc]} {dict set known [string range $sc [string length $suite/] end] "issue $issue: $reason"}
    }
    close $fh
    return $known
}
proc ::t::record {name status msg} {
    variable results; variable suite
    set ko [::t::known_open]
    if {[dict exists $ko $name]} {
        if {$status eq "FAIL"} {
            set status OPEN; set msg "KNOWN OPEN ([dict get $ko $name]): $msg"
        } else {
            set status FAIL; set msg "listed in tests/cases/known_open.tsv but passes now: remove the line. $msg"
        }
    }
    set msg [string map {"\n" " | " "\t" " "} $msg]
    if {[string length $msg] > 400} {set msg "[string range $msg 0 396]..."}
    set fh [open $results a]
    puts $fh [join [list $suite $name $status $msg] \t]
    close $fh
    puts [format "%-4s %s/%s  %s" $status $suite $name $msg]
    flush stdout
}

# Run BODY in the caller's scope. Pass when it returns a true value; fail on false or on error.
# A body may return {1 "message"} or {0 "message"} to attach a message.
proc ::t::case {name body} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} res]
    ::t::timed $name [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$rc == 1} {
        ::t::record $name FAIL "error: $res"
        return 0
    }
    set ok $res; set msg ""
    if {[llength $res] == 2 && [string is boolean -strict [lindex $res 0]]} {
        lassign $res ok msg
    }
    if {![string is boolean -strict $ok]} {
        ::t::record $name FAIL "body returned non-boolean: $res"
        return 0
    }
    ::t::record $name [expr {$ok ? "PASS" : "FAIL"}] $msg
    return [expr {$ok ? 1 : 0}]
}

# Wall time of one case: appended to build/test/times.tsv (suite<TAB>case<TAB>seconds), which
# tests/run.tcl sorts into the slowest-case list after the suite times.
proc ::t::timed {name dt} {
    variable root; variable suite
    set fh [open [file join $root build test times.tsv] a]
    puts $fh [join [list $suite $name $dt] \t]
    close $fh
}

# Run a shell command; return list {exitcode combined-output}.
proc ::t::run {args} {
    set rc [catch {exec -ignorestderr sh -c "[join $args { }] 2>&1"} out opts]
    if {$rc} {
        set code 1
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {set code [lindex $ec 2]}
        regsub {\n?child process exited abnormally$} $out "" out
        return [list $code $out]
    }
    return [list 0 $out]
}

# 1 when file F is missing or older than any of the files in SRCS (a generated view to rebuild).
proc ::t::stale {f srcs} {
    if {![file exists $f]} {return 1}
    set t [file mtime $f]
    foreach s $srcs {if {[file mtime $s] > $t} {return 1}}
    return 0
}
