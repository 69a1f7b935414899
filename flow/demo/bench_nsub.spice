* Demo bench: subthreshold current of one nfet_01v8 (W/L 2/4) at Vgs = 0.30 V, Vds = VDD/2.
* It proves the harness end to end: corner runner, Monte Carlo runner and spec checker.
* short: tt_27_1v80 ss-hh_m40_1v62 ff-ll_85_1v98
* mcstat: demo_isub_mc sigma_over_mean_pct isub
* dut: flow/demo/dut_nsub.spice
{{MODELS}}
{{DUT}}
.temp {{TEMP}}
.param vdd={{VDD}}
Vd d 0 {vdd/2}
Vg g 0 0.30
X1 d g 0 demo_nsub
.control
op
* thread count of this ngspice process after the analysis, read from /proc ($$ is ngspice's pid here; ngspice
* itself prints none): "Threads: 1" in the log with the project's .spiceinit (flow/simlib.tcl ::sim::spiceinit)
shell 'grep ^Threads /proc/$$/status 1>&2'
let isub = -i(Vd)
let isub_na = isub*1e9
echo MEAS demo_isub $&isub_na
echo DATA isub $&isub
.endc
.end
