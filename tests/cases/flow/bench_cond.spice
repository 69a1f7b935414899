* A bench that names its own conditions: "MEAS id value cond", %c = the corner.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
{{MODELS}}
R1 a 0 1k
V1 a 0 1
.control
op
echo MEAS demo_isub 1.5 n2:%c
echo MEAS demo_isub 2.5 code0
.endc
.end
