# The DRC gates of flow/signoff/signoff.tcl (steps drc: Magic drc(full), kdrc: KLayout sky130A_mr), each
# shown failing on a small planted cell and passing on its undamaged twin. The cells are drawn by
# tests/cases/signoff_drc/cells.tcl (README.md there lists them) with the rule values read at test time
# from the kit's Magic tech file and KLayout deck. Garbled tool output comes from wrapper scripts this
# suite writes into build/test/signoff_drc/bin_* and puts first on PATH; their first lines say they are
# deliberate test bugs. Signoff runs and direct Magic runs go side by side over $NPROC jobs.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set nproc [expr {[info exists env(NPROC)] && [string is integer -strict $env(NPROC)] && $env(NPROC) > 0 ? $env(NPROC) : [exec nproc]}]
if {[catch {set PDK_ROOT $env(PDK_ROOT)}]} {set PDK_ROOT /opt/pdk}
set tech [file join $PDK_ROOT sky130A libs.tech magic sky130A.tech]
set deck [file join $PDK_ROOT sky130A libs.tech klayout drc sky130A_mr.drc]
set base [file join $::t::root build test signoff_drc]
file delete -force $base
file mkdir $base

# ---------------------------------------------------------------- rule values, read from the kit
# Magic: the drc section of sky130A.tech; a rule's value is the number of its `spacing` / `width` /
# `area` statement (statements joined over their backslash continuations) whose text ends in "(ID)".
# Units: the drc section's `scalefactor` divides the lambda of the cif output style (`scalefactor N
# nanometers`), so with 10 and 10 a drc unit is 1 nm. Every statement for an ID must agree.
proc magic_rules {tech} {
    set fh [open $tech]; set lines [split [read $fh] \n]; close $fh
    set st {}; set cur ""; set in 0; set lam ""; set dscale ""
    foreach l $lines {
        if {$lam eq "" && [regexp {^\s*scalefactor\s+(\d+)\s+nanometers} $l - v]} {set lam $v}
        if {!$in} {if {[regexp {^drc\s*$} $l]} {set in 1}; continue}
        if {[regexp {^end\s*$} $l]} break
        if {$dscale eq "" && [regexp {^\s*scalefactor\s+(\d+)\s*$} $l - v]} {set dscale $v}
        append cur " " [string trim $l]
        if {[string index $cur end] eq "\\"} {set cur [string range $cur 0 end-1]; continue}
        lappend st [string trim $cur]; set cur ""
    }
    if {$lam eq "" || $dscale eq ""} {error "$tech: no cif scalefactor ($lam) or drc scalefactor ($dscale)"}
    return [list [expr {$lam / 1000.0 / $dscale}] $st]
}
proc mrule {id kind} {
    global MT
    lassign $MT unit st
    set vals {}
    foreach s $st {
        if {![string match "*($id)\"" $s]} continue
        switch -- $kind {
            spacing {set ok [regexp {^spacing\s+\S+\s+\S+\s+(\d+)\s} $s - v]; set u $unit}
            width   {set ok [regexp {^width\s+\S+\s+(\d+)\s} $s - v]; set u $unit}
            area    {set ok [regexp {^area\s+\S+\s+(\d+)\s} $s - v]; set u [expr {$unit * $unit}]}
        }
        if {$ok} {lappend vals [expr {$v * $u}]}
    }
    set vals [lsort -unique -real $vals]
    if {[llength $vals] != 1} {error "sky130A.tech: $kind rule ($id): values {$vals}, want one"}
    return [lindex $vals 0]
}
# KLayout: the sky130A_mr deck's `.space(V, ...).output("ID"`, `.width(V, ...).output("ID"` and
# `.with_area(nil, V).output("ID"` / `.with_area(0..V).output("ID"` (um, um2).
proc krule {id kind} {
    global KD
    set q [string map {. \\.} $id]
    switch -- $kind {
        spacing {set re "\\.space\\((\[0-9.\]+)\[^)\]*\\)\\.output\\(\"$q\""}
        width   {set re "\\.width\\((\[0-9.\]+)\[^)\]*\\)\\.output\\(\"$q\""}
        area    {set re "\\.with_area\\((?:nil,\\s*|0\\.\\.)(\[0-9.\]+)\\)\\.output\\(\"$q\""}
    }
    set vals [lsort -unique -real [lmap {- v} [regexp -all -inline $re $KD] {set v}]]
    if {[llength $vals] != 1} {error "sky130A_mr.drc: $kind rule $id: values {$vals}, want one"}
    return [lindex $vals 0]
}
# layer (magic paint name): Magic spacing/width/area rule, KLayout spacing/width/area rule ("-": none)
set layers {
    li     {li     li.3   li.1    li.6   li.3   li.1    li.6}
    met1   {metal1 met1.2 met1.1  met1.6 m1.2   m1.1    m1.6}
    met2   {metal2 met2.2 met2.1  met2.6 m2.2   m2.1    m2.6}
    met3   {metal3 met3.2 met3.1  met3.6 m3.2   m3.1    m3.6}
    poly   {poly   poly.2 poly.1a -      poly.2 poly.1a -}
}
# The test shapes: W x H um rectangles.
set W 1.0; set H 0.5
set R {}
::t::case rules/read-from-tech-and-deck {
    set MT [magic_rules $tech]
    set fh [open $deck]; set KD [read $fh]; close $fh
    set msg {}
    dict for {ly d} $layers {
        lassign $d paint ms mw ma ks kw ka
        set s [mrule $ms spacing]; set w [mrule $mw width]
        if {$s != [krule $ks spacing]} {error "$ly spacing: Magic $ms $s um, KLayout $ks [krule $ks spacing] um"}
        if {$w != [krule $kw width]} {error "$ly width: Magic $mw $w um, KLayout $kw [krule $kw width] um"}
        set a 0
        if {$ma ne "-"} {
            set a [mrule $ma area]
            if {abs($a - [krule $ka area]) > 1e-9} {error "$ly area: Magic $ma $a um2, KLayout $ka [krule $ka area] um2"}
        }
        # the shapes break no rule of their own: width and area at or above the rules
        if {$H < $w || $W * $H < $a} {error "$ly: test shape $W x $H um under width $w or area $a"}
        dict set R $ly [dict create paint $paint space $s width $w area $a mrule $ms krule $ks]
        lappend msg [format "%s space %g width %g area %g" $ly $s $w $a]
    }
    list 1 "Magic = KLayout: [join $msg {; }]; shapes $W x $H um"
}

