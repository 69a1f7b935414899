# Trim cell plan (sourced by blocks/ladder/layout_plan.tcl inside namespace lad, parts trim / full):
# the pfet DAC units, their switches and the 5-to-31 thermometer decoder, all read from the
# schematic (no size or net typed here), drawn by the kit's bk::fetrows.
#
#   Xdac  one bk::fetrows cell, pfet rows of the DAC: diode XPD (m units), the two base groups
#         XPBA / XPBB (m units each) and the 31 switched slices per ladder, each slice
#         "unit A_j, switch A_j, switch B_j, unit B_j" (unit drain = switch source on one local
#         track, the two switch gates tb_j on one local gate track). The groups are spread evenly
#         over one sequence (each group's k-th item at key (k+0.5)/count), which is then cut into
#         rows of about dacw um, so every group spans the whole array.
#   Xdec  one bk::fetrows cell, the decoder: the schematic's decoder nfets (XMN*) in nfet rows and
#         pfets (XMP*) in pfet rows, in schematic order (gate by gate), rows of about decw um.
# Ports of each cell: its nets shared with any device outside it or with the subckt pins.
variable dacw 330.0
variable decw 330.0

proc trim_line {dv} {
    set m [prop $dv m 1]
    lassign [dict get $dv nodes] d g s b
    set model [dict get $dv model]
    set dev [dict get {sky130_fd_pr__pfet_01v8 pfet sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8_lvt pfet_lvt sky130_fd_pr__nfet_01v8_lvt nfet_lvt} $model]
    return [list $m "$dev [prop $dv w] [prop $dv l] $g $s $d" $b]
}
# ports of a device group: nets used outside the group or subckt pins
proc trim_ports {names} {
    variable S
    set in {}; set out {}
    dict for {n dv} [dict get $S devs] {
        foreach nd [dict get $dv nodes] {
            if {$n in $names} {dict set in $nd 1} else {dict set out $nd 1}
        }
    }
    set p {}
    foreach nd [dict keys $in] {
        if {[dict exists $out $nd] || $nd in [dict get $S pins]} {lappend p $nd}
    }
    return $p
}
# cut a list of {width finger-list} items into rows of about W um
proc trim_rows {items W} {
    set rows {}; set cur {}; set x 0.0
    foreach it $items {
        lassign $it w fl
        if {$x > 0 && $x + $w > $W} {lappend rows [join $cur ";"]; set cur {}; set x 0.0}
        lappend cur {*}$fl
        set x [expr {$x + $w}]
    }
    if {[llength $cur]} {lappend rows [join $cur ";"]}
    return [join $rows |]
}

# ---- DAC ----------------------------------------------------------------------------------------
set dacdevs {}
set groups {}
foreach n {XPD XPBA XPBB} {
    set dv [dev $S $n]
    lassign [trim_line $dv] m f b
    if {$b ne "VDD"} {error "layout_plan: $n bulk $b, expected VDD"}
    set it {}
    for {set k 0} {$k < $m} {incr k} {lappend it [list $f]}
    lappend groups $it
    lappend dacdevs $n
}
set sl {}
for {set j 1} {[dict exists $S devs XPUA$j]} {incr j} {
    set fl {}
    foreach {x order} {A {u s} B {s u}} {
        foreach o $order {
            set n [expr {$o eq "u" ? "XPU$x$j" : "XPS$x$j"}]
            lassign [trim_line [dev $S $n]] m f b
            if {$m != 1 || $b ne "VDD"} {error "layout_plan: $n: m=$m bulk $b, expected m=1 on VDD"}
            lappend fl $f
            lappend dacdevs $n
        }
    }
    lappend sl $fl
}
if {![llength $sl]} {error "layout_plan: no switched DAC units XPUA1.. in the schematic"}
lappend groups $sl
# finger width estimate (um) for the row cut: 2 h + 0.9 (h = half channel length)
proc fw {f} {return [expr {[lindex $f 2] + 0.9}]}
set keyed {}
foreach g $groups {
    set c [llength $g]
    set k 0
    foreach it $g {
        set w 0.0; foreach f $it {set w [expr {$w + [fw $f]}]}
        lappend keyed [list [expr {($k + 0.5) / $c}] $w $it]
        incr k
    }
}
set keyed [lsort -real -index 0 $keyed]
set dacrows [trim_rows [lmap k $keyed {lrange $k 1 2}] $dacw]
set dacports [trim_ports $dacdevs]
lappend cells [list inst Xdac cell ${cell}_dac gen fetrows \
    params [list rows $dacrows vdd VDD vss VSS ports [join $dacports ,] portext 8] \
    map [concat {*}[lmap p $dacports {list $p $p}]] note "trim DAC: [llength $dacdevs] devices"]
lappend coredevs {*}$dacdevs

# ---- decoder ------------------------------------------------------------------------------------
set decn {}; set decp {}
dict for {n dv} [dict get $S devs] {
    if {![regexp {^XM[NP]} $n]} continue
    lassign [trim_line $dv] m f b
    if {$m != 1} {error "layout_plan: decoder device $n has m=$m"}
    if {[string match XMN* $n]} {
        if {$b ne "VSS"} {error "layout_plan: $n bulk $b, expected VSS"}
        lappend decn [list [fw $f] [list $f]]
    } else {
        if {$b ne "VDD"} {error "layout_plan: $n bulk $b, expected VDD"}
        lappend decp [list [fw $f] [list $f]]
    }
    lappend decdevs $n
}
if {![info exists decdevs]} {error "layout_plan: no decoder devices XMN*/XMP* in the schematic"}
set rn [split [trim_rows $decn $decw] |]
set rp [split [trim_rows $decp $decw] |]
set decrows {}
foreach a $rn b $rp {
    if {$a ne ""} {lappend decrows $a}
    if {$b ne ""} {lappend decrows $b}
}
set decports [trim_ports $decdevs]
lappend cells [list inst Xdec cell ${cell}_dec gen fetrows \
    params [list rows [join $decrows |] vdd VDD vss VSS ports [join $decports ,] portext 8] \
    map [concat {*}[lmap p $decports {list $p $p}]] note "decoder: [llength $decdevs] devices"]
lappend coredevs {*}$decdevs
# rows: the DAC below a channel, the decoder above it
lappend rows Xdac Xdec
