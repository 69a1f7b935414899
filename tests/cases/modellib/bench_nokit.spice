* A bench that names a library the kit does not have: flow/simlib.tcl ::sim::read_bench must refuse it
* (suite modellib, case bench_other_library_refused).
* short: tt_27_1v80
* lib: nokit
{{MODELS}}
V1 a 0 1
R1 a 0 1k
.control
op
echo "DATA i1 1"
quit
.endc
.end
