# A planted script that writes its own model include from the other library (the modellib suite's scan must
# name it): set C [file join $::env(PDK_ROOT) sky130A libs.tech combined]
puts "* .include [file join $::env(PDK_ROOT) sky130A libs.tech/combined/sky130.lib.spice]"
