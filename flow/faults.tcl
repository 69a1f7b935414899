#!/usr/bin/env tclsh
# Planted-fault runner (issue 7).
#   tclsh flow/faults.tcl ?-out build/faults? ?-only NAME,NAME..? ?FILE.fault ...?
# For every fault file (default tests/faults/*.fault; format in tests/faults/README.md) it makes a
# fresh copy of the block's layout or schematic under OUT/<fault>/, applies the fault's edit to the
# copy, runs only the named check(s) and records CAUGHT when each check goes red with a message
# matching the fault's regexp, MISSED when a check stays green or says something else, ERROR when
# the fault cannot be applied (the net, instance, port, label or device it names does not exist),
# when the check already fails on the unfaulted copy (then a red result would prove nothing), or when
# the check's tool did not run to a verdict on the copy (a crash, no report, "error:": never CAUGHT).
# Sources are never touched: layouts are generated into OUT/_base/<block>/ by the block's own
# layout command (tests/faults/<block>.block) and copied from there.
# Prints one line per fault and a closing count; writes OUT/results.tsv
# (fault<TAB>CAUGHT|MISSED|ERROR<TAB>check<TAB>message). Exit 0 only when every fault is caught.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
proc readf {f} {set fh [open $f]; set d [read $fh]; close $fh; return $d}
proc writef {f d} {set fh [open $f.tmp w]; puts -nonewline $fh $d; close $fh; file rename -force $f.tmp $f}
proc die {msg} {puts stderr "faults: $msg"; exit 2}
proc oneline {s} {string trim [string map {"\n" " | " "\t" " "} $s]}

set usage "tclsh flow/faults.tcl ?-out DIR? ?-only NAME,..? ?-jobs N? ?FILE.fault ...?"
set out [file join $root build faults]
set only {}
set files {}
set task ""
set jobs [expr {[info exists env(NPROC)] && [string is integer -strict $env(NPROC)] && $env(NPROC) > 0 ? $env(NPROC) : [exec nproc]}]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -out  {set out [file normalize [lindex $argv [incr i]]]}
        -only {set only [split [lindex $argv [incr i]] ,]}
        -jobs {set jobs [lindex $argv [incr i]]; if {![string is integer -strict $jobs] || $jobs < 1} {die "parameter -jobs=$jobs out of range: legal an integer >= 1"}}
        -task {set task [lrange $argv [incr i] end]; break}
        default {
            if {[string match -* $a]} {die "unknown option $a; usage: $usage"}
            lappend files $a
        }
    }
}
if {[string first [file join $root build]/ $out/] != 0} {die "parameter -out=$out out of range: legal a directory under [file join $root build]"}
if {![llength $files]} {set files [lsort [glob -nocomplain [file join $root tests faults *.fault]]]}
if {[llength $only]} {
    set files [lmap f $files {expr {[file rootname [file tail $f]] in $only ? $f : [continue]}}]
    if {![llength $files]} {die "parameter -only=[join $only ,] out of range: no such fault file in tests/faults"}
}
if {![llength $files]} {die "no fault files (tests/faults/*.fault)"}

