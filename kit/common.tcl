# Shared helpers of the kit generators (namespace bk). Sourced by kit/kit.tcl inside magic.
# Units: generators talk microns; magic is driven in internal units (snap internal, 5 nm in sky130A).
namespace eval bk {
    variable rec {}
    variable cell ""
}

# ---- parameters -------------------------------------------------------------------------
# bk::params DEFAULTS ARGS ?GEN?  -> dict of DEFAULTS overridden by ARGS (key value ...).
# Unknown keys and an odd argument count are errors naming the generator.
proc bk::params {defaults argl {gen ""}} {
    if {$gen eq ""} {set gen [bk::_caller]}
    if {[llength $argl] % 2} {
        error "bk::$gen: parameters must be key value pairs, got odd list: $argl"
    }
    set p $defaults
    foreach {k v} $argl {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} {
            error "bk::$gen: unknown parameter $k=$v: legal keys [join [lsort [dict keys $defaults]] {, }]"
        }
        dict set p $k $v
    }
    return $p
}
proc bk::_caller {} {
    if {[catch {set n [lindex [info level -2] 0]}]} {return "?"}
    return [namespace tail $n]
}

# bk::check_range GEN KEY VALUE MIN MAX ?int?  (numbers; MIN or MAX may be "" for open)
proc bk::check_range {gen key value min max {type double}} {
    set lo [expr {$min eq "" ? "-inf" : $min}]
    set hi [expr {$max eq "" ? "inf" : $max}]
    set legal "$lo..$hi"
    if {$type eq "int"} {append legal " (integer)"}
    set ok [string is double -strict $value]
    if {$ok && $type eq "int"} {set ok [string is integer -strict $value]}
    if {$ok && $min ne "" && $value < $min} {set ok 0}
    if {$ok && $max ne "" && $value > $max} {set ok 0}
    if {!$ok} {
        error "bk::$gen: parameter $key=$value out of range: legal $legal"
    }
    return $value
}
proc bk::check_int {gen key value min max} {bk::check_range $gen $key $value $min $max int}
proc bk::check_enum {gen key value legal} {
    if {$value ni $legal} {
        error "bk::$gen: parameter $key=$value out of range: legal one of [join $legal {|}]"
    }
    return $value
}
# Value must lie on the manufacturing grid (0.005 um).
proc bk::check_grid {gen key value {grid 0.005}} {
    set n [expr {$value / $grid}]
    if {abs($n - round($n)) > 1e-6} {
        error "bk::$gen: parameter $key=$value out of range: legal multiples of $grid um"
    }
    return $value
}

# ---- units ------------------------------------------------------------------------------
# Internal units per micron (200 for sky130A with the kit rc).
proc bk::ipu {} {
    variable _ipu
    if {![info exists _ipu]} {
        snap internal
        set save [box values]
        box 0 0 1um 1um
        set _ipu [lindex [box values] 2]
        box values {*}$save
    }
    return $_ipu
}
proc bk::um2i {um} {return [expr {int(round($um * [bk::ipu]))}]}
proc bk::i2um {i}  {return [expr {double($i) / [bk::ipu]}]}
# Snap a micron value to the 0.005 um grid.
proc bk::gsnap {um} {
    set v [format %.3f [expr {round($um / 0.005) * 0.005}]]
    set v [string trimright [string trimright $v 0] .]
    if {$v eq "-0" || $v eq ""} {set v 0}
    return $v
}
# Set the box from micron coordinates.
proc bk::setbox {x1 y1 x2 y2} {
    snap internal
    box values [bk::um2i $x1] [bk::um2i $y1] [bk::um2i $x2] [bk::um2i $y2]
}
# Paint LAYER in the micron rectangle.
proc bk::rect {layer x1 y1 x2 y2} {
    bk::setbox $x1 $y1 $x2 $y2
    paint $layer
}
# Current box in microns.
proc bk::box_um {} {return [lmap v [box values] {bk::i2um $v}]}
# Bounding box of the edit cell in microns.
proc bk::cell_bbox {} {
    snap internal
    select top cell
    set b [box values]
    select clear
    return [lmap v $b {bk::i2um $v}]
}

