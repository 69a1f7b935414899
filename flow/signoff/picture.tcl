#!/usr/bin/env tclsh
# PNG of a kit cell:  tclsh flow/signoff/picture.tcl CELLDIR CELL OUT.png ?WIDTHpx?
# Writes CELLDIR/CELL.gds with magic if missing (or older than CELL.mag), then renders it with
# KLayout (-zz, pya LayoutView) using the kit's sky130A.lyp layer properties when present.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow pdk.tcl]
if {[catch {set PDK_ROOT $env(PDK_ROOT)}]} {set PDK_ROOT /opt/pdk}
if {[llength $argv] < 3 || [llength $argv] > 4} {puts stderr "usage: tclsh flow/signoff/picture.tcl CELLDIR CELL OUT.png ?WIDTHpx?"; exit 2}
lassign $argv celldir cell png width
if {$width eq ""} {set width 800}
if {![string is integer -strict $width] || $width < 100 || $width > 4000} {puts stderr "picture: parameter WIDTHpx=$width out of range: legal 100..4000"; exit 2}
set celldir [file normalize $celldir]; set png [file normalize $png]
set mag [file join $celldir $cell.mag]
if {![file exists $mag]} {puts stderr "picture: no $cell.mag in $celldir"; exit 2}
set gds [file join $celldir $cell.gds]
if {![file exists $gds] || [file mtime $gds] < [file mtime $mag]} {
    set scr [file join $celldir _pic.tcl]
    set fh [open $scr w]; puts $fh "cd [list $celldir]\nload $cell -silent\ngds write [list $gds]\nquit -noprompt"; close $fh
    catch {exec magic -dnull -noconsole -rcfile [file join $root kit magicrc] $scr < /dev/null >/dev/null 2>@1}
    file delete $scr
    if {![file exists $gds]} {puts stderr "picture: GDS write failed"; exit 1}
}
set lyp [file join $PDK_ROOT sky130A libs.tech klayout tech sky130A.lyp]
if {![file exists $lyp]} {set lyp ""}
set height [expr {$width * 3 / 4}]
set py [file join $celldir _pic.py]
set fh [open $py w]
puts $fh [string map [list @GDS@ $gds @PNG@ $png.tmp.png @LYP@ $lyp @W@ $width @H@ $height @C@ $cell] {
import pya
v = pya.LayoutView()
v.load_layout("@GDS@", True)
if "@LYP@":
    v.load_layer_props("@LYP@")
ly = v.cellview(0).layout()
top = ly.cell("@C@")
if top is not None:
    v.select_cell(top.cell_index(), 0)
v.max_hier()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.zoom_fit()
v.save_image("@PNG@", @W@, @H@)
}]
close $fh
file delete -force $png.tmp.png
catch {exec klayout -zz -r $py > [file join $celldir $cell.picture.log] 2>@1}
file delete $py
if {![file exists $png.tmp.png]} {puts stderr "picture: klayout wrote no image (see [file join $celldir $cell.picture.log])"; exit 1}
file rename -force $png.tmp.png $png
puts "picture: $png"