# ---------------------------------------------------------------- cells
# name -> {dir cell steps}: every signoff run of the first batch
set cells {}
proc cell {name steps} {
    global cells base
    dict set cells $name [list [file join $base $name] sd_$name $steps]
    return [file join $base $name]
}
set draw {}
# 1. spacing 0.01 um inside the rule and exactly at it, on four layers
foreach ly {li met1 met3 poly} {
    if {![dict exists $R $ly]} continue
    set p [dict get $R $ly paint]; set s [dict get $R $ly space]
    foreach {tag gap} [list in [expr {$s - 0.01}] at $s] {
        set d [cell ${ly}_$tag drc,kdrc]
        lappend draw [list sdc::pair $d sd_${ly}_$tag $p [format %.3f $gap] $W $H]
    }
}
# 2. across a cell boundary: a metal1 shape of the top cell against the metal1 of a kit ring subcell
set ringdir [file join $base kit_ring]
::t::case hier/kit-ring-generated {
    lassign [::t::run tclsh kit/generate.tcl ring sd_ring $ringdir w 4 h 3] rc msg
    list [expr {$rc == 0}] [lindex [split $msg \n] end]
}
if {[dict exists $R met1]} {
    set s [dict get $R met1 space]
    foreach {tag gap} [list in [expr {$s - 0.01}] at $s] {
        set d [cell hier_$tag drc,kdrc]
        file mkdir $d
        catch {file copy -force [file join $ringdir sd_ring.mag] $d}
        lappend draw [list sdc::hier $d sd_hier_$tag sd_ring [format %.3f $gap] $W $H]
    }
}
# 3. one violation (metal2, 0.01 inside) among poly, li, met1, met2, met3 rows each at its rule
if {[dict size $R] == 5} {
    set rows {}
    foreach ly {poly li met1 met2 met3} {
        set s [dict get $R $ly space]
        lappend rows [list [dict get $R $ly paint] [format %.3f [expr {$ly eq "met2" ? $s - 0.01 : $s}]]]
    }
    set d [cell single drc,kdrc]
    lappend draw [list sdc::rows $d sd_single $rows $W $H 1.5]
}
# 4. a drc(full)-only rule: a bare nwell (no tap), nwell.4
lappend draw [list sdc::bare_nwell [cell nwell drc] sd_nwell 2.0 2.0]
# 5. two rules whose error boxes overlap: met1.2 inside the bare nwell
if {[dict exists $R met1]} {
    lappend draw [list sdc::nwell_pair [cell count drc] sd_count 3.0 2.0 [format %.3f [expr {[dict get $R met1 space] - 0.01}]] $W $H]
}
::t::case cells/drawn {
    set scr [file join $base draw.tcl]
    set fh [open $scr w]
    puts $fh "source [list [file join $::t::root tests cases signoff_drc cells.tcl]]"
    foreach c $draw {puts $fh "if {\[catch {$c} e\]} {puts \"DRAWERR [lindex $c 2]: \$e\"}"}
    puts $fh "quit -noprompt"
    close $fh
    lassign [::t::run magic -dnull -noconsole -rcfile kit/magicrc $scr < /dev/null] rc out
    set bad [lsearch -all -inline -regexp [split $out \n] {^DRAWERR}]
    set missing {}
    foreach c $draw {if {![file exists [file join [lindex $c 1] [lindex $c 2].mag]]} {lappend missing [lindex $c 2]}}
    list [expr {$rc == 0 && ![llength $bad] && ![llength $missing] && [llength $draw] == 13}] \
        "[llength $draw] cells drawn; missing {$missing} [join $bad {; }]"
}
# 6d. layouts without shapes: an empty (0-byte) .mag, a .mag with a header and no shape, no .mag at all
foreach {name text} {empty "" noshape "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n" missing -} {
    set d [cell $name drc,kdrc]
    file mkdir $d
    if {$text ne "-"} {set fh [open [file join $d sd_$name.mag] w]; puts -nonewline $fh [subst -nocommands -novariables $text]; close $fh}
}

