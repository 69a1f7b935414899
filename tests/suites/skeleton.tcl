# Project skeleton: the tool check names what is missing, in one line; build/ stays out of git.
source [file join [file dirname [info script]] .. lib.tcl]
cd $::t::root
::t::case tools_present {
    lassign [::t::run ./flow/check_tools.sh] rc text
    list [expr {$rc == 0}] "exit $rc $text"
}
::t::case missing_pdk_named {
    lassign [::t::run env PDK_ROOT=/nonexistent ./flow/check_tools.sh] rc text
    list [expr {$rc == 1 && [llength [split [string trim $text] \n]] == 1 && [regexp {PDK_ROOT/sky130A not found \(PDK_ROOT='/nonexistent'\)} $text]}] $text
}
::t::case missing_tool_named {
    # a PATH holding only the basic shell tools: every EDA tool must be named
    file mkdir build/test/skel/bin
    foreach t {sh env} {catch {file link -symbolic build/test/skel/bin/$t [auto_execok $t]}}
    lassign [::t::run env PATH=[file normalize build/test/skel/bin] ./flow/check_tools.sh] rc text
    list [expr {$rc == 1 && [regexp {missing on PATH: magic netgen ngspice klayout tclsh} $text]}] $text
}
::t::case build_ignored {
    lassign [::t::run git check-ignore -q build/x.gds] rc text
    lassign [::t::run git ls-files build] rc2 text2
    list [expr {$rc == 0 && $text2 eq ""}] "git check-ignore build/: exit $rc; tracked under build/: '$text2'"
}