# ---------------- fault and block files ----------------
# A Tcl key/value list; lines starting with # are comments.
proc read_kv {file legal required} {
    set txt [regsub -all -line {^\s*#.*$} [readf $file] ""]
    if {[catch {dict create {*}$txt} d]} {error "$file: not a key/value list: $d"}
    dict for {k v} $d {if {$k ni $legal} {error "$file: unknown key '$k' (legal: [join $legal {, }])"}}
    foreach k $required {if {![dict exists $d $k]} {error "$file: missing key '$k'"}}
    return $d
}
set checks_legal {drc kdrc lvs structure spec}
proc read_fault {file} {
    global checks_legal
    set f [read_kv $file {block view edit check expect note benches corners require params} {block view edit check expect}]
    dict set f name [file rootname [file tail $file]]
    if {[dict get $f view] ni {layout schematic}} {error "$file: parameter view=[dict get $f view] out of range: legal layout|schematic"}
    foreach c [dict get $f check] {
        if {$c ni $checks_legal} {error "$file: parameter check=$c out of range: legal [join $checks_legal {, }]"}
        if {![dict exists [dict get $f expect] $c]} {error "$file: expect has no regexp for check $c"}
        if {[catch {regexp -- [dict get $f expect $c] ""} e]} {error "$file: expect regexp for $c: $e"}
    }
    if {"spec" in [dict get $f check]} {
        if {[dict get $f view] eq "layout" && [llength [dict get $f check]] != 1} {error "$file: a layout fault checked by spec has no other check"}
        foreach k {benches corners require} {if {![dict exists $f $k]} {error "$file: check spec needs key '$k'"}}
        if {[dict exists $f params] && [catch {dict size [dict get $f params]}]} {error "$file: params is not a name/value list"}
    }
    if {[dict get $f view] eq "schematic" && [dict get $f check] ne "spec"} {error "$file: a schematic fault is checked by 'spec' only"}
    return $f
}
proc read_block {name} {
    global root
    set file [file join $root tests faults $name.block]
    if {![file exists $file]} {error "parameter block=$name out of range: no tests/faults/$name.block"}
    set b [read_kv $file {cell schematic layout pex note} {cell schematic}]
    if {![file exists [file join $root [dict get $b schematic]]]} {error "block $name: schematic [dict get $b schematic] does not exist"}
    return $b
}

# ---------------- tools ----------------
source [file join $root flow buildcache.tcl]
# shell and quoting helpers are the build cache's (one copy)
proc sh {args} {::bc::sh [join $args { }]}
interp alias {} q {} ::bc::q

# Results shared by the faults of one run (a block's layout base, a check's result on the unfaulted
# copy) are computed once, by whichever task needs them first, and kept in OUT/_base/memo/<key>.tcl
# as {ok VALUE} or {error MESSAGE}; the scheduler runs those tasks before the faults that use them,
# so parallel fault tasks only read them.
proc memo_file {key} {
    global out
    return [file join $out _base memo [regsub -all {[^A-Za-z0-9_.-]+} $key _].tcl]
}
proc memo {key script} {
    set f [memo_file $key]
    if {![file exists $f]} {
        set rc [catch {uplevel 1 $script} v]
        file mkdir [file dirname $f]
        writef $f [list [expr {$rc ? "error" : "ok"}] $v]
    }
    lassign [readf $f] st v
    if {$st ne "ok"} {error $v}
    return $v
}
# Layout base of a block: generated once per run into OUT/_base/<block>.
proc layout_base {bname} {
    global out root
    memo base/$bname {
        set b [read_block $bname]
        if {![dict exists $b layout]} {error "block $bname has no layout command"}
        set dir [file join $out _base $bname]
        file delete -force $dir
        # through the build cache (flow/buildcache.tcl): the same generator command on the same sources
        # is built once per run and shared with the suites; the faults still edit copies of this base
        lassign [::bc::build [dict get $b layout] $dir [dict get $b cell].mag] rc o
        if {$rc || ![file exists [file join $dir [dict get $b cell].mag]]} {error "layout of block $bname failed: [oneline $o]"}
        set dir
    }
}

# A working copy of a layout base in DIR (one folder per task: checks of one base never share a folder):
# the base's derived views (GDS, extraction, reports, netlists) are dropped, so every check makes its own.
proc layout_copy {bdir dir} {
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy $bdir $dir
    foreach g [glob -nocomplain -directory $dir *.gds *.ext *.txt *.lyrdb *.log *_pex.spice *_rcx.spice *.lvs.spice] {file delete $g}
    foreach g {ext pex rcx struct} {file delete -force [file join $dir $g]}
    return $dir
}

# A check whose tool did not run to a verdict is an error, never a finding: a FAIL that is a crash, a
# missing report or an unreadable one would otherwise match a loose regexp and count as a catch. The
# signoff.tcl result line of a step that raised ("STEP FAIL CELL error: ..."; e.g. "netgen wrote no
# report", "magic (ext) exited abnormally", "no reference netlist") and an LVS report without netgen's
# "Final result" line (netgen stopped before its verdict) are tool failures. Returns the reason or "".
proc tool_failure {line} {
    if {[regexp {^\S+\s+FAIL\s+\S+\s+(error:.*)$} $line - e]} {return $e}
    foreach re {{(no|without a) Final result line} {wrote no (report|result|netlist)} {exited abnormally} {killed by}} {
        if {[regexp -- $re $line]} {return $line}
    }
    return ""
}
proc did_not_run {check msg} {error "check $check did not run to a verdict (a tool error is never a catch): $msg"}
# Run one check on a layout copy: {red? message}. red = the check reports a failure. An error when the
# check's tool did not run (tool_failure; structure.tcl exit 2 or its "structure: " refusal line).
proc run_check {check dir cell} {
    global root
    switch -- $check {
        drc - kdrc - lvs {
            lassign [sh tclsh [q $root/flow/signoff/signoff.tcl] [q $dir] $cell -steps $check] rc o
            set line [lindex [regexp -all -inline -line "^$check\\s.*\$" $o] end]
            if {$line eq ""} {error "signoff $check printed no result: [oneline $o]"}
            if {[tool_failure $line] ne ""} {did_not_run $check [oneline $line]}
            if {[regexp {^\S+\s+PASS\s} $line] == ($rc != 0)} {did_not_run $check "signoff exit $rc with the result line '[oneline $line]'"}
            if {$check eq "lvs" && [file exists [file join $dir $cell.lvs.txt]]} {
                # add netgen's own first mismatch lines to the message
                set rep [readf [file join $dir $cell.lvs.txt]]
                set extra [lrange [regexp -all -inline -line {^.*(?:\*\*Mismatch\*\*|Property errors|property|failed pin).*$} $rep] 0 3]
                if {[llength $extra]} {append line " || netgen: " [join [lmap l $extra {regsub -all {\s+} [string trim $l] " "}] " / "]}
            }
            return [list [expr {$rc != 0}] $line]
        }
        structure {
            lassign [sh tclsh [q $root/kit/structure.tcl] [q $dir] $cell] rc o
            # its own refusals ("structure: ...", e.g. no record, magic's error) are not findings
            if {$rc == 2 || [regexp -line {^(?:STRUCTERR|structure: )} $o]} {did_not_run $check "structure.tcl exit $rc: [oneline [lindex [split [string trim $o] \n] end]]"}
            set fails [regexp -all -inline -line {^(?:FAIL.*|structure FAIL.*)$} $o]
            set msg [expr {[llength $fails] ? [join [lrange $fails 0 3] " / "] : [lindex [split [string trim $o] \n] end]}]
            return [list [expr {$rc != 0}] $msg]
        }
    }
    error "run_check: no check $check"
}

# Spec check: benches on NETLIST over CORNERS, then spec/check.tcl -require ROWS. {red? message}
proc run_spec {f netlist dir {view sch} {faulted 0}} {
    global root
    file delete -force $dir
    file mkdir $dir
    set corners [join [dict get $f corners] ,]
    set par {}
    if {[dict exists $f params] && [dict size [dict get $f params]]} {
        set par [list -param [join [lmap {k v} [dict get $f params] {string cat $k = $v}] ,]]
    }
    foreach b [dict get $f benches] {
        lassign [sh tclsh [q $root/flow/corners.tcl] -bench [q $root/$b] -set $corners -view $view -dut [q $netlist] -out [q $dir/sim] {*}$par] rc o
        if {$rc} {did_not_run spec "bench [file tail $b] failed on the netlist: [oneline [lindex [split [string trim $o] \n] end]]"}
    }
    # -coverage 0: the run is at the fault's named corners only, so the corner-coverage rule (typical + two
    # extremes, a rule of the main job) is not judged; every figure measured is, on both runs alike
    lassign [sh tclsh [q $root/spec/check.tcl] -meas [q $dir/sim] -require [join [dict get $f require] ,] -coverage 0 -out [q $dir/spec]] rc o
    if {$rc == 2} {error "spec checker input error: [oneline $o]"}
    set rows [regexp -all -inline -line {^\S+[ \t]+\S+[ \t].*[ \t](?:PASS|FAIL)(?:[ \t].*)?$} $o]
    set bad [regexp -all -inline -line {^FAIL .*$} $o]
    set msg [join [concat [lmap r $rows {regsub -all {\s+} $r " "}] $bad] " / "]
    set red [expr {$rc != 0}]
    # a trim code window (params code_lo/code_hi): on the faulted copy every best code (DATA code_*)
    # must lie strictly inside it (or on 0/31), else a code outside might do better: not caught
    if {$faulted && [dict exists $f params code_lo] && [dict exists $f params code_hi]} {
        set lo [dict get $f params code_lo]; set hi [dict get $f params code_hi]
        foreach t [glob -nocomplain -directory $dir/sim *.data.tsv] {
            foreach line [split [readf $t] \n] {
                lassign [split $line \t] k cond v
                if {[string match code_* $k] && [string is double -strict $v] && (($v <= $lo && $lo > 0) || ($v >= $hi && $hi < 31))} {
                    set red 0
                    append msg " / WINDOW: best $k [expr {int($v)}] at $cond on the edge of the searched codes $lo..$hi"
                }
            }
        }
    }
    return [list $red $msg]
}

# Extracted netlist of a layout directory, by the block's pex command: path of <cell>_rcx.spice.
proc run_pex {b dir} {
    if {![dict exists $b pex]} {error "block has no pex command: a layout fault cannot be checked by spec"}
    lassign [sh [string map [list @OUT@ [q $dir]] [dict get $b pex]]] rc o
    set n [file join $dir [dict get $b cell]_rcx.spice]
    if {$rc || ![file exists $n]} {error "extraction failed: [oneline [lindex [split [string trim $o] \n] end]]"}
    return $n
}
# A spec message is the checker's lines joined by " / ": the regexp must match within one line.
proc line_match {re msg} {
    foreach l [split [string map [list " / " \x01] $msg] \x01] {if {[regexp -- $re $l]} {return 1}}
    return 0
}

# ---------------- edit helpers (a fault's edit script runs in namespace fx) ----------------
namespace eval fx {
    variable dir ""; variable cell ""; variable mcmds ""; variable saves {}; variable netlist ""
}
proc fx::mag {c} {
    variable dir
    set f [file join $dir $c.mag]
    if {![file exists $f]} {error "no cell $c in the layout copy"}
    set rects {}; set labels {}; set uses {}; set layer ""; set use ""
    foreach line [split [readf $f] \n] {
        if {[regexp {^<< (\S+) >>} $line - layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - a b cc d]} {dict lappend rects $layer [list $a $b $cc $d]; continue}
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\s*$} $line - l a b cc d t]} {lappend labels [list $t $l $a $b $cc $d]; continue}
        if {[regexp {^use (\S+)\s+(\S+)} $line - def name]} {set use [list $name $def]; continue}
        if {$use ne "" && [regexp {^transform (.*)$} $line - tr]} {lappend uses [list {*}$use $tr]; set use ""}
    }
    return [dict create rects $rects labels $labels uses $uses]
}
# internal units per um (5 nm grid with magscale 1 2)
proc fx::ipu {c} {
    variable dir
    if {![regexp -line {^magscale (\d+) (\d+)} [readf [file join $dir $c.mag]] - a b]} {set a 1; set b 1}
    return [expr {100.0 * $b / $a}]
}
proc fx::rec {c} {
    variable dir
    set f [file join $dir $c.rec.tcl]
    if {![file exists $f]} {error "no record $c.rec.tcl in the layout copy"}
    return [dict create {*}[regsub -all -line {^#.*$} [readf $f] ""]]
}
proc fx::magic {script} {variable mcmds; append mcmds $script \n}
# Remove file NAME (a plain file name) of the layout copy, e.g. the reference netlist <cell>.ref.spice:
# a check that then cannot run must come out ERROR (self-test lvs_not_run).
proc fx::remove {name} {
    variable dir
    if {[file tail $name] ne $name || $name in {. ..}} {error "parameter remove=$name out of range: legal a file name of the layout copy"}
    set f [file join $dir $name]
    if {![file isfile $f]} {error "no file $name in the layout copy"}
    file delete $f
    return "removed $name from the copy"
}
proc fx::touch {c} {variable saves; if {$c ni $saves} {lappend saves $c}}
# instance of the top cell: {name def transform}
proc fx::inst {name} {
    variable cell
    set u [lsearch -inline -index 0 [dict get [mag $cell] uses] $name]
    if {$u eq ""} {error "no instance $name in $cell"}
    return $u
}
proc fx::xf {tr x y} {
    lassign $tr a b c d e f
    return [list [expr {$a*$x + $b*$y + $c}] [expr {$d*$x + $e*$y + $f}]]
}
# A guard ring INST/RING of the block record (or RING of the top cell): erase its four sides
# (every layer) inside the kit cell that drew it.
proc fx::ring_delete {name} {
    variable cell
    set parts [split $name /]
    if {[llength $parts] == 2} {
        lassign $parts iname rname
        set sub [lindex [inst $iname] 1]
    } else {
        set sub $cell; set rname $name
    }
    set r [lsearch -inline -index 1 [lmap g [dict get [rec $sub] rings] {list $g [dict get $g name]}] $rname]
    if {$r eq ""} {error "no ring $rname in $sub.rec.tcl"}
    set g [lindex $r 0]
    lassign [dict get $g bbox] x1 y1 x2 y2
    lassign [dict get $g inner] i1 j1 i2 j2
    set s "load $sub -silent\n"
    foreach b [list [list $x1 $y1 $x2 $j1] [list $x1 $j2 $x2 $y2] [list $x1 $y1 $i1 $y2] [list $i2 $y1 $x2 $y2]] {
        append s "box [join [lmap v $b {format %sum $v}] { }]\nerase *\n"
    }
    magic $s
    touch $sub
}
# The label NET in the top cell and the straight strip of its layer (plus contacts) it sits on.
# Returns {layer strip-x1 y1 x2 y2 contact-x-intervals}, horizontal strips only.
proc fx::strip {net} {
    variable cell
    set m [mag $cell]
    set lab [lsearch -inline -index 0 [dict get $m labels] $net]
    if {$lab eq ""} {error "no label $net in cell $cell"}
    lassign $lab - layer lx1 ly1 lx2 ly2
    set cts [dict get {metal1 {viali via1 via} metal2 {via1 via2 via} metal3 {via2 via3} metal4 {via3 via4} metal5 {via4}} $layer]
    set rr [dict get $m rects]
    # the rect of the label's layer under the label
    set base ""
    foreach r [expr {[dict exists $rr $layer] ? [dict get $rr $layer] : {}}] {
        lassign $r a b c d
        if {$a <= $lx2 && $lx1 <= $c && $b <= $ly1 && $ly2 <= $d && ($base eq "" || $c - $a > [lindex $base 2] - [lindex $base 0])} {set base $r}
    }
    if {$base eq ""} {error "label $net has no $layer shape under it in $cell"}
    lassign $base bx1 by1 bx2 by2
    if {$bx2 - $bx1 <= $by2 - $by1} {error "label $net sits on a vertical or square $layer shape: only horizontal strips are supported"}
    # every rect of the layer or its contacts spanning the strip's full height, chained in x
    set segs {}; set contacts {}
    foreach l [list $layer {*}$cts] {
        if {![dict exists $rr $l]} continue
        foreach r [dict get $rr $l] {
            lassign $r a b c d
            if {$b <= $by1 && $d >= $by2} {lappend segs [list $a $c]; if {$l ne $layer} {lappend contacts [list $a $c]}}
        }
    }
    set segs [lsort -integer -index 0 $segs]
    set x1 $bx1; set x2 $bx2
    set grow 1
    while {$grow} {
        set grow 0
        foreach s $segs {
            lassign $s a c
            if {$a <= $x2 && $c > $x2} {set x2 $c; set grow 1}
            if {$c >= $x1 && $a < $x1} {set x1 $a; set grow 1}
        }
    }
    set contacts [lsort -integer -index 0 [lmap s $contacts {expr {[lindex $s 0] >= $x1 && [lindex $s 1] <= $x2 ? $s : [continue]}}]]
    return [list $layer $x1 $by1 $x2 $by2 $contacts]
}
# Longest contact-free stretch of a strip between two consecutive contacts: {a b}.
proc fx::longest_gap {contacts} {
    if {[llength $contacts] < 2} {error "the strip has [llength $contacts] contact(s): no stretch between two contacts to cut"}
    set best {}; set bl -1
    for {set i 1} {$i < [llength $contacts]} {incr i} {
        set a [lindex $contacts [expr {$i-1}] 1]; set b [lindex $contacts $i 0]
        if {$b - $a > $bl} {set bl [expr {$b-$a}]; set best [list $a $b]}
    }
    return $best
}
# Open net NET: cut its routed strip (the shape its label sits on) in the middle of the longest
# stretch between two contacts, over WIDTH um.
proc fx::cut_net {net {width 0.5}} {
    variable cell
    lassign [strip $net] layer x1 y1 x2 y2 contacts
    lassign [longest_gap $contacts] a b
    set ipu [ipu $cell]
    set w [expr {round($width*$ipu)}]
    if {$b - $a < $w + 2} {error "net $net: stretch between contacts ($a..$b) narrower than the cut"}
    set cx [expr {($a+$b)/2}]
    magic "load $cell -silent\nbox [expr {$cx - $w/2}] [expr {$y1-2}] [expr {$cx - $w/2 + $w}] [expr {$y2+2}]\nerase $layer"
    touch $cell
    return "cut $layer of $net at x=[format %.3f [expr {$cx/$ipu}]] um"
}
# Spacing fault: a W x H um rect of the strip's layer GAP um beside (above|below) the routed strip of
# NET, in the middle of its longest contact-free stretch. Refused when any other shape of that
# layer in the top cell is within 1 um of the new rect.
proc fx::spacing_near {net side gap {w 1.0} {h 0.5}} {
    variable cell
    if {$side ni {above below}} {error "parameter side=$side out of range: legal above|below"}
    lassign [strip $net] layer x1 y1 x2 y2 contacts
    lassign [longest_gap $contacts] a b
    set ipu [ipu $cell]
    set cx [expr {($a+$b)/2}]
    set wi [expr {round($w*$ipu)}]; set hi [expr {round($h*$ipu)}]; set gi [expr {round($gap*$ipu)}]
    set rx1 [expr {$cx - $wi/2}]; set rx2 [expr {$rx1 + $wi}]
    if {$side eq "below"} {set ry2 [expr {$y1 - $gi}]; set ry1 [expr {$ry2 - $hi}]} else {set ry1 [expr {$y2 + $gi}]; set ry2 [expr {$ry1 + $hi}]}
    set m [expr {round($ipu)}]
    foreach r [dict get [dict get [mag $cell] rects] $layer] {
        lassign $r p q s t
        if {$q >= $y1 && $t <= $y2 && $p >= $x1 && $s <= $x2} continue
        if {$p < $rx2 + $m && $s > $rx1 - $m && $q < $ry2 + $m && $t > $ry1 - $m} {error "spacing fault next to $net: another $layer shape ($r) within 1 um of the planted rect"}
    }
    magic "load $cell -silent\nbox $rx1 $ry1 $rx2 $ry2\npaint $layer"
    touch $cell
    return "$layer rect $w x $h um $gap um $side the $net strip"
}
# Port PORT of instance INST in top-cell internal units: {layer cx cy}
proc fx::port {iname pname} {
    variable cell
    lassign [inst $iname] - sub tr
    set p [lsearch -inline -index 1 [lmap g [dict get [rec $sub] ports] {list $g [dict get $g name]}] $pname]
    if {$p eq ""} {error "no port $pname in $sub.rec.tcl (instance $iname)"}
    set g [lindex $p 0]
    set ipu [ipu $cell]
    lassign [dict get $g bbox] x1 y1 x2 y2
    lassign [xf $tr [expr {round(($x1+$x2)/2.0*$ipu)}] [expr {round(($y1+$y2)/2.0*$ipu)}]] x y
    return [list [dict get $g layer] $x $y]
}
# Metal short between two ports of one instance (e.g. across a ladder segment): a via stack from
# each port up to metal4 and a metal4 L-route between them.
proc fx::short {iname pa pb} {
    variable cell
    set ipu [ipu $cell]
    set h [expr {round(0.2*$ipu)}]
    set stack {metal1 {via1 via2 via3} metal2 {via2 via3} metal3 {via3} metal4 {}}
    set s "load $cell -silent\n"
    set pts {}
    foreach p [list $pa $pb] {
        lassign [port $iname $p] l x y
        if {![dict exists $stack $l]} {error "port $iname/$p on $l: no via stack to metal4"}
        foreach v [dict get $stack $l] {append s "box [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]\npaint $v\n"}
        lappend pts $x $y
    }
    lassign $pts xa ya xb yb
    append s "box [expr {min($xa,$xb)-$h}] [expr {$ya-$h}] [expr {max($xa,$xb)+$h}] [expr {$ya+$h}]\npaint metal4\n"
    append s "box [expr {$xb-$h}] [expr {min($ya,$yb)-$h}] [expr {$xb+$h}] [expr {max($ya,$yb)+$h}]\npaint metal4\n"
    magic $s
    touch $cell
    return "metal4 short $iname/$pa - $iname/$pb"
}
# Re-size one device of a kit cell in the layout only: the INDEX-th (0-based, left to right)
# non-dummy gencell device of instance INST is replaced, at the same origin, by a gencell of the
# same type with the given parameters changed (e.g. w 4.2).
proc fx::resize_device {iname index args} {
    variable dir; variable cell
    # INST "." = a device drawn directly in the top cell (a flat block layout such as latch_bank)
    set sub [expr {$iname eq "." ? $cell : [lindex [inst $iname] 1]}]
    set ipu [ipu $sub]
    set dums [dict get [rec $sub] dummies]
    set devs {}
    foreach u [dict get [mag $sub] uses] {
        lassign $u name def tr
        if {![string match sky130_fd_pr__* $def]} continue
        lassign $tr a b c d e f
        set isdum 0
        foreach g $dums {
            lassign [dict get $g bbox] x1 y1 x2 y2
            if {$c >= $x1*$ipu && $c <= $x2*$ipu && $f >= $y1*$ipu && $f <= $y2*$ipu} {set isdum 1}
        }
        if {!$isdum} {lappend devs [list $name $def $tr $c]}
    }
    set devs [lsort -integer -index 3 $devs]
    if {$index < 0 || $index >= [llength $devs]} {error "parameter index=$index out of range: legal 0..[expr {[llength $devs]-1}] (non-dummy devices of $iname)"}
    lassign [lindex $devs $index] name def tr
    lassign $tr a b c d e f
    if {"$a $b $d $e" ne "1 0 0 1"} {error "device $name of $iname is rotated or mirrored: not supported"}
    set d [readf [file join $dir $def.mag]]
    if {![regexp -line {^string gencell (\S+)} $d - gtype] || ![regexp -line {^string parameters (.*)$} $d - params]} {error "device $name ($def) is not a gencell"}
    set p {}
    dict for {k v} $params {if {[string is double -strict $v]} {dict set p $k $v}}
    set old {}
    foreach {k v} $args {
        if {![dict exists $p $k]} {error "parameter $k of $def out of range: legal [join [dict keys $p] {, }]"}
        lappend old "$k [dict get $p $k]->$v"
        dict set p $k $v
    }
    magic [string map [list @S@ $sub @N@ $name @T@ $gtype @P@ [list $p] @X@ $c @Y@ $f] {
load @S@ -silent
select cell @N@
delete
select clear
box @X@ @Y@ @X@ @Y@
magic::gencell sky130::@T@ fault_dev {*}@P@
select cell fault_dev
lassign [box values] x1 y1 x2 y2
move to [expr {@X@ - ($x2-$x1)/2}] [expr {@Y@ - ($y2-$y1)/2}]
set ::fx_newdef [lindex [lindex [what -list] 2] 0 1]
select clear
}]
    touch $sub
    touch ::fx_newdef
    return "device $iname/$name $gtype [join $old {, }]"
}
# Schematic edits: set KEY=VALUE on every device line matching the instance glob INST (inside
# .subckt SUBCKT, default the block's cell); the key must exist on the line.
proc fx::param {inst key value {subckt ""}} {
    variable netlist; variable cell
    if {$subckt eq ""} {set subckt $cell}
    set lines [split [readf $netlist] \n]
    set in 0; set n 0; set old {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $l]} {set in 1; continue}
        if {$in && [regexp -nocase {^\.ends} $l]} {set in 0; continue}
        if {!$in || ![string match -nocase $inst [lindex $l 0]]} continue
        if {![regexp -nocase "(\\s$key=)(\\S+)" $l - - v]} {error "parameter $key not on device [lindex $l 0] in .subckt $subckt"}
        lappend old $v
        lset lines $i [regsub -nocase "(\\s$key=)\\S+" $l "\\1$value"]
        incr n
    }
    if {!$n} {error "no device matching $inst in .subckt $subckt of [file tail $netlist]"}
    writef $netlist [join $lines \n]
    return "$n device(s) $inst in $subckt: $key [lsort -unique $old] -> $value"
}
# Remove every device matching the instance glob INST (with its + continuation lines) from
# .subckt SUBCKT (default the block's cell), e.g. the data devices of a feedback inverter.
proc fx::delete {inst {subckt ""}} {
    variable netlist; variable cell
    if {$subckt eq ""} {set subckt $cell}
    set in 0; set n 0; set out {}; set gone {}; set skip 0
    foreach l [split [readf $netlist] \n] {
        if {$skip && [string match +* $l]} continue
        set skip 0
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $l]} {set in 1}
        if {$in && [regexp -nocase {^\.ends} $l]} {set in 0}
        if {$in && ![regexp {^[.*+]} $l] && [string trim $l] ne "" && [string match -nocase $inst [lindex [split [string trim $l]] 0]]} {
            lappend gone [lindex [split [string trim $l]] 0]; incr n; set skip 1; continue
        }
        lappend out $l
    }
    if {!$n} {error "no device matching $inst in .subckt $subckt of [file tail $netlist]"}
    writef $netlist [join $out \n]
    return "$subckt: deleted [join $gone { }]"
}
# Replace the model (last non-parameter word) of device INST in .subckt SUBCKT.
proc fx::model {inst newmodel {subckt ""}} {
    variable netlist; variable cell
    if {$subckt eq ""} {set subckt $cell}
    set lines [split [readf $netlist] \n]
    set in 0; set n 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $l]} {set in 1; continue}
        if {$in && [regexp -nocase {^\.ends} $l]} {set in 0; continue}
        if {!$in || ![string equal -nocase $inst [lindex $l 0]]} continue
        set w [lsearch -all -inline -not -glob $l *=*]
        set old [lindex $w end]
        lset lines $i [regsub "\\m[string map {. \\.} $old]\\M" $l $newmodel]
        incr n
    }
    if {!$n} {error "no device $inst in .subckt $subckt of [file tail $netlist]"}
    writef $netlist [join $lines \n]
    return "$inst in $subckt: model $old -> $newmodel"
}

