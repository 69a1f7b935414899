# Shared simulation helpers for the corner runner (flow/corners.tcl) and the Monte Carlo
# runner (flow/mc.tcl).  tclsh only.
#
# Corner names:  <fet>[-<res>]_<temp>_<vdd>
#   fet  : tt ss ff sf fs            (FET process corner)
#   res  : tt ll hh                  (resistor/capacitor corner; omitted = tt)
#   temp : m40 27 85  (any integer; m = minus)
#   vdd  : 1v62 1v80 1v98 (any <V>v<mV/10>)
# Examples: tt_27_1v80  ss-hh_m40_1v62  ff-ll_85_1v98

source [file join [file dirname [info script]] pdk.tcl]
namespace eval ::sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fets {tt ss ff sf fs}
    variable ress {tt ll hh}
    variable temps {m40 27 85}
    variable vdds {1v62 1v80 1v98}
    variable typical tt_27_1v80
}

proc ::sim::die {msg} {
    puts stderr $msg
    exit 2
}

# Parse a corner name into a dict {fet res temp vdd name}; error naming the legal values.
proc ::sim::parse_corner {name} {
    variable fets; variable ress
    set parts [split $name _]
    if {[llength $parts] != 3} {
        error "unknown corner '$name': expected <fet>\[-<res>\]_<temp>_<vdd>, e.g. tt_27_1v80 or ss-hh_m40_1v62"
    }
    lassign $parts proc t v
    set pr [split $proc -]
    set fet [lindex $pr 0]
    set res [expr {[llength $pr] > 1 ? [lindex $pr 1] : "tt"}]
    if {[llength $pr] > 2 || $fet ni $fets} {
        error "unknown corner '$name': FET corner '$fet' not one of: $fets"
    }
    if {$res ni $ress} {
        error "unknown corner '$name': resistor corner '$res' not one of: $ress"
    }
    if {![regexp {^(m?)([0-9]+)$} $t -> neg deg] || $deg > 150} {
        error "unknown corner '$name': temperature '$t' not of the form m40, 27, 85 (-150..150 C)"
    }
    set temp [expr {$neg eq "m" ? -$deg : $deg}]
    if {![regexp {^([0-9])v([0-9]{2})$} $v -> vi vf]} {
        error "unknown corner '$name': supply '$v' not of the form 1v62, 1v80, 1v98"
    }
    set vdd [expr {$vi + [scan $vf %d] / 100.0}]
    if {$vdd < 1.0 || $vdd > 2.2} {
        error "unknown corner '$name': supply $vdd V outside 1.00..2.20 V"
    }
    return [dict create name $name fet $fet res $res temp $temp vdd $vdd]
}

# Is this condition the typical one (tt FET, tt resistor, 27 C, 1.80 V)?
proc ::sim::is_typical {name} {
    if {[catch {parse_corner $name} c]} {return 0}
    expr {[dict get $c fet] eq "tt" && [dict get $c res] eq "tt"
          && [dict get $c temp] == 27 && abs([dict get $c vdd] - 1.8) < 1e-9}
}

proc ::sim::full_set {} {
    variable fets; variable ress; variable temps; variable vdds
    set out {}
    foreach f $fets { foreach r $ress { foreach t $temps { foreach v $vdds {
        lappend out [expr {$r eq "tt" ? "${f}_${t}_${v}" : "${f}-${r}_${t}_${v}"}]
    }}}}
    return $out
}

