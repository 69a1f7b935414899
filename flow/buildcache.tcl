# Build cache: one layout build per input state, shared by the suites of a CI run and the fault runner.
#
#   source flow/buildcache.tcl;  ::bc::build CMD OUTDIR ?PRODUCT?   -> {exitcode output}
#   tclsh flow/buildcache.tcl OUTDIR PRODUCT CMD...                    (same, exit code and output passed on)
#
# CMD is a shell command with @OUT@ standing for the (quoted) output directory, e.g.
#   {tclsh blocks/ladder/layout_ladder.tcl -N 1 -part full @OUT@}
# The key is the SHA-1 of CMD (with @OUT@ unexpanded), of every file under blocks/, kit/ and flow/
# (what the generators read, the generated build/ netlists being made from those), of the kit's magicrc
# and of the magic / klayout binaries' size and mtime. On a miss the command runs into OUTDIR as before;
# when it exits 0 and OUTDIR/PRODUCT exists, OUTDIR is copied to build/cache/<key>/. On a hit OUTDIR
# is replaced by a fresh copy of that directory (the command's output is replayed with a "buildcache:
# hit" line). Only the generator's output is shared: every check still runs on the caller's own copy.
# BUILD_CACHE=0 in the environment turns the cache off. tests/run.tcl empties build/cache at the start
# of every run, so one CI run builds each layout at most once (plus races between parallel callers).
namespace eval ::bc {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable srchash ""
}
proc ::bc::q {s} {return "'[string map {' '\\''} $s]'"}
proc ::bc::sh {cmd} {
    set rc [catch {exec -ignorestderr sh -c "$cmd 2>&1" < /dev/null} o opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        regsub {\n?child process exited abnormally$} $o "" o
        return [list $code $o]
    }
    return [list 0 $o]
}
proc ::bc::files {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $f]} {lappend out {*}[files $f]} elseif {[file isfile $f]} {lappend out $f}
    }
    return $out
}
# hash of the inputs every generator may read (computed once per process)
proc ::bc::srchash {} {
    variable root; variable srchash
    if {$srchash ne ""} {return $srchash}
    set fs {}
    foreach d {blocks kit flow} {lappend fs {*}[files [file join $root $d]]}
    set fs [lsort $fs]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/[expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set extra "pdk $pdk\n"
    foreach t {magic klayout netgen ngspice} {
        if {![catch {exec sh -c "command -v $t"} p] && [file exists $p]} {append extra "$t [file size $p] [file mtime $p]\n"}
    }
    set rc [file join $pdk libs.tech magic [file tail $pdk].magicrc]
    if {[file exists $rc]} {lappend fs $rc}
    set sums [exec sha1sum {*}$fs]
    # names relative to the root: the same tree at another path hashes the same
    set sums [string map [list $root/ ""] $sums]
    set srchash [lindex [exec sha1sum << "$extra$sums"] 0]
    return $srchash
}
proc ::bc::key {cmd} {
    return [lindex [exec sha1sum << "[srchash]\n$cmd"] 0]
}
proc ::bc::build {cmd outdir {product ""}} {
    variable root
    set outdir [file normalize $outdir]
    set real [string map [list @OUT@ [q $outdir]] $cmd]
    if {[info exists ::env(BUILD_CACHE)] && $::env(BUILD_CACHE) eq "0"} {return [sh "cd [q $root] && $real"]}
    set k [key $cmd]
    set cdir [file join $root build cache $k]
    if {[file exists [file join $cdir _bc_ok]]} {
        file delete -force $outdir
        file mkdir [file dirname $outdir]
        set tmp $outdir.bc[pid]
        file delete -force $tmp
        file copy $cdir $tmp
        file delete [file join $tmp _bc_ok] [file join $tmp _bc_log]
        file rename $tmp $outdir
        set fh [open [file join $cdir _bc_log]]; set log [read $fh]; close $fh
        return [list 0 "buildcache: hit $k ($cmd)\n$log"]
    }
    lassign [sh "cd [q $root] && $real"] rc out
    if {$rc == 0 && [file isdirectory $outdir] && ($product eq "" || [file exists [file join $outdir $product]])} {
        set tmp $cdir.tmp[pid]
        file delete -force $tmp
        file mkdir [file dirname $cdir]
        if {![catch {file copy $outdir $tmp}]} {
            set fh [open [file join $tmp _bc_log] w]; puts -nonewline $fh $out; close $fh
            set fh [open [file join $tmp _bc_ok] w]; puts $fh $cmd; close $fh
            # a parallel caller may have stored the same key first: keep theirs
            if {[file exists $cdir] || [catch {file rename $tmp $cdir}]} {file delete -force $tmp}
        }
    }
    return [list $rc $out]
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {puts stderr "usage: tclsh flow/buildcache.tcl OUTDIR PRODUCT CMD..."; exit 2}
    lassign $argv outdir product
    lassign [::bc::build [join [lrange $argv 2 end] " "] $outdir $product] rc out
    puts $out
    exit $rc
}
