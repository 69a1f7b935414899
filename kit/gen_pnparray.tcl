# bk::pnparray CELL ?key value ...?  -- common-centroid 1:N array of the foundry fixed pnp cells
# sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 / _W3p40L3p40 (size 0.68 | 3.40).
#
# Legal N and arrangement (unit U at the centre, every other site is N):
#   N=2  : 1 x 3   (N U N)
#   N=8  : 3 x 3
#   N=24 : 5 x 5
# dummy 1 adds a ring of dummy devices around the grid; their emitters are tied to the base
# (dtie = the base net, the default) or brought out to the named net dtie.
# Ports: eu (unit emitter), en (N group emitter), base, coll (collector = p-substrate), and
# dtie when it is a separate net.
#
# Drawing (um; device cell origin lower-left, S = cell size):
#   * cells stepped at S - 0.26 (the PDK's own array step): neighbouring collector p+ rings abut
#     and merge, so the collector rings form one continuous substrate tap grid around every
#     device -- no separate guard ring is needed (the outer collector ring is the ring);
#   * base: mcon on each device's lower base ring, one metal1 strip per row, joined by a metal1
#     bus on the west side (port base);
#   * collector: mcon + metal1 pad on the lower collector ring of device (0,0) (port coll);
#   * emitter: via1 on the emitter metal1, a metal2 jog to a per-net metal3 column track
#     (en at -0.85, eu at +0.85, dummy net at -1.70 from the emitter centre), tracks run north to
#     one metal2 bus per net above the array (ports eu, en, dtie).
namespace eval bk {
    variable pnparray_defaults [dict create size 0.68 N 8 dummy 0 dtie "" \
        eu EU en EN base B coll C]
    # size -> {cell S emitter-half-width}
    variable pnp_geo [dict create \
        0.68 [list sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 3.98 0.415] \
        3.40 [list sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 6.70 1.525]]
    variable pnp_grid [dict create 2 {1 3} 8 {3 3} 24 {5 5}]
}