# The sign-off model library: one line "signoff <lib>" of spec/modellib.tsv (docs/hand-analysis.md, "Model
# library"). Every bench, row and view is simulated with it; a bench may not name another ('* lib:' below).
#   ngspice  = libs.tech/ngspice, SkyWater's original (micro-binned) models: its res_xhigh_po applies its
#              temperature coefficient (tc1 -1.47e-3/C) in ngspice 45, its tt_mm mismatch carries the nfet voff
#              term (about 2 x the combined library's subthreshold pair A_VT, measured by flow/modellib.tcl);
#   combined = libs.tech/combined, the recharacterised continuous models: 13 x faster to load, but its
#              behavioural res_xhigh_po body drops the tc in ngspice 45 and its FET mismatch is threshold only.
# The other library is used only by flow/modellib.tcl and by the informative Monte Carlo runs of `make altlib`
# (flow/mc.tcl -lib, blocks/ladder/mc_trim.tcl -lib), which write no .meas file.
proc ::sim::libs {} {return {ngspice combined}}
proc ::sim::signoff_lib {} {
    variable signoff
    if {[info exists signoff]} {return $signoff}
    variable root
    set f [file join $root spec modellib.tsv]
    if {[catch {open $f} fh]} {error "sign-off model library: cannot read $f"}
    set lib ""
    foreach line [split [read $fh] \n] {
        if {[regexp {^signoff\t(\S+)\s*$} $line -> lib]} break
    }
    close $fh
    if {$lib ni [libs]} {error "sign-off model library '$lib' in $f (line 'signoff<TAB>LIB') not one of: [libs]"}
    return [set signoff $lib]
}

# The files of a Monte Carlo run of bench BNAME, view VIEW, library LIB under OUT (flow/mc.tcl writes them,
# blocks/ladder/mc_trim.tcl reads them): dict informative fig dies summary runs. A sign-off run: fig
# <b>.<v>.mc.meas, dies <b>.<v>.mc.tsv, summary <b>.<v>.mc.summary.tsv, runs <b>/<v>/mc. Another library
# (informative, never a .meas file): fig <b>.<v>.mc.<LIB>.tsv, dies .mc.<LIB>.dies.tsv, summary .mc.<LIB>.summary.tsv,
# runs <b>/<v>/mc-<LIB>, so it never overwrites or deletes a sign-off run in the same OUT.
proc ::sim::mc_paths {out bname view lib} {
    set inf [expr {$lib ne [signoff_lib]}]
    set b [file join $out $bname.$view.mc]
    if {$inf} {
        return [dict create informative 1 fig $b.$lib.tsv dies $b.$lib.dies.tsv summary $b.$lib.summary.tsv \
            runs [file join $out $bname $view mc-$lib]]
    }
    return [dict create informative 0 fig $b.meas dies $b.tsv summary $b.summary.tsv runs [file join $out $bname $view mc]]
}

# The first line of a Monte Carlo figure file: dies and seed (flow/unmet.tcl: a Monte Carlo row counts as measured
# over >= 200 dies), corner, and for another library than the sign-off one its name (flow/datasheet.tcl)
proc ::sim::mc_header {n seed corner lib} {
    set h "# mc dies=$n seed=$seed corner=$corner"
    if {$lib ne [signoff_lib]} {append h " lib=$lib (informative: not the sign-off library)"}
    return $h
}

# Write the model include for a corner (FET and resistor corners crossed, as the kit's own .lib
# sections do for one axis at a time).  mm=1 switches mismatch on (the tt_mm style).
# lib: "" = the sign-off library (::sim::signoff_lib), else ngspice or combined (see above).
proc ::sim::write_models {file fet res {mm 0} {lib ""}} {
    if {$lib eq ""} {set lib [signoff_lib]}
    set rc [dict get {tt res_typical__cap_typical ll res_low__cap_low hh res_high__cap_high} $res]
    switch -- $lib {
        ngspice {
            set C [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]
            set params ".param mc_mm_switch=$mm\n.param mc_pr_switch=0"
            set files [list corners/$fet.spice r+c/$rc.spice r+c/${rc}__lin.spice corners/$fet/specialized_cells.spice]
        }
        combined {
            set C [file join $::env(PDK_ROOT) sky130A libs.tech combined]
            set rp [dict get {tt nom ll low hh high} $res]
            set params ".param MC_MM_SWITCH=$mm\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
            set files [list continuous/parameters_fet_$fet.spice continuous/parameters_res_$rp.spice \
                   continuous/parameters_cap_$rp.spice continuous/models_global.spice \
                   continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
                   continuous/models_resistors.spice continuous/models_capacitors.spice \
                   corners/$fet.spice corners/$fet/specialized_cells.spice \
                   rescap/$rc.spice rescap/${rc}__lin.spice]
        }
        default {error "parameter lib='$lib' out of range: legal [join [libs] {, }]"}
    }
    set fh [open $file w]
    puts $fh "* models: FET $fet, resistor/capacitor $res, mismatch $mm, library $lib (flow/simlib.tcl)"
    puts $fh $params
    foreach f $files {
        if {![file exists [file join $C $f]]} {close $fh; error "model file missing: [file join $C $f]"}
        puts $fh ".include [file join $C $f]"
    }
    close $fh
}

