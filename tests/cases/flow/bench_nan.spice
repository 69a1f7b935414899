* A bench that prints a non-number as a measurement: the runner must refuse it.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
{{MODELS}}
R1 a 0 1k
V1 a 0 1
.control
op
echo MEAS demo_isub failed
.endc
.end