# ---------------------------------------------------------------- job runner
# Run jobs {key shell-command ...} over $nproc at a time; returns key -> {exitcode output}.
proc run_jobs {jobs} {
    global nproc jr_queue jr_running jr_out jr_done
    set jr_queue $jobs; set jr_running 0; set jr_out [dict create]; set jr_done 0
    jr_launch
    if {[llength $jobs]} {vwait jr_done}
    set res {}
    dict for {k o} $jr_out {
        set rc 1
        regexp {@RC=(\d+)\s*$} $o - rc
        regsub {@RC=\d+\s*$} $o "" o
        dict set res $k [list $rc [string trim $o]]
    }
    return $res
}
proc jr_read {chan key} {
    global jr_out jr_running
    if {[gets $chan line] >= 0} {dict append jr_out $key "$line\n"; return}
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        catch {close $chan}
        incr jr_running -1
        jr_launch
    }
}
proc jr_launch {} {
    global jr_queue jr_running jr_out jr_done nproc
    while {$jr_running < $nproc && [llength $jr_queue]} {
        set jr_queue [lassign $jr_queue key cmd]
        dict set jr_out $key ""
        set chan [open |[list sh -c "{ $cmd ; } 2>&1; echo \"@RC=\$?\""] r]
        fconfigure $chan -blocking 0 -buffering line
        fileevent $chan readable [list jr_read $chan $key]
        incr jr_running
    }
    if {$jr_running == 0 && ![llength $jr_queue]} {set jr_done 1}
}
proc q {s} {return '[string map {' '\\''} $s]'}
proc signoff_cmd {dir cell steps {path ""}} {
    set env [expr {$path eq "" ? "" : "env PATH=[q $path]:\"\$PATH\" "}]
    return "${env}tclsh flow/signoff/signoff.tcl [q $dir] $cell -steps $steps"
}
# A direct Magic DRC run on a flattened copy of CELL in DIR under STYLE; prints one DIRECT line.
proc direct_cmd {dir cell style} {
    global base
    set scr [file join $base direct_${cell}_[string map {( _ ) _} $style].tcl]
    set fh [open $scr w]
    puts $fh [string map [list @D@ [list $dir] @C@ $cell @S@ $style] {cd @D@
load @C@ -silent
select top cell
flatten @C@_dflat
load @C@_dflat -silent
drc style @S@
select top cell
drc check
drc catchup
set s 0; set r {}
foreach {w b} [drc listall why] {incr s [llength $b]; lappend r "$w ([llength $b])"}
puts "DIRECT style=[drc list style] count=[drc list count total] boxes=$s rules=[join $r {; }]"
quit -noprompt}]
    close $fh
    return "magic -dnull -noconsole -rcfile kit/magicrc [q $scr] < /dev/null"
}