# Write DIR/.spiceinit for an ngspice run in DIR: the kit's spinit (ngbehavior=hsa, without which `nf` is
# read differently) plus `set num_threads=1`. ngspice 45 as installed links OpenMP and otherwise runs two
# threads per simulation (cktsetup.c: num_threads unset -> 2), so NPROC runs side by side would load 2 x NPROC
# cores; the house rule is one thread per ngspice run. Every place that starts ngspice writes its .spiceinit
# through this proc (flow/corners.tcl, flow/mc.tcl via ::sim::prepare; blocks/ladder/layout_pex.tcl).
# ngspice prints no thread count; `shell 'grep ^Threads /proc/$$/status 1>&2'` in a .control block ($$ is
# ngspice's own pid there) puts the process's "Threads:" line into the log (flow/demo/bench_nsub.spice does).
proc ::sim::spiceinit {dir} {
    set src [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    set fh [open $src]; set kit [read $fh]; close $fh
    set f [file join $dir .spiceinit]
    set fh [open $f.tmp w]
    puts -nonewline $fh $kit
    if {![string match *\n $kit]} {puts $fh ""}
    puts $fh "* one thread per ngspice run (flow/simlib.tcl ::sim::spiceinit)"
    puts $fh "set num_threads=1"
    close $fh
    file rename -force $f.tmp $f
}

# Read a bench deck and its header directives ("* key: value" lines before the first
# non-comment line).  Returns dict {text ... short {...} mcstat {...} dut ... lib ...}.
# '* lib: LIB' may only name the sign-off library (spec/modellib.tsv): a bench that names another is refused,
# so that no row is measured with a library that flatters it; lib is always the sign-off library here
# (flow/mc.tcl -lib sets another one afterwards for an informative run).
proc ::sim::read_bench {file} {
    if {![file readable $file]} {error "bench not found: $file"}
    set fh [open $file]; set text [read $fh]; close $fh
    set so [signoff_lib]
    set d [dict create text $text short {} mcstat {} dut {} dut_pex {} lib $so file [file normalize $file]]
    foreach line [split $text \n] {
        if {[regexp {^\*\s*(short|mcstat|dut|dut_pex|lib):\s*(.*)$} $line -> k v]} {
            if {$k eq "mcstat"} {dict lappend d mcstat [string trim $v]} else {dict set d $k [string trim $v]}
        }
    }
    if {[dict get $d lib] ne $so} {
        error "bench $file: '* lib: [dict get $d lib]' is not the sign-off model library '$so' (spec/modellib.tsv; docs/hand-analysis.md \"Model library\"): every bench uses it"
    }
    return $d
}

# Make a run directory for one simulation and write its deck.  Substitutions in the bench:
#   {{MODELS}} -> .include of the corner's model file    {{DUT}} -> .include of the DUT netlist
#   {{TEMP}} {{VDD}} {{COND}} {{SEED}} -> values
#   {{P:name=default}} -> the value of bench parameter name (dict params, corners.tcl -param), else default
proc ::sim::prepare {bench rundir corner view dut {mm 0} {seed 0} {params {}}} {
    variable root
    set c [parse_corner $corner]
    file mkdir $rundir
    write_models [file join $rundir models.spice] [dict get $c fet] [dict get $c res] $mm [dict get $bench lib]
    spiceinit $rundir
    set dutinc ""
    if {$dut ne ""} {
        set dutp [file normalize [file join $root $dut]]
        if {![file exists $dutp]} {error "netlist for view '$view' not found: $dutp (corner $corner)"}
        set dutinc ".include $dutp"
    }
    set models ".include models.spice"
    if {$mm} {append models "\n.option seed=$seed"}
    set text [string map [list {{{MODELS}}} $models {{{DUT}}} $dutinc \
        {{{TEMP}}} [dict get $c temp] {{{VDD}}} [dict get $c vdd] {{{COND}}} $corner \
        {{{SEED}}} $seed {{{VIEW}}} $view] [dict get $bench text]]
    if {![string match *models.spice* $text]} {
        error "bench [dict get $bench file] has no {{MODELS}} placeholder"
    }
    set known {}
    foreach {- k -} [regexp -all -inline {\{\{P:([A-Za-z0-9_]+)=([^\}]*)\}\}} $text] {lappend known $k}
    dict for {k v} $params {
        if {$k ni $known} {error "parameter $k out of range: bench [dict get $bench file] has the parameters: [join [lsort -unique $known] {, }]"}
    }
    while {[regexp {\{\{P:([A-Za-z0-9_]+)=([^\}]*)\}\}} $text all k def]} {
        set text [string map [list $all [expr {[dict exists $params $k] ? [dict get $params $k] : $def}]] $text]
    }
    set fh [open [file join $rundir deck.spice] w]; puts -nonewline $fh $text; close $fh
}