proc bk::pnparray {cell args} {
    set gen pnparray
    set p [bk::params $bk::pnparray_defaults $args $gen]
    # ---- parameter checks ----
    set size [dict get $p size]
    set sz ""
    if {[string is double -strict $size]} {
        foreach k [dict keys $bk::pnp_geo] {if {abs($size - $k) < 1e-6} {set sz $k}}
    }
    if {$sz eq ""} {
        error "bk::$gen: parameter size=$size out of range: legal one of [join [dict keys $bk::pnp_geo] |] (rf_pnp_05v5 W0p68L0p68 / W3p40L3p40)"
    }
    set N [dict get $p N]
    if {![string is integer -strict $N] || ![dict exists $bk::pnp_grid $N]} {
        error "bk::$gen: parameter N=$N out of range: legal one of [join [dict keys $bk::pnp_grid] |] (common-centroid grids 1x3, 3x3, 5x5 with the unit at the centre)"
    }
    bk::check_enum $gen dummy [dict get $p dummy] {0 1}
    foreach k {eu en base coll} {
        set v [dict get $p $k]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $v]} {
            error "bk::$gen: parameter $k=$v out of range: legal a net name \[A-Za-z_\]\[A-Za-z0-9_\]*"
        }
    }
    set eu [dict get $p eu]; set en [dict get $p en]; set base [dict get $p base]; set coll [dict get $p coll]
    set seen {}
    foreach k {eu en base coll} {
        set v [dict get $p $k]
        if {[dict exists $seen $v]} {
            error "bk::$gen: parameter $k=$v out of range: legal a net name different from [dict get $seen $v]=$v (eu, en, base, coll must be four different nets)"
        }
        dict set seen $v $k
    }
    set dtie [dict get $p dtie]
    if {$dtie eq ""} {set dtie $base}
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $dtie] || $dtie in [list $eu $en $coll]} {
        error "bk::$gen: parameter dtie=$dtie out of range: legal the base net or a net name other than $eu, $en, $coll"
    }
    set dummy [dict get $p dummy]
    dict set p dtie $dtie
    set dsep [expr {$dummy && $dtie ne $base}]
    set dfree [expr {$dtie eq $base ? [list $coll] : [list $base $coll]}]

    lassign [dict get $bk::pnp_geo $sz] dev S eh
    lassign [dict get $bk::pnp_grid $N] gr gc
    set nr [expr {$gr + 2*$dummy}]
    set nc [expr {$gc + 2*$dummy}]
    set P [expr {$S - 0.26}]
    set ec [expr {$S / 2.0}]
    set ur [expr {$nr / 2}]
    set uc [expr {$nc / 2}]
    set toff [dict create $en -0.85 $eu 0.85 $dtie -1.70]

    bk::begin $cell $gen $p
    set tracks {}   ;# net -> list of {x ylow}
    set refs ""
    set nd 0; set nn 0
    set pnpcell ""
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set x0 [expr {$c * $P}]
            set y0 [expr {$r * $P}]
            set isd [expr {$dummy && ($r == 0 || $c == 0 || $r == $nr-1 || $c == $nc-1)}]
            if {$isd} {
                set net $dtie; incr nd; set name D$nd
            } elseif {$r == $ur && $c == $uc} {
                set net $eu; set name U
            } else {
                set net $en; incr nn; set name N$nn
            }
            bk::_pnp_place $dev $name $x0 $y0
            append refs "X$name $base $coll $net $dev\n"
            set xc [expr {$x0 + $ec}]
            set yc [expr {$y0 + $ec}]
            # base contact on the lower base ring
            bk::rect mcon [expr {$x0 + 1.3}] [expr {$y0 + 1.04}] [expr {$x0 + $S - 1.3}] [expr {$y0 + 1.21}]
            if {$isd} {
                # free: terminals not tied to the dummy net by design -- the collector is the
                # p-substrate; with a separate dtie net the base stays on the common base net
                bk::rec_add dummies [list name $name device [string map {rf_pnp pnp} $dev] \
                    bbox [list $x0 $y0 [expr {$x0+$S}] [expr {$y0+$S}]] tied $dtie free $dfree]
            }
            if {$isd && !$dsep} {
                # emitter tied to the base strip on metal1
                bk::rect m1 [expr {$xc - 0.2}] [expr {$y0 + 1.2}] [expr {$xc + 0.2}] [expr {$yc - $eh + 0.05}]
                continue
            }
            set tx [expr {$xc + [dict get $toff $net]}]
            bk::rect via1 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
            bk::rect m2 [expr {min($xc,$tx) - 0.25}] [expr {$yc - 0.25}] [expr {max($xc,$tx) + 0.25}] [expr {$yc + 0.25}]
            bk::rect via2 [expr {$tx - 0.15}] [expr {$yc - 0.15}] [expr {$tx + 0.15}] [expr {$yc + 0.15}]
            # lowest point of the track of this net in this column
            set key "$net,$c"
            if {![dict exists $tracks $key]} {dict set tracks $key [list $tx [expr {$yc - 0.25}]]}
        }
    }
    # base: one metal1 strip per row + west bus
    set bx1 -1.4; set bx2 -0.9
    set xr [expr {($nc-1)*$P + $S - 0.945}]
    for {set r 0} {$r < $nr} {incr r} {
        set y0 [expr {$r * $P}]
        bk::rect m1 $bx1 [expr {$y0 + 0.945}] $xr [expr {$y0 + 1.305}]
    }
    set by2 [expr {($nr-1)*$P + 1.305}]
    set by1 [expr {min(0.945, $by2 - 1.0)}]
    bk::rect m1 $bx1 $by1 $bx2 $by2
    # collector pad on device (0,0)'s lower collector ring
    bk::rect mcon 0.5 0.3 1.5 0.47
    bk::rect m1 0.4 0.2 1.6 0.57
    # emitter buses above the array
    set ytop [expr {($nr-1)*$P + $S}]
    set nets [list $en $eu]
    if {$dsep} {lappend nets $dtie}
    set i 0
    foreach net $nets {
        set yb [expr {$ytop + 0.8 + $i * 1.0}]
        set xs {}
        dict for {key t} $tracks {
            if {[lindex [split $key ,] 0] ne $net} continue
            lassign $t tx ylo
            lappend xs $tx
            bk::rect m3 [expr {$tx - 0.25}] $ylo [expr {$tx + 0.25}] [expr {$yb + 0.25}]
            bk::rect via2 [expr {$tx - 0.15}] [expr {$yb - 0.15}] [expr {$tx + 0.15}] [expr {$yb + 0.15}]
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {max([lindex $xs end] + 0.25, $x1 + 1.0)}]
        bk::rect m2 $x1 [expr {$yb - 0.25}] $x2 [expr {$yb + 0.25}]
        dict set busbox $net [list $x1 [expr {$yb - 0.25}] $x2 [expr {$yb + 0.25}]]
        incr i
    }
    # ports
    bk::pin $eu m2 {*}[dict get $busbox $eu]
    bk::pin $en m2 {*}[dict get $busbox $en]
    bk::pin $base m1 $bx1 $by1 $bx2 $by2
    bk::pin $coll m1 0.4 0.2 1.6 0.57
    set ports [list $base $eu $en]
    if {$dsep} {
        bk::pin $dtie m2 {*}[dict get $busbox $dtie]
        lappend ports $dtie
    }
    # the collector last: it is the substrate, and Magic's ext2spice writes a port on the substrate after the
    # others whatever its index (the reference follows the extracted order, which the LVS step compares)
    lappend ports $coll
    bk::rec_set devices [list unit 1 group $N dummy $nd device $dev grid [list $nr $nc]]
    # the fixed cell extracts as a subcircuit (pins Base Collector Emitter) around the
    # primitive sky130_fd_pr__pnp_05v5_*; the reference uses the same wrapper.
    set prim [string map {rf_pnp pnp} $dev]
    set ref ".subckt $dev Base Collector Emitter\nX0 Collector Base Emitter $prim\n.ends $dev\n\n"
    append ref ".subckt $cell [join $ports { }]\n$refs.ends $cell\n"
    return [bk::finish $cell $ref]
}

# Place the fixed pnp cell DEV as instance NAME with its lower-left origin at (x, y) um.
proc bk::_pnp_place {dev name x y} {
    snap internal
    set xi [bk::um2i $x]; set yi [bk::um2i $y]
    box values $xi $yi $xi $yi
    getcell $dev child 0 0 parent $xi $yi
    identify $name
    select clear
}