# ---------------------------------------------------------------- batch 1: the real tools
set jobs {}
# the KLayout runs first: they are the long ones
foreach k [lsort [dict keys $cells]] {
    lassign [dict get $cells $k] d c steps
    if {[string match *kdrc* $steps]} {lappend jobs so/$k [signoff_cmd $d $c $steps]}
}
foreach k [lsort [dict keys $cells]] {
    lassign [dict get $cells $k] d c steps
    if {![string match *kdrc* $steps]} {lappend jobs so/$k [signoff_cmd $d $c $steps]}
}
lappend jobs direct/nwell-fast [direct_cmd [file join $base nwell] sd_nwell drc(fast)]
lappend jobs direct/nwell-full [direct_cmd [file join $base nwell] sd_nwell drc(full)]
lappend jobs direct/count-full [direct_cmd [file join $base count] sd_count drc(full)]
set t0 [clock milliseconds]
set OUT [run_jobs $jobs]
puts [format "signoff_drc: batch 1, %d jobs over %d in %.1f s" [expr {[llength $jobs]/2}] $nproc [expr {([clock milliseconds]-$t0)/1000.0}]]

# The result line of STEP in job KEY's output, "" when the step printed none.
proc line_of {key step} {
    global OUT
    if {![dict exists $OUT $key]} {return ""}
    return [lsearch -inline -regexp [split [lindex [dict get $OUT $key] 1] \n] "^$step +(PASS|FAIL) "]
}
# The rules a step's message names with their counts: "id (n); ..." after the first colon.
proc rules_of {l} {
    set r {}
    if {![regexp {: (.*) \(\d+\.\d s\)$} $l - lst]} {return $r}
    foreach item [split $lst ";"] {
        if {[regexp {^\s*(\S.*?) \((\d+)\)\s*$} $item - id n]} {dict set r $id $n}
    }
    return $r
}
# STEP of job KEY failed, naming exactly the one rule RULE.
proc fails_naming {key step rule} {
    set l [line_of so/$key $step]
    if {$l eq ""} {return [list 0 "no $step line: [lindex [dict get $::OUT so/$key] 1]"]}
    set r [rules_of $l]
    list [expr {[string match "$step *FAIL *" $l] && [dict keys $r] eq [list $rule] && ![string match *error:* $l]}] $l
}
proc passes {key step} {
    set l [line_of so/$key $step]
    if {$l eq ""} {return [list 0 "no $step line: [lindex [dict get $::OUT so/$key] 1]"]}
    list [string match "$step *PASS *" $l] $l
}

# 1. spacing, four layers: 0.01 um inside fails naming the layer's spacing rule, at the rule passes
foreach ly {li met1 met3 poly} {
    foreach step {drc kdrc} {
        set rule [lindex [dict get $layers $ly] [expr {$step eq "drc" ? 1 : 4}]]
        ::t::case spacing/$ly-0.01-inside/$step-fails-$rule {fails_naming ${ly}_in $step $rule}
        ::t::case spacing/$ly-at-rule/$step-passes {passes ${ly}_at $step}
    }
}
# 2. across the boundary of the kit ring subcell
foreach step {drc kdrc} {
    set rule [expr {$step eq "drc" ? "met1.2" : "m1.2"}]
    ::t::case hier/ring-met1-0.01-inside/$step-fails-$rule {fails_naming hier_in $step $rule}
    ::t::case hier/ring-met1-at-rule/$step-passes {passes hier_at $step}
}
# 3. a single violation (met2) among five layers: each check names that one rule and no other
::t::case single/met2-among-5-layers/drc-names-only-met2.2 {fails_naming single drc met2.2}
::t::case single/met2-among-5-layers/kdrc-names-only-m2.2 {fails_naming single kdrc m2.2}

