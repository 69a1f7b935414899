# Kit sweep: every row of kit/sweep/*.tsv (gen <TAB> cell <TAB> key=value ...; '#' comments) is
# generated into build/sweep/CELL, signed off (Magic DRC, KLayout DRC, LVS) and structure-checked,
# in parallel over $NPROC jobs (default: nproc). One case per (cell, step).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
set nproc [expr {[info exists env(NPROC)] && [string is integer -strict $env(NPROC)] && $env(NPROC) > 0 ? $env(NPROC) : [exec nproc]}]
set jobs {}
foreach tsv [lsort [glob -nocomplain kit/sweep/*.tsv]] {
    if {[file tail $tsv] eq "errors.tsv"} continue
    set fh [open $tsv]; set rows [split [read $fh] \n]; close $fh
    foreach row $rows {
        if {[string trim $row] eq "" || [string match #* [string trim $row]]} continue
        set f [split $row \t]
        set kv {}
        foreach p [lrange $f 2 end] {
            if {$p eq ""} continue
            if {![regexp {^([^=]+)=(.*)$} $p - k v]} {error "$tsv: bad field '$p' in: $row"}
            lappend kv $k $v
        }
        lappend jobs [list [lindex $f 0] [lindex $f 1] $kv $tsv]
    }
}
::t::case sweep-not-empty {list [expr {[llength $jobs] > 0}] "[llength $jobs] parameter sets"}
set base [file join build sweep]
file mkdir $base

proc job_cmd {gen cell kv} {
    set dir [file join build sweep $cell]
    set q [join [lmap x $kv {format '%s' [string map {' '\\''} $x]}] " "]
    return "tclsh kit/generate.tcl $gen $cell $dir $q; echo \"@GEN rc=\$?\"; \
        if test -f $dir/$cell.mag; then tclsh flow/signoff/signoff.tcl $dir $cell -steps drc,kdrc,lvs; \
        echo \"@SO rc=\$?\"; tclsh kit/structure.tcl $dir $cell; echo \"@ST rc=\$?\"; fi"
}
set t0 [clock seconds]
proc progress {cell done total} {
    puts [format "sweep: %d/%d done (%s) %ds" $done $total $cell [expr {[clock seconds] - $::t0}]]
    flush stdout
}
set cmds {}
foreach j $jobs {
    lassign $j gen cell kv
    file delete -force [file join build sweep $cell]
    lappend cmds [list $cell [list sh -c [job_cmd $gen $cell $kv]]]
}
set out [dict map {cell r} [::t::parallel $cmds $nproc progress] {lindex $r 1}]
puts "sweep: [llength $jobs] cells in [expr {[clock seconds]-$t0}] s over $nproc jobs"

foreach j $jobs {
    lassign $j gen cell kv
    set o [dict get $out $cell]
    set lines [split $o \n]
    ::t::case $cell/generate {
        list [regexp {@GEN rc=0} $o] [lindex [lsearch -inline -all -regexp $lines {generate:|bk::|error}] 0]
    }
    foreach s {drc kdrc lvs} {
        ::t::case $cell/$s {
            set l [lsearch -inline -regexp $lines "^$s +(PASS|FAIL) "]
            if {$l eq ""} {list 0 "step did not run"} else {list [string match "* PASS *" $l] $l}
        }
    }
    ::t::case $cell/structure {
        set l [lsearch -inline -regexp $lines {^structure (PASS|FAIL)}]
        if {$l eq ""} {list 0 "structure check did not run: [lindex [lsearch -inline -all $lines structure:*] 0]"} else {
            list [expr {[string match "structure PASS*" $l] && [regexp {@ST rc=0} $o]}] $l
        }
    }
}
# LVS alone on damaged copies of one primitive per generator (tests/lvs_damage.tcl), on the sweep cell signed
# off above: sizes just past / inside netgen's tolerance, merged fingers, ports swapped. The fixed list of
# cells; the ring has no device (its LVS compares its one pin): only its pin renamed applies.
source tests/lvs_damage.tcl
foreach {gen cell} {mirror mir_1to8 pair pair_cc ladder lad_n8_ab_dum mimarray mim_dummy pnparray pnp_1to8 fetrows fr_nand_inv ring ring_large} {
    set dir [file join build sweep $cell]
    if {![file exists [file join $dir $cell.lvs.spice]]} {
        ::t::record $cell/lvs-damage FAIL "no extraction of $cell from the sweep (its lvs step did not run)"
        continue
    }
    ::lvsd::cases $dir $cell $cell/lvs-damage-
}