# Parse "<KEY> <name> <value> ?<condition>?" lines (KEY = MEAS for spec figures, DATA for raw values) from an
# ngspice log; error when none is found.  A third field overrides the condition (e.g. code0/code31
# for a 'reach' row): the name is returned as name@condition.  Errors (unless optional) or a value is not numeric.
proc ::sim::parse_meas {log what {key MEAS} {optional 0}} {
    set fh [open $log]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp "^${key}\\s+(\\S+)\\s+(\\S+)(?:\\s+(\\S+))?\\s*\$" $line -> name val cond]} {
            if {![string is double -strict $val] || [string match -nocase *nan* $val] || [string match -nocase *inf* $val]} {
                error "$what: measurement '$name' is not a number ('$val'); see $log"
            }
            if {$cond ne ""} {append name @$cond}
            lappend out $name [expr {double($val)}]
        }
    }
    if {![llength $out] && !$optional} {
        set tail [lrange [split [string trim $text] \n] end-3 end]
        error "$what: no $key line in the log (simulation failed?): $log: [join $tail { | }]"
    }
    return $out
}

# Run jobs in parallel.  jobs: list of {label rundir}.  Each runs "ngspice -b deck.spice" in rundir,
# log in rundir/ngspice.log.  Calls done_cmd label rundir rc for each finished job; prints progress.
# Shared slots: when SIM_SLOTS=DIR:N is set, every simulation of every runner that sees it (corner and
# Monte Carlo runs started side by side, e.g. by a test suite) first takes one of N slot files
# DIR/slot<i> (created exclusively, holding the runner's pid; a slot of a dead runner is taken over),
# so at most N ngspice run at once over all runners, while each runner keeps its own njobs limit.
# A runner waiting for a slot queues behind older and lower-SIM_PRIO waiters (see slot_take).
proc ::sim::slots {} {
    if {![info exists ::env(SIM_SLOTS)] || ![regexp {^(.+):(\d+)$} $::env(SIM_SLOTS) -> dir n] || $n < 1} {return {}}
    return [list $dir $n]
}
proc ::sim::slot_take {} {
    variable ticket
    lassign [slots] dir n
    if {$dir eq ""} {return ""}
    file mkdir $dir
    # waiting runners queue by ticket (DIR/q<prio>_<ms>_<pid>, prio = SIM_PRIO 0..9, default 5): a slot
    # goes to the oldest ticket of the lowest prio whose runner is alive
    if {![info exists ticket]} {
        set pr [expr {[info exists ::env(SIM_PRIO)] && [regexp {^[0-9]$} $::env(SIM_PRIO)] ? $::env(SIM_PRIO) : 5}]
        set ticket [file join $dir [format "q%s_%015d_%d" $pr [clock milliseconds] [pid]]]
        close [open $ticket w]
    }
    foreach t [lsort [glob -nocomplain -tails -directory $dir q*]] {
        set t [file join $dir $t]
        if {$t eq $ticket} break
        if {[regexp {_(\d+)$} $t -> p] && [file exists /proc/$p]} {return ""}
        file delete $t
    }
    for {set i 0} {$i < $n} {incr i} {
        set f [file join $dir slot$i]
        set got [expr {![catch {open $f {WRONLY CREAT EXCL}} fh]}]
        # a slot left by a runner that no longer exists
        if {!$got && ![catch {set g [open $f]; set p [string trim [read $g]]; close $g}] && [string is integer -strict $p] && $p != [pid] && ![file exists /proc/$p]} {
            file delete $f
            set got [expr {![catch {open $f {WRONLY CREAT EXCL}} fh]}]
        }
        if {$got} {
            puts $fh [pid]; close $fh
            file delete $ticket; unset ticket
            return $f
        }
    }
    return ""
}
proc ::sim::run_pool {jobs njobs done_cmd {tag sim}} {
    variable pool
    set pool(queue) $jobs; set pool(running) 0; set pool(done) 0
    set pool(total) [llength $jobs]; set pool(cb) $done_cmd; set pool(tag) $tag
    set pool(t0) [clock milliseconds]
    while {[llength $pool(queue)] || $pool(running)} {
        set waiting 0
        while {$pool(running) < $njobs && [llength $pool(queue)]} {
            set slot ""
            if {[llength [slots]] && [set slot [slot_take]] eq ""} {set waiting 1; break}
            set pool(queue) [lassign $pool(queue) job]
            lassign $job label rundir
            set cmd [list sh -c "cd '$rundir' && ngspice -b deck.spice > ngspice.log 2>&1; echo \$?"]
            set ch [open |$cmd r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list ::sim::pool_done $ch $label $rundir $slot]
            incr pool(running)
        }
        # no free shared slot: look again in 0.5 s (or when one of ours ends)
        if {$waiting} {set pool(poll) [after 500 {incr ::sim::pool(running) 0}]}
        vwait ::sim::pool(running)
        if {[info exists pool(poll)]} {after cancel $pool(poll); unset pool(poll)}
    }
}