# 4. nwell.4: a rule of Magic's drc(full) only
proc direct {key} {
    global OUT
    set o [lindex [dict get $OUT $key] 1]
    if {![regexp -line {^DIRECT style=(\S+) count=(\d+) boxes=(\d+) rules=(.*)$} $o - st n b r]} {
        error "direct magic run printed no result: [string range $o end-300 end]"
    }
    return [list $st $n $b $r]
}
::t::case fullonly/tech-has-nwell.4-in-variants-full-only {
    set fh [open $tech]; set d [read $fh]; close $fh
    set var ""; set found {}
    foreach l [split $d \n] {
        if {[regexp {^\s*variants\s+(\S+)} $l - var]} continue
        if {[string match "*(nwell.4)*" $l]} {lappend found $var}
    }
    list [expr {$found eq "(full)"}] "nwell.4 under variants {$found}"
}
::t::case fullonly/direct-drc-fast-finds-0-boxes {
    lassign [direct direct/nwell-fast] st n b r
    list [expr {$st eq "drc(fast)" && $n == 0 && $b == 0}] "magic style $st: count $n, $b boxes {$r}"
}
::t::case fullonly/direct-drc-full-finds-nwell.4 {
    lassign [direct direct/nwell-full] st n b r
    list [expr {$st eq "drc(full)" && $b > 0 && [string match "*(nwell.4)*" $r]}] "magic style $st: count $n, $b boxes {$r}"
}
::t::case fullonly/signoff-drc-fails-nwell.4 {fails_naming nwell drc nwell.4}

# 5. one number: the printed total equals the sum of the per-rule numbers (two rules, overlapping)
::t::case count/total-equals-sum-of-rules {
    set l [line_of so/count drc]
    if {![regexp {(\d+) error box(?:es)? in (\d+) rules?:} $l - tot nr]} {return [list 0 "no 'N error boxes in M rules' in: $l"]}
    set r [rules_of $l]
    set sum 0; dict for {k v} $r {incr sum $v}
    lassign [direct direct/count-full] st n b -
    list [expr {[string match "drc *FAIL *" $l] && [lsort [dict keys $r]] eq {met1.2 nwell.4} && $sum == $tot && $nr == 2 && $b == $tot}] \
        "$l | sum $sum; magic's own drc list count total $n, boxes $b"
}

# 6d. no shapes: both steps fail; no .mag: the driver stops
foreach name {empty noshape} {
    foreach step {drc kdrc} {
        ::t::case noinput/$name-mag/$step-fails {
            set l [line_of so/$name $step]
            list [expr {[string match "$step *FAIL *" $l] && [string match "*has no shapes*" $l]}] $l
        }
    }
}
::t::case noinput/missing-mag-stops-both-steps {
    lassign [dict get $OUT so/missing] rc o
    list [expr {$rc != 0 && ![string match "*PASS*" $o] && [string match "*no sd_missing.mag*" $o]}] "exit $rc: $o"
}

