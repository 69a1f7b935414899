# Small test cells of the DRC gates (suite tests/suites/signoff_drc.tcl), drawn by hand in Magic Tcl.
# Sourced inside magic (batch, kit/magicrc) by the script the suite writes into build/test/signoff_drc;
# every size is in um and is passed in by the suite, which reads the rule values from the kit's Magic
# tech file and KLayout deck at test time. Each proc writes DIR/CELL.mag and nothing else.
# See README.md in this folder for what each cell is for.
namespace eval sdc {}

# Start a new cell CELL in DIR (made if missing).
proc sdc::begin {dir cell} {
    file mkdir $dir
    cd $dir
    if {[file exists $cell.mag]} {error "sdc: $dir/$cell.mag exists already"}
    load $cell -silent
    snap internal
}
proc sdc::finish {cell} {
    select top cell
    save $cell
}
# Paint LAYER on the rectangle x1 y1 x2 y2 (um).
proc sdc::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# Two W x H rectangles of LAYER side by side, GAP um apart (edge to edge), lower left at X0 Y0.
proc sdc::pairshapes {layer gap w h {x0 0} {y0 0}} {
    sdc::rect $layer $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $h}]
    sdc::rect $layer [expr {$x0 + $w + $gap}] $y0 [expr {$x0 + 2*$w + $gap}] [expr {$y0 + $h}]
}

# Case "spacing": one layer, two shapes GAP apart.
proc sdc::pair {dir cell layer gap w h} {
    sdc::begin $dir $cell
    sdc::pairshapes $layer $gap $w $h
    sdc::finish $cell
}

# Case "hier": the kit cell SUB (its SUB.mag already in DIR) placed with its origin at the origin, and one
# W x H metal1 shape in the top cell GAP um right of the subcell's rightmost metal1 edge, centred on the
# height of that metal1 shape. The subcell's metal1 is read from SUB.mag (units from its magscale line).
proc sdc::hier {dir cell sub gap w h} {
    sdc::begin $dir $cell
    set fh [open $sub.mag]; set lines [split [read $fh] \n]; close $fh
    set unit 0.01
    set sect ""; set best {}
    foreach l $lines {
        if {[regexp {^magscale (\d+) (\d+)} $l - a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $l - sect]} continue
        if {$sect eq "metal1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l - x1 y1 x2 y2]} {
            # rightmost edge; of the rects ending there, the tallest (the ring's side, not a corner)
            if {![llength $best] || $x2 > [lindex $best 2] ||
                ($x2 == [lindex $best 2] && $y2 - $y1 > [lindex $best 3] - [lindex $best 1])} {set best [list $x1 $y1 $x2 $y2]}
        }
    }
    if {![llength $best]} {error "sdc::hier: no metal1 in $sub.mag"}
    lassign [lmap v $best {expr {$v * $unit}}] x1 y1 x2 y2
    if {$y2 - $y1 < $h} {error "sdc::hier: the rightmost metal1 of $sub is [expr {$y2 - $y1}] um high, less than $h"}
    box 0 0 0 0
    getcell $sub child 0 0 parent 0 0
    set ym [expr {round(($y1 + $y2) / 2.0 / 0.005) * 0.005}]
    sdc::rect metal1 [expr {$x2 + $gap}] [expr {$ym - $h/2.0}] [expr {$x2 + $gap + $w}] [expr {$ym + $h/2.0}]
    sdc::finish $cell
}

# Case "single": one row per layer of LAYERS ({layer gap} ...), a pair of W x H shapes GAP apart, rows
# ROWPITCH um apart (so no two rows of one layer meet).
proc sdc::rows {dir cell layers w h rowpitch} {
    sdc::begin $dir $cell
    set y 0
    foreach lg $layers {
        lassign $lg layer gap
        sdc::pairshapes $layer $gap $w $h 0 $y
        set y [expr {$y + $rowpitch}]
    }
    sdc::finish $cell
}

# Case "fullonly": an nwell of W x H um with nothing in it (no N+ tap): nwell.4, a drc(full)-only rule.
proc sdc::bare_nwell {dir cell w h} {
    sdc::begin $dir $cell
    sdc::rect nwell 0 0 $w $h
    sdc::finish $cell
}

# Case "count": the same bare nwell (nwell.4) with a metal1 pair GAP apart inside it (met1.2): two rules
# whose error boxes overlap.
proc sdc::nwell_pair {dir cell w h gap mw mh} {
    sdc::begin $dir $cell
    sdc::rect nwell 0 0 $w $h
    sdc::pairshapes metal1 $gap $mw $mh 0.5 0.5
    sdc::finish $cell
}
