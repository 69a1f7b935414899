# Small PNG plots for the datasheet through gnuplot.
#   tclsh flow/plot.tcl -out FILE.png -title T -xlabel X -ylabel Y ?-logx 0|1? ?-logy 0|1? ?-size 640,400?
#                       ?-style lines|linespoints|points|boxes? ?-xrange LO:HI? ?-yrange LO:HI? -series {LABEL DATAFILE XCOL YCOL} ...
# A data file is whitespace-separated columns ('#' comments), e.g. ngspice `wrdata` output.
set usage "tclsh flow/plot.tcl -out FILE.png -title T -xlabel X -ylabel Y ?-logx 0|1? ?-logy 0|1? ?-size W,H? ?-style S? ?-xrange LO:HI? ?-yrange LO:HI? -series {LABEL FILE XCOL YCOL} ..."
set o [dict create out "" title "" xlabel "" ylabel "" logx 0 logy 0 size 640,400 style lines xrange "" yrange "" series {}]
if {[llength $argv] % 2} {puts stderr "plot.tcl: usage: $usage"; exit 2}
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $o $k]} {puts stderr "plot.tcl: unknown option -$k; usage: $usage"; exit 2}
    if {$k eq "series"} {dict lappend o series $v} else {dict set o $k $v}
}
if {[dict get $o out] eq "" || ![llength [dict get $o series]]} {puts stderr "plot.tcl: -out and at least one -series needed; usage: $usage"; exit 2}
if {[dict get $o style] ni {lines linespoints points boxes}} {puts stderr "plot.tcl: -style '[dict get $o style]' not one of: lines linespoints points boxes"; exit 2}
proc q {s} {return "\"[string map {\" \\\" \\ \\\\} $s]\""}
set gp "set terminal pngcairo size [dict get $o size] font 'sans,10' noenhanced\nset output [q [dict get $o out]]\n"
append gp "set title [q [dict get $o title]]\nset xlabel [q [dict get $o xlabel]]\nset ylabel [q [dict get $o ylabel]]\nset grid\nset key outside right\n"
foreach ax {xrange yrange} {
    set r [dict get $o $ax]
    if {$r eq ""} continue
    if {![regexp {^([-+0-9.eE]*):([-+0-9.eE]*)$} $r -> lo hi] || ($lo ne "" && ![string is double -strict $lo]) || ($hi ne "" && ![string is double -strict $hi])} {
        puts stderr "plot.tcl: -$ax '$r': expected LO:HI (numbers, either may be empty)"; exit 2
    }
    append gp "set $ax \[$r\]\n"
}
if {[dict get $o style] eq "boxes"} {append gp "set style fill transparent solid 0.4 border\nset boxwidth 0.9 relative\n"}
if {[dict get $o logx]} {append gp "set logscale x\n"}
if {[dict get $o logy]} {append gp "set logscale y\n"}
set parts {}
foreach s [dict get $o series] {
    if {[llength $s] != 4} {puts stderr "plot.tcl: -series '$s': expected {LABEL FILE XCOL YCOL}"; exit 2}
    lassign $s label file xc yc
    if {![file readable $file]} {puts stderr "plot.tcl: data file not found: $file (series '$label')"; exit 2}
    lappend parts "[q $file] using $xc:$yc with [dict get $o style] title [q $label]"
}
append gp "plot [join $parts ", \\\n     "]\n"
file mkdir [file dirname [dict get $o out]]
set tmp [dict get $o out].tmp.png
set gp [string map [list [q [dict get $o out]] [q $tmp]] $gp]
if {[catch {exec gnuplot << $gp} err]} {file delete -force $tmp; puts stderr "plot.tcl: gnuplot failed: $err"; exit 1}
file rename -force $tmp [dict get $o out]
puts "plot.tcl: wrote [dict get $o out]"
