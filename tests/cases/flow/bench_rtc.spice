* res_xhigh_po w=0.35 l=35 at 0.1 V: the corner models must apply its temperature coefficient
* (tc1 -1.47e-3/C): R(-40 C)/R(27 C) about 1.11, R(85 C)/R(27 C) about 0.92.
* short: tt_m40_1v80 tt_27_1v80 tt_85_1v80
{{MODELS}}
.temp {{TEMP}}
XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
V1 a 0 0.1
.control
op
let r = -0.1/i(V1)
echo DATA r $&r
echo MEAS demo_isub 1
.endc
.end
