# Per-die trim search for the ladder distributor (reusable on silicon measurements).
#   source blocks/ladder/trim_search.tcl
#   ::ladtrim::search MEASURE N ?-start 16? ?-codes {0 31}? ?-exhaustive 0|1?
# MEASURE: a command prefix; {*}MEASURE code must return the list of adjacent tap ratios
#          I(k+1)/I(k) measured at that trim code (any number of ratios, both ladders).
# N:       spacing 1, 2 or 3 (target ratio 2^(1/N)).
# Returns a dict: code <chosen code> err <signed worst error % at it> abs <|err|> evals <codes measured>.
# The figure of merit is the worst |ratio / 2^(1/N) - 1| over all ratios.  Each ratio error is close to
# linear in the code (span ~ code), so the worst is convex in the code and a descent from the start
# code finds the global minimum with a few measurements; -exhaustive 1 measures every code instead.
namespace eval ::ladtrim {}

proc ::ladtrim::worst {ratios N} {
    if {![llength $ratios]} {error "ladtrim: the measure command returned no ratios"}
    set r0 [expr {pow(2.0, 1.0 / $N)}]
    set w 0.0
    foreach r $ratios {
        if {![string is double -strict $r] || $r <= 0} {error "ladtrim: ratio '$r' is not a positive number"}
        set e [expr {100.0 * ($r / $r0 - 1.0)}]
        if {abs($e) > abs($w)} {set w $e}
    }
    return $w
}

proc ::ladtrim::search {measure N args} {
    if {$N ni {1 2 3}} {error "ladtrim::search: parameter N=$N out of range: legal 1, 2, 3"}
    set o [dict create -start 16 -codes {0 31} -exhaustive 0]
    foreach {k v} $args {
        if {![dict exists $o $k]} {error "ladtrim::search: unknown option $k: legal -start -codes -exhaustive"}
        dict set o $k $v
    }
    lassign [dict get $o -codes] lo hi
    set start [dict get $o -start]
    foreach {name v} [list -codes.lo $lo -codes.hi $hi -start $start] {
        if {![string is integer -strict $v]} {error "ladtrim::search: parameter $name=$v out of range: legal an integer code 0..31"}
    }
    if {$lo < 0 || $hi > 31 || $lo > $hi} {error "ladtrim::search: parameter -codes={$lo $hi} out of range: legal 0 <= lo <= hi <= 31"}
    if {$start < $lo || $start > $hi} {error "ladtrim::search: parameter -start=$start out of range: legal $lo..$hi"}
    set cache [dict create]
    set f [list apply {{measure N c cacheVar} {
        upvar 1 $cacheVar cache
        if {![dict exists $cache $c]} {dict set cache $c [::ladtrim::worst [{*}$measure $c] $N]}
        dict get $cache $c
    }} $measure $N]
    if {[dict get $o -exhaustive]} {
        set best $lo
        for {set c $lo} {$c <= $hi} {incr c} {
            if {abs([{*}$f $c cache]) < abs([{*}$f $best cache])} {set best $c}
        }
    } else {
        set best $start
        while 1 {
            set moved 0
            foreach c [list [expr {$best - 1}] [expr {$best + 1}]] {
                if {$c < $lo || $c > $hi} continue
                if {abs([{*}$f $c cache]) < abs([{*}$f $best cache])} {set best $c; set moved 1; break}
            }
            if {!$moved} break
        }
    }
    set e [{*}$f $best cache]
    return [dict create code $best err $e abs [expr {abs($e)}] evals [lsort -integer [dict keys $cache]]]
}
