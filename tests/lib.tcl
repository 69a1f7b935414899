# Test helper: every suite sources this file and records cases through ::t::case.
# Results are appended to build/test/results.tsv as  suite<TAB>case<TAB>PASS|FAIL<TAB>message
namespace eval ::t {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable suite [file rootname [file tail $::argv0]]
    variable results [file join $root build test results.tsv]
    file mkdir [file dirname $results]
}

# A figure out of limit is not a test verdict here: a suite records the design's measurement files with
# ::t::measured, and the unmet suite (tests/suites/unmet.tcl, flow/unmet.tcl) holds them against the spec and
# the unmet list (spec/unmet.tsv). There is no other way for a failing case to pass.
proc ::t::measured {args} {
    variable root; variable suite
    set dir [file join $root build test design $suite]
    file mkdir $dir
    foreach f $args {
        if {![file isfile $f]} {error "::t::measured: no measurement file $f"}
        set base [file tail $f]
        # two files of one name (e.g. the sch and pex runs of a bench in two folders) keep both
        set n [file join $dir [string map {/ _} [file tail [file dirname $f]]]__$base]
        file copy -force $f $n
    }
}
proc ::t::record {name status msg} {
    variable results; variable suite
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

# Whole text of a file.
proc ::t::readfile {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