# ---------------------------------------------------------------- batch 2: garbled tool output
# Wrappers: each in its own bin folder, first on PATH for one signoff run of a copy of the clean
# metal1 at-rule cell (which passes both steps with the real tools, above).
set realmagic [auto_execok magic]
set clean [file join $base met1_at sd_met1_at.kdrc.lyrdb]
set other [file join $base li_at sd_li_at.kdrc.lyrdb]
proc wrapper {name tool body} {
    global base
    set what [expr {[string match *control* $name] ? "TEST STAND-IN (a control, no bug)" : "DELIBERATE TEST BUG"}]
    set bin [file join $base bin_$name]
    file mkdir $bin
    set f [file join $bin $tool]
    set fh [open $f w]
    puts $fh "#!/bin/sh"
    puts $fh "# $what, written by tests/suites/signoff_drc.tcl: a stand-in for `$tool` that"
    puts $fh $body
    close $fh
    file attributes $f -permissions 0755
    return $bin
}
set rep_arg {rep=""; for a in "$@"; do case "$a" in report=*) rep="${a#report=}";; esac; done
[ -n "$rep" ] || { echo "fake klayout: no -rd report=" >&2; exit 9; }}
set half [expr {[file exists $clean] ? [file size $clean] / 2 : 0}]
set fakes [list \
    klayout-not-xml klayout "# writes a report that is not XML and exits 0.\n$rep_arg\nprintf 'DRC run aborted\\n' > \"\$rep\"\nexit 0" \
    klayout-truncated klayout "# writes the first half ($half bytes) of a real clean report of this cell and exits 0.\n$rep_arg\nhead -c $half [q $clean] > \"\$rep\"\nexit 0" \
    klayout-exit1-stale-report klayout "# leaves a real clean report of this cell (from an earlier run) and exits 1.\n$rep_arg\ncp [q $clean] \"\$rep\"\nexit 1" \
    klayout-other-top-cell klayout "# writes a real clean report of another cell (sd_li_at) and exits 0.\n$rep_arg\ncp [q $other] \"\$rep\"\nexit 0" \
    klayout-replay-control klayout "# (control, not a bug) replays the real clean report of this very cell and exits 0: must pass.\n$rep_arg\ncp [q $clean] \"\$rep\"\nexit 0" \
    magic-count-line-stripped magic "# runs the real magic, then deletes the count line from the DRC result (CELL.drc.txt).\n[q $realmagic] \"\$@\"; rc=\$?\nfor a in \"\$@\"; do last=\"\$a\"; done\ncase \"\$last\" in */_so_drc.tcl) for f in \"\$(dirname \"\$last\")\"/*.drc.txt; do \[ -f \"\$f\" \] && sed -i '/^count /d' \"\$f\"; done;; esac\nexit \$rc" \
    magic-exit3 magic "# runs the real magic (which writes a clean result) and then exits 3.\n[q $realmagic] \"\$@\"\nexit 3" \
]
set jobs {}
foreach {name tool body} $fakes {
    set bin [wrapper $name $tool $body]
    set d [file join $base g_$name]
    file mkdir $d
    catch {file copy -force [file join $base met1_at sd_met1_at.mag] $d}
    lappend jobs so/$name [signoff_cmd $d sd_met1_at [expr {$tool eq "magic" ? "drc" : "kdrc"}] $bin]
}
set t0 [clock milliseconds]
set OUT [dict merge $OUT [run_jobs $jobs]]
puts [format "signoff_drc: batch 2, %d jobs over %d in %.1f s" [expr {[llength $jobs]/2}] $nproc [expr {([clock milliseconds]-$t0)/1000.0}]]

::t::case garbled/sources-exist {
    list [expr {[file exists $clean] && [file exists $other] && $half > 1000}] "clean report $clean ($half x 2 bytes), other $other"
}
proc garbled {name step pat} {
    set l [line_of so/$name $step]
    if {$l eq ""} {return [list 0 "no $step line: [lindex [dict get $::OUT so/$name] 1]"]}
    list [expr {[string match "$step *FAIL *" $l] && [string match $pat $l]}] $l
}
::t::case garbled/klayout-not-xml/kdrc-fails {garbled klayout-not-xml kdrc "*is not a report database*"}
::t::case garbled/klayout-truncated/kdrc-fails {garbled klayout-truncated kdrc "*truncated*"}
::t::case garbled/klayout-exit1-stale-report/kdrc-fails {garbled klayout-exit1-stale-report kdrc "*klayout exited abnormally (exit 1*"}
::t::case garbled/klayout-other-top-cell/kdrc-fails {garbled klayout-other-top-cell kdrc "*of top cell 'sd_li_at', not sd_met1_at*"}
::t::case garbled/klayout-replay-control/kdrc-passes {passes klayout-replay-control kdrc}
::t::case garbled/magic-count-line-stripped/drc-fails {garbled magic-count-line-stripped drc "*has no count line*"}
::t::case garbled/magic-exit3/drc-fails {garbled magic-exit3 drc "*exited abnormally (exit 3*"}
