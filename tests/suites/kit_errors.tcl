# kit/generate.tcl with an illegal parameter: exit 1, a message naming the parameter (and, for
# range errors, its legal range), and no OUTDIR (nor temporary directory) left behind.
# Table: kit/sweep/errors.tsv  (gen <TAB> key=value ... <TAB> expected parameter name).
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
proc shq {s} {return '[string map {' '\\''} $s]'}
set base [file join build test kit_errors]
file delete -force $base
file mkdir $base
set n 0
set fh [open kit/sweep/errors.tsv]; set rows [split [read $fh] \n]; close $fh
foreach row $rows {
    if {[string trim $row] eq "" || [string match #* [string trim $row]]} continue
    set f [split $row \t]
    set gen [lindex $f 0]; set expect [lindex $f end]
    set kv {}
    foreach p [lrange $f 1 end-1] {
        if {![regexp {^([^=]+)=(.*)$} $p - k v]} {error "errors.tsv: bad field '$p' in: $row"}
        lappend kv $k $v
    }
    incr n
    set cell err_${gen}_$n
    set out [file join $base $cell]
    ::t::case "$gen/[join [lrange $f 1 end-1] ,]" {
        lassign [::t::run tclsh kit/generate.tcl $gen $cell $out {*}[lmap x $kv {shq $x}]] rc msg
        set left [glob -nocomplain $out $out.tmp*]
        set msg [string trim $msg]
        set named [regexp "parameter $expect=|unknown parameter $expect=" $msg]
        set ranged [regexp {legal } $msg]
        if {$rc == 1 && $named && $ranged && ![llength $left]} {
            list 1 $msg
        } else {
            list 0 "rc=$rc named=$named legal-range=$ranged left-behind={$left} msg: $msg"
        }
    }
}
::t::case table-not-empty {expr {$n > 0}}
# The table must be able to fail: a legal parameter set is not reported as an error.
::t::case legal-set-generates {
    set out [file join $base ok_ring]
    lassign [::t::run tclsh kit/generate.tcl ring ok_ring $out w 2 h 2] rc msg
    list [expr {$rc == 0 && [file exists $out/ok_ring.mag]}] $msg
}