# ---- cell begin / record / finish -------------------------------------------------------
# bk::begin CELL GEN PARAMS : open a fresh cell CELL as the edit cell and start its record.
proc bk::begin {cell gen params} {
    variable rec; variable cell_
    snap internal
    load $cell -silent
    # A cell of that name already in memory is emptied (paint, labels and instances).
    select top cell
    if {[llength [box values]] == 4 && [box values] ne {0 0 0 0}} {
        select area; delete
    }
    select clear
    box values 0 0 0 0
    set bk::cell $cell
    set rec [dict create generator $gen params $params rings {} dummies {} ports {}]
    return $cell
}
# Append an item to a record list (rings, dummies, ports, or any extra key).
proc bk::rec_add {key item} {
    variable rec
    dict lappend rec $key $item
}
proc bk::rec_set {key value} {
    variable rec
    dict set rec $key $value
}
# Label + port: bk::pin NAME LAYER x1 y1 x2 y2 ?index?
proc bk::pin {name layer x1 y1 x2 y2 {dir ""}} {
    variable rec
    bk::setbox $x1 $y1 $x2 $y2
    label $name c $layer
    set idx [expr {[llength [dict get $rec ports]] + 1}]
    port make $idx
    bk::rec_add ports [list name $name layer $layer bbox [list $x1 $y1 $x2 $y2]]
}
# Output directory for CELL.
proc bk::celldir {cell} {
    variable outdir
    if {$outdir ne ""} {return [file normalize $outdir]}
    return [file join $bk::root build kit $cell]
}
# bk::finish CELL REFSPICE : write CELL.mag (+ gencell subcells), CELL.ref.spice, CELL.rec.tcl.
# REFSPICE is the full text of the reference netlist (.subckt ... .ends).
proc bk::finish {cell refspice} {
    variable rec
    set dir [bk::celldir $cell]
    file mkdir $dir
    load $cell -silent
    select top cell
    # Port numbers in the order of the reference's .subckt line: the extracted subcircuit lists its pins
    # by Magic's port index, and every parent netlist, symbol and extracted-view bench connects by position.
    bk::port_order $cell [bk::subckt_ports $refspice $cell]
    # Every file goes to a temporary name first, renamed on success.
    set fh [open [file join $dir $cell.ref.spice.tmp] w]
    puts $fh "* reference netlist of $cell written by bk::[dict get $rec generator]"
    puts $fh [string trim $refspice]
    close $fh
    set fh [open [file join $dir $cell.rec.tcl.tmp] w]
    puts $fh "# structure record of $cell (bbox in um)"
    dict for {k v} $rec {puts $fh [list $k $v]}
    close $fh
    set here [pwd]
    cd $dir
    set rc [catch {
        save $cell
        writeall force
    } err]
    cd $here
    if {$rc} {error "bk::finish: saving $cell in $dir failed: $err"}
    file rename -force [file join $dir $cell.ref.spice.tmp] [file join $dir $cell.ref.spice]
    file rename -force [file join $dir $cell.rec.tcl.tmp] [file join $dir $cell.rec.tcl]
    return $dir
}
# Pins of `.subckt CELL` in a netlist text ('+' continuation lines joined, parameters dropped).
proc bk::subckt_ports {text cell} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {lset lines end "[lindex $lines end] [string range $l 1 end]"} else {lappend lines $l}
    }
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set pins {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p] || [string tolower $p] eq "params:"} break
                lappend pins $p
            }
            return $pins
        }
    }
    error "bk::finish: the reference netlist has no .subckt $cell"
}
# bk::port_order CELL NAMES: number the ports of the edit cell CELL 1..n in the order NAMES (every label of
# a name gets that name's number). Every port the generator made (record key ports) must be in NAMES and every
# name of NAMES must be a port: an error names the difference.
proc bk::port_order {cell names} {
    variable rec
    set made [lsort -unique [lmap p [dict get $rec ports] {dict get $p name}]]
    set want [lsort -unique $names]
    if {[llength $want] != [llength $names]} {error "bk::finish: $cell: the reference's .subckt line repeats a pin: $names"}
    set extra [lmap p $made {if {$p in $want} continue; set p}]
    set miss [lmap p $want {if {$p in $made} continue; set p}]
    if {[llength $extra] || [llength $miss]} {
        error "bk::finish: $cell: ports drawn {$made} differ from the reference's .subckt pins {$names} (not in the reference: {$extra}; not drawn: {$miss})"
    }
    set i 0
    foreach p $names {port $p index [incr i]}
    foreach p $names {
        set got [port $p index]
        if {$got != [lsearch -exact $names $p] + 1} {error "bk::finish: $cell: port $p got index $got, expected [expr {[lsearch -exact $names $p] + 1}]"}
    }
}
# Read a record file into a dict.
proc bk::read_rec {file} {
    set fh [open $file]; set d [read $fh]; close $fh
    set r {}
    foreach line [split $d \n] {
        if {[string match #* [string trim $line]] || [string trim $line] eq ""} continue
        append r $line \n
    }
    return [dict create {*}$r]
}
