# The process kit check, sourced first by every Tcl entry point that reads the kit (flow/simlib.tcl,
# flow/signoff/signoff.tcl, flow/signoff/picture.tcl, kit/generate.tcl, kit/kit.tcl, the blocks' layout
# scripts); flow/check_tools.sh makes the same check for make. The scripts are written for sky130A only
# (paths, layer names, device names, rule decks), so the Makefile's PDK (exported, default sky130A) may
# be unset, empty or sky130A; any other value stops the run with one line on stderr, exit 2, before any output.
namespace eval ::pdk {
    variable legal sky130A
}
proc ::pdk::check {} {
    variable legal
    if {[info exists ::env(PDK)] && $::env(PDK) ni [list "" $legal]} {
        puts stderr "PDK=$::env(PDK) out of range: legal PDK=$legal (the only kit these scripts are written for)"
        exit 2
    }
}
::pdk::check
