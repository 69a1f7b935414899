# Not a bug: the control of the planted structure cases. Run by `tclsh kit/structure.tcl -fault edit` like
# them, it changes nothing (the helper loads and saves the copy), so the copy must pass the structure check
# as the generated cell does: a planted case's failure is its damage's, not the copy's.
source [file join [file dirname [info script]] common.tcl]
puts "EDIT [dict get $::fault cell]: copy saved unchanged"
