# bk::mimarray CELL ?key value ...?  -- decoupling array of sky130_fd_pr__cap_mim_m3_1 units.
#
# rows x cols units of W x L um, all in parallel between two nets:
#   top plate (capm contact -> metal4) = net `top`, bottom plate (metal3) = net `bot`.
# Optional ring of dummy units (dummy 1) around the array: both plates tied to `bot`
# (top plate metal4 joined to the unit's own metal3->metal4 end contact).
#
# Drawing (cap-centre coordinates, um):
#   * one gencell unit (nx=ny=1), placed as instances with getcell on a pitch grid;
#   * one continuous metal3 sheet under the whole array = bottom net (so capm.11, 1.34 um from
#     capm to UNRELATED metal3, cannot arise: all metal3 in the cell is the bottom net);
#   * every active top plate has a metal4 stub north into the row gap, where a metal4 line runs
#     west to a vertical metal4 bus (port `top`); the bottom net reaches a metal4 bus on the east
#     side through via3 (port `bot`). Only metal3 and metal4 are used.
namespace eval bk {
    variable mimarray_defaults [dict create rows 2 cols 2 w 4.0 l 4.0 dummy 0 top TOP bot BOT]
    # Smallest unit side (um). Measured (2x1 arrays, w = l, magic drc(full) + KLayout
    # sky130A_mr.drc + netgen LVS): 1.0 .. 1.8 all clean with the top plate connected;
    # 0.8 and 0.9 fail capm.1 (MiM width < 1 um), 0.6 also m4.1. So the limit is capm.1 = 1.0.
    variable mim_wmin 1.0
    variable mim_wmax 30.0
    variable mim_nmax 16
}

