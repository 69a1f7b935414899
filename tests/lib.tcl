# Test helper: every suite sources this file and records cases through ::t::case.
# Results are appended to build/test/results.tsv as  suite<TAB>case<TAB>PASS|FAIL<TAB>message
namespace eval ::t {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable suite [file rootname [file tail $::argv0]]
    variable results [file join $root build test results.tsv]
    file mkdir [file dirname $results]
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
    set rc [catch {uplevel 1 $body} res]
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