# Apply the queued magic commands to the layout copy and save the touched cells.
proc apply_magic {dir cell} {
    global root
    set ipu [expr {round([fx::ipu $cell])}]
    set LB \x7b; set RB \x7d
    set s "cd [list $dir]\nif ${LB}\[catch ${LB}\n"
    append s [string map [list @C@ $cell @I@ $ipu] {load @C@ -silent
snap internal
box 0 0 1um 1um
if {[lindex [box values] 2] != @I@} {error "internal units per um [lindex [box values] 2], expected @I@"}
}]
    append s $fx::mcmds
    foreach c $fx::saves {
        if {$c eq "::fx_newdef"} {append s "load \$::fx_newdef -silent\nsave \$::fx_newdef\n"} else {append s "load $c -silent\nsave $c\n"}
    }
    append s "puts FAULTOK\n${RB} err\]${RB} ${LB}puts \"FAULTERR \$err\"${RB}\nquit -noprompt\n"
    set scr [file join $dir _fault.tcl]
    writef $scr $s
    catch {exec magic -dnull -noconsole -rcfile [file join $root kit magicrc] $scr < /dev/null 2>@1} o
    set fh [open [file join $dir _fault.log] w]; puts $fh $o; close $fh
    if {[regexp -line {FAULTERR (.*)$} $o - e]} {error "magic: $e"}
    if {![string match *FAULTOK* $o]} {error "magic ended without applying the edit (see $dir/_fault.log)"}
}

