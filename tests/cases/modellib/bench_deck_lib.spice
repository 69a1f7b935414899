* A bench that loads a library itself, behind the runner's back (no '* lib:' line, but a .lib of the other
* library's sky130.lib.spice): the modellib suite's scan of the benches must name it.
* short: tt_27_1v80
{{MODELS}}
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 1
.end
