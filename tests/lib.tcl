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

# Run shell jobs side by side, at most NPROC at once: JOBS a list of {name command} (COMMAND a list, run as
# `open |COMMAND` with stderr joined to stdout). Returns a dict name -> {exitcode output}. PROGRESS, when
# given, is called with the name, the count done and the total after each job ends.
proc ::t::parallel {jobs nproc {progress ""}} {
    variable pp
    array unset pp
    set pp(queue) $jobs; set pp(running) 0; set pp(done) 0; set pp(total) [llength $jobs]
    set pp(res) [dict create]; set pp(progress) $progress; set pp(nproc) $nproc
    ::t::pp_launch
    while {$pp(running) || [llength $pp(queue)]} {vwait ::t::pp(running)}
    return $pp(res)
}
proc ::t::pp_launch {} {
    variable pp
    while {$pp(running) < $pp(nproc) && [llength $pp(queue)]} {
        set pp(queue) [lassign $pp(queue) j]
        lassign $j name cmd
        dict set pp(res) $name [list ? ""]
        set ch [open "|$cmd 2>@1" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list ::t::pp_read $ch $name]
        incr pp(running)
    }
}
proc ::t::pp_read {ch name} {
    variable pp
    set d [read $ch]
    lassign [dict get $pp(res) $name] - out
    append out $d
    if {![eof $ch]} {dict set pp(res) $name [list ? $out]; return}
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} e opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    dict set pp(res) $name [list $code $out]
    incr pp(done)
    if {$pp(progress) ne ""} {{*}$pp(progress) $name $pp(done) $pp(total)}
    incr pp(running) -1
    ::t::pp_launch
}