# ---------------- one fault ----------------
# The baseline keys a fault needs: {key check} per check (layout checks are shared per block, spec
# checks per block/benches/corners/rows).
proc baseline_keys {f} {
    set keys {}
    foreach c [dict get $f check] {
        if {$c eq "spec"} {
            set v [expr {[dict get $f view] eq "layout" ? "pexspec" : "spec"}]
            set p [expr {[dict exists $f params] ? [dict get $f params] : ""}]
            lappend keys [list baseline/[dict get $f block]/$v/[dict get $f benches]/[dict get $f corners]/[dict get $f require]/$p $c]
        } else {
            lappend keys [list baseline/[dict get $f block]/$c $c]
        }
    }
    return $keys
}
# The unfaulted result {red msg} of check C for fault F (memoized per key).
proc baseline {f c} {
    global out
    set b [read_block [dict get $f block]]
    set cell [dict get $b cell]
    foreach kc [baseline_keys $f] {
        lassign $kc key kcheck
        if {$kcheck ne $c} continue
        set sdir [file join $out _base [regsub -all {[^A-Za-z0-9_.-]+} [string range $key 9 end] _]]
        if {[dict get $f view] eq "schematic"} {
            return [memo $key {run_spec $f [file join $::root [dict get $b schematic]] $sdir}]
        }
        set bdir [layout_base [dict get $f block]]
        if {$c eq "spec"} {return [memo $key {run_spec $f [run_pex $b [layout_copy $bdir $sdir/layout]] $sdir/spec pex}]}
        return [memo $key {run_check $c [layout_copy $bdir $sdir] $cell}]
    }
    error "baseline: fault [dict get $f name] has no check $c"
}
# Plant and check one fault: {status check message}.
proc run_fault {file} {
    global out root
    set status ERROR; set chk "-"; set msg ""
    set rc [catch {
        set f [read_fault $file]
        set name [dict get $f name]
        set b [read_block [dict get $f block]]
        set cell [dict get $b cell]
        set fdir [file join $out $name]
        file delete -force $fdir
        set fx::mcmds ""; set fx::saves {}; set fx::cell $cell
        set chk [join [dict get $f check] ,]
        if {[dict get $f view] eq "layout"} {
            set bdir [layout_base [dict get $f block]]
            # unfaulted copy must pass every check this fault uses: a fault counts only against a green baseline
            foreach c [dict get $f check] {
                lassign [baseline $f $c] bred bmsg
                if {$bred} {error "check $c already fails on the unfaulted copy: $bmsg"}
            }
            set cdir [layout_copy $bdir [file join $fdir layout]]
            set fx::dir $cdir
            set what [namespace eval fx [dict get $f edit]]
            if {$fx::mcmds ne ""} {apply_magic $cdir $cell}
            set red 1; set msgs {}
            foreach c [dict get $f check] {
                if {$c eq "spec"} {
                    lassign [run_spec $f [run_pex $b $cdir] [file join $fdir spec] pex 1] r m
                    set ok [expr {$r && [line_match [dict get $f expect $c] $m]}]
                } else {
                    lassign [run_check $c $cdir $cell] r m
                    set ok [expr {$r && [regexp -- [dict get $f expect $c] $m]}]
                }
                lappend msgs "$c: $m"
                if {!$ok} {set red 0}
            }
        } else {
            set sch [file join $root [dict get $b schematic]]
            lassign [baseline $f spec] bred bmsg
            if {$bred} {error "check spec already fails on the unfaulted copy: $bmsg"}
            file mkdir $fdir
            set fx::netlist [file join $fdir [file tail $sch]]
            file copy $sch $fx::netlist
            set what [namespace eval fx [dict get $f edit]]
            lassign [run_spec $f $fx::netlist [file join $fdir spec] sch 1] r m
            set red [expr {$r && [line_match [dict get $f expect spec] $m]}]
            set msgs [list "spec: $m"]
        }
        set status [expr {$red ? "CAUGHT" : "MISSED"}]
        set msg "[expr {$what ne "" ? "($what) " : ""}][join $msgs { ; }]"
    } err]
    if {$rc} {set status ERROR; set msg "fault not applied / not checked: $err"}
    return [list $status $chk [oneline $msg]]
}

