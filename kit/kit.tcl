# Bias kit entry point, sourced inside magic (after kit/magicrc):  source kit/kit.tcl
# Defines namespace bk, sources kit/common.tcl and every kit/gen_*.tcl.
# the process kit check (flow/pdk.tcl): PDK unset or sky130A, else one line and exit
source [file join [file dirname [file normalize [info script]]] .. flow pdk.tcl]
namespace eval bk {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Output directory of the next generated cell; "" means build/kit/CELL.
    if {![info exists outdir]} {variable outdir ""}
}
source [file join $bk::root kit common.tcl]
foreach _f [lsort [glob -nocomplain [file join $bk::root kit gen_*.tcl]]] {
    source $_f
}
unset -nocomplain _f