proc bk::mimarray {cell args} {
    set gen mimarray
    set p [bk::params $bk::mimarray_defaults $args $gen]
    dict with p {}
    # ---- parameter checks (nothing drawn before these pass) ----
    bk::check_int $gen rows $rows 1 $bk::mim_nmax
    bk::check_int $gen cols $cols 1 $bk::mim_nmax
    foreach k {w l} {
        bk::check_range $gen $k [set $k] $bk::mim_wmin $bk::mim_wmax
        bk::check_grid $gen $k [set $k] 0.01
    }
    bk::check_enum $gen dummy $dummy {0 1}
    foreach k {top bot} {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [set $k]]} {
            error "bk::$gen: parameter $k=[set $k] out of range: legal a net name \[A-Za-z_\]\[A-Za-z0-9_\]*"
        }
    }
    if {$top eq $bot} {
        error "bk::$gen: parameter top=$top out of range: legal a net name different from bot=$bot"
    }

    bk::begin $cell $gen $p
    # ---- one unit gencell ----
    bk::setbox 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit0 w $w l $l nx 1 ny 1 wmin $bk::mim_wmin lmin $bk::mim_wmin
    set ucell [bk::_inst_def unit0]
    select cell unit0
    delete
    # Unit geometry relative to the gencell origin (sky130A.tcl cap_draw / cap_device with
    # bot_surround 0.2, end_spacing 1.2, contact 0.32, end_surround 0.1): the capm centre sits
    # at x = -0.73 um, y = 0.
    set cx0 -0.73
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    # extents relative to the cap centre
    set m3x1 [expr {-$hw - 0.2}]
    set m3x2 [expr {$hw + 1.76}]
    set m3y  [expr {$hl + 0.2}]
    set tm4  [expr {0.195}]          ;# top metal4 inset from the capm edge
    set cm4x1 [expr {$hw + 1.63}]    ;# end contact metal4 (bottom net) x range
    set cm4x2 [expr {$hw + 1.91}]
    set cm4y  [expr {$hl + 0.14}]
    # pitch: metal3 extents 0.4 um apart in x; in y a 1.0 um gap for the 0.5 um metal4 row line
    set gapy 1.0
    set px [expr {$m3x2 - $m3x1 + 0.4}]
    set py [expr {2*$m3y + $gapy}]
    set lw 0.5
    set nr [expr {$rows + 2*$dummy}]
    set nc [expr {$cols + 2*$dummy}]

    set refs {}
    set nd 0
    set na 0
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set x [bk::gsnap [expr {$c * $px}]]
            set y [bk::gsnap [expr {$r * $py}]]
            set isd [expr {$dummy && ($r == 0 || $c == 0 || $r == $nr-1 || $c == $nc-1)}]
            set name [expr {$isd ? "D${r}_$c" : "C${r}_$c"}]
            bk::_place $ucell $name [expr {$x - $cx0}] $y
            if {$isd} {
                # tie the top plate to the unit's end contact (bottom net)
                bk::rect m4 [expr {$x + $hw - $tm4 - 0.1}] [expr {$y - $hl + $tm4}] \
                    [expr {$x + $cm4x1 + 0.1}] [expr {$y + $hl - $tm4}]
                incr nd
                append refs "XD$nd $bot $bot sky130_fd_pr__cap_mim_m3_1 W=$w L=$l\n"
                bk::rec_add dummies [list name $name device sky130_fd_pr__cap_mim_m3_1 \
                    bbox [list [expr {$x+$m3x1}] [expr {$y-$m3y}] [expr {$x+$m3x2}] [expr {$y+$m3y}]] tied $bot]
            } else {
                # stub north from the top plate into the row gap
                set sw [expr {min($w - 2*$tm4, 1.0)}]
                bk::rect m4 [expr {$x - $sw/2}] [expr {$y + $hl - $tm4 - 0.1}] \
                    [expr {$x + $sw/2}] [expr {$y + $m3y + $gapy/2 + $lw/2}]
                incr na
                append refs "XC$na $top $bot sky130_fd_pr__cap_mim_m3_1 W=$w L=$l\n"
            }
        }
    }
    # array extents (um)
    set ax1 $m3x1
    set ax2 [expr {($nc-1)*$px + $m3x2}]
    set ay1 [expr {-$m3y}]
    set ay2 [expr {($nr-1)*$py + $m3y}]
    # row lines (top net) above every active row, running west to the top bus
    set busw 1.0
    set tbx2 [expr {$ax1 - 0.6}]
    set tbx1 [expr {$tbx2 - $busw}]
    set ylines {}
    for {set r $dummy} {$r < $nr - $dummy} {incr r} {
        set yl [expr {$r*$py + $m3y + $gapy/2}]
        lappend ylines $yl
        set xe [expr {($nc-1-$dummy)*$px + 0.5}]
        bk::rect m4 $tbx1 [expr {$yl - $lw/2}] $xe [expr {$yl + $lw/2}]
    }
    set tby1 [expr {[lindex $ylines 0] - $lw/2}]
    set tby2 [expr {[lindex $ylines end] + $lw/2}]
    if {$tby2 - $tby1 < $busw} {set tby1 [expr {$tby2 - $busw}]}
    bk::rect m4 $tbx1 $tby1 $tbx2 $tby2
    # bottom net: one metal3 sheet over the whole array plus the east bus
    set bbx1 [expr {$ax2 + 0.6}]
    set bbx2 [expr {$bbx1 + $busw}]
    bk::rect m3 $ax1 $ay1 $bbx2 $ay2
    bk::rect m4 $bbx1 $ay1 $bbx2 $ay2
    bk::rect via3 [expr {$bbx1 + 0.1}] [expr {$ay1 + 0.1}] [expr {$bbx2 - 0.1}] [expr {$ay2 - 0.1}]
    # ports
    bk::pin $top m4 $tbx1 $tby1 $tbx2 $tby2
    bk::pin $bot m4 $bbx1 $ay1 $bbx2 $ay2
    bk::rec_set units [list active $na dummy $nd w $w l $l]

    set ref ".subckt $cell $top $bot\n$refs.ends $cell\n"
    return [bk::finish $cell $ref]
}

# Definition name of instance INST in the edit cell.
proc bk::_inst_def {inst} {
    select cell $inst
    set d [lindex [lindex [what -list] 2] 0 1]
    if {$d eq ""} {
        # fall back: the only child that is not yet recorded
        set d [lindex [cellname list children] end]
    }
    select clear
    return $d
}
# Place an instance of DEF named NAME with its origin at (x, y) um.
proc bk::_place {def name x y} {
    snap internal
    set xi [bk::um2i $x]; set yi [bk::um2i $y]
    box values $xi $yi $xi $yi
    getcell $def child 0 0 parent $xi $yi
    identify $name
    select clear
}