proc ::sim::pool_done {ch label rundir {slot ""}} {
    variable pool
    set out [read $ch]
    if {![eof $ch]} {append pool(buf,$ch) $out; return}
    if {[info exists pool(buf,$ch)]} {set out "$pool(buf,$ch)$out"; unset pool(buf,$ch)}
    catch {close $ch}
    if {$slot ne ""} {file delete $slot}
    set rc [lindex [split [string trim $out] \n] end]
    if {![string is integer -strict $rc]} {set rc 99}
    incr pool(done)
    set el [expr {([clock milliseconds] - $pool(t0)) / 1000.0}]
    {*}$pool(cb) $label $rundir $rc
    if {$pool(done) == $pool(total) || $pool(done) % 10 == 0 || $rc != 0} {
        puts [format "  \[%s %d/%d, %.0f s\] %s %s" $pool(tag) $pool(done) $pool(total) $el $label \
            [expr {$rc == 0 ? "ok" : "FAILED (exit $rc)"}]]
        flush stdout
    }
    incr pool(running) -1
}

proc ::sim::njobs {} {
    if {[info exists ::env(NPROC)] && [string is integer -strict $::env(NPROC)] && $::env(NPROC) > 0} {
        return $::env(NPROC)
    }
    if {[catch {exec nproc} n]} {return 2}
    return $n
}

# Write measurement lines id<TAB>cond<TAB>value<TAB>view to file (atomically).
proc ::sim::write_meas {file lines} {
    file mkdir [file dirname $file]
    set tmp $file.tmp
    set fh [open $tmp w]
    foreach l $lines {puts $fh [join $l \t]}
    close $fh
    file rename -force $tmp $file
}

# Parse command-line options  -key value ... against a defaults dict; error naming the legal keys.
proc ::sim::options {argv defaults usage} {
    set o $defaults
    if {[llength $argv] % 2} {::sim::die "usage: $usage"}
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} {::sim::die "unknown option -$k; usage: $usage"}
        dict set o $k $v
    }
    return $o
}
