* A bench whose device model does not exist: the corner runner must report the failed corner.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
{{MODELS}}
.temp {{TEMP}}
Vd d 0 1
XM1 d d 0 0 sky130_fd_pr__nfet_nonexistent W=1 L=1
.control
op
echo MEAS demo_isub 1.0
.endc
.end
