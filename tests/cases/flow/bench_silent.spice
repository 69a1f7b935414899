* A bench that simulates but prints neither MEAS nor DATA: the runner must fail the corner.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
{{MODELS}}
R1 a 0 1k
V1 a 0 1
.control
op
.endc
.end