# ---------------- task mode (a child of the scheduler below) ----------------
#   -task base BLOCK | -task baseline FAULTFILE CHECK | -task fault FAULTFILE
if {$task ne ""} {
    lassign $task kind a1 a2
    switch -- $kind {
        base     {catch {layout_base $a1}}
        baseline {catch {baseline [read_fault $a1] $a2}}
        fault {
            set t0 [clock milliseconds]
            set name [file rootname [file tail $a1]]
            lassign [run_fault $a1] status chk msg
            set dt [expr {([clock milliseconds]-$t0)/1000.0}]
            file mkdir [file join $out $name]
            writef [file join $out $name result.tsv] "[join [list $name $status $chk $msg] \t]\n"
            puts [format "%-6s %-28s %-10s %s (%.1f s)" $status $name $chk $msg $dt]
        }
        default {die "unknown task $kind"}
    }
    exit 0
}

# ---------------- scheduler ----------------
# Tasks: the layout base of each block a layout fault uses, the unfaulted result of each distinct
# check (after its base), then every fault (after its baselines); up to -jobs tasks at once
# (default $NPROC, else nproc), each a child process "tclsh flow/faults.tcl -task ...".
file delete -force $out
file mkdir $out
# every simulation of every task takes one of -jobs shared slots (SIM_SLOTS, flow/simlib.tcl): the tasks'
# corner runs together never run more than -jobs ngspice at once (not -jobs x NPROC); a caller's own
# SIM_SLOTS (a test suite sharing its slots) is kept
if {![info exists ::env(SIM_SLOTS)] || $::env(SIM_SLOTS) eq ""} {set ::env(SIM_SLOTS) [file normalize [file join $out _slots]]:$jobs}
set T0 [clock milliseconds]
set tasks {}   ;# id -> {cmd deps}
set order {}
foreach file $files {
    set name [file rootname [file tail $file]]
    set deps {}
    if {![catch {read_fault $file} f] && ![catch {read_block [dict get $f block]}]} {
        set bid ""
        if {[dict get $f view] eq "layout"} {
            set bid base/[dict get $f block]
            if {![dict exists $tasks $bid]} {dict set tasks $bid [list [list base [dict get $f block]] {}]}
        }
        foreach kc [baseline_keys $f] {
            lassign $kc key c
            if {![dict exists $tasks $key]} {dict set tasks $key [list [list baseline $file $c] [expr {$bid eq "" ? {} : [list $bid]}]]}
            lappend deps $key
        }
    }
    dict set tasks fault/$name [list [list fault $file] $deps]
    lappend order $name
}
set state {}    ;# id -> done
array set tout {}
set running 0
# start order: the longest chains first: spec checks on an extracted
# layout (extraction + benches, minutes), then spec checks on a schematic, then the signoff checks
# (seconds), so the long ones do not start last and run alone at the end
proc rank {id} {
    global tasks pexblocks
    switch -glob -- $id {
        base/*     {return [expr {[string range $id 5 end] in $pexblocks ? 0 : 1}]}
        baseline/* {return [expr {[string match */pexspec/* $id] ? 0 : [string match */spec/* $id] ? 1 : 2}]}
        default    {
            lassign [lindex [dict get $tasks $id] 0] - file
            if {[catch {read_fault $file} f] || "spec" ni [dict get $f check]} {return 2}
            return [expr {[dict get $f view] eq "layout" ? 0 : 1}]
        }
    }
}
set pexblocks {}
foreach file $files {
    if {![catch {read_fault $file} f] && [dict get $f view] eq "layout" && "spec" in [dict get $f check]} {lappend pexblocks [dict get $f block]}
}
# bases first (everything waits for them), then by rank: the rank-0 baselines and faults before any
# rank-1 task, so a long fault starts as soon as its baseline is done instead of after every baseline
set pending [lsort -command {apply {{a b} {expr {[rank $a] - [rank $b]}}}} [lsearch -all -inline [dict keys $tasks] base/*]]
foreach r {0 1 2} {
    foreach kind {baseline/* fault/*} {
        foreach id [lsearch -all -inline [dict keys $tasks] $kind] {if {[rank $id] == $r} {lappend pending $id}}
    }
}
proc task_done {id ch} {
    global running state tout
    append tout($id) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        if {[string match fault/* $id]} {puts -nonewline $tout($id); flush stdout}
        dict set state $id 1
        incr running -1
    }
}
while {[llength $pending] || $running} {
    set still {}
    foreach id $pending {
        set ready [expr {$running < $jobs}]
        foreach d [lindex [dict get $tasks $id] 1] {if {![dict exists $state $d]} {set ready 0}}
        if {!$ready} {lappend still $id; continue}
        set cmd [list [info nameofexecutable] [file join $root flow faults.tcl] -out $out -task {*}[lindex [dict get $tasks $id] 0]]
        set ch [open |[list {*}$cmd 2>@1] r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list task_done $id $ch]
        incr running
    }
    set pending $still
    if {$running} {vwait running}
}
set results {}
set ncaught 0; set nmissed 0; set nerr 0
foreach name $order {
    set rf [file join $out $name result.tsv]
    if {[file exists $rf]} {
        set line [string trimright [readf $rf] \n]
    } else {
        set line [join [list $name ERROR - "fault task wrote no result"] \t]
        puts [format "%-6s %-28s %-10s %s" ERROR $name - "fault task wrote no result"]
    }
    switch [lindex [split $line \t] 1] {CAUGHT {incr ncaught} MISSED {incr nmissed} default {incr nerr}}
    lappend results $line
}
writef [file join $out results.tsv] "[join $results \n]\n"
set dt [expr {([clock milliseconds]-$T0)/1000.0}]
puts "faults: [llength $files] planted, $ncaught caught, $nmissed missed, $nerr error(s) ([format %.1f $dt] s, $jobs jobs)"
exit [expr {$ncaught == [llength $files] ? 0 : 1}]
