* bench_mc: I_REF per die under the mismatch models (run by flow/mc.tcl, tt_mm style, fixed seed).
* short: tt_27_1v80
* mcstat: iref_mc sigma_over_mean_pct iref
* dut: blocks/iref/iref.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u
.temp {{TEMP}}
VDD vdd 0 {{VDD}}
Vo  o  0 0.6
Vp  op 0 0.6
X1 vdd 0 o op iref
.control
op
let iref = i(vo)*1e9
let ipt = i(vp)*1e9
echo DATA iref $&iref
echo DATA iptat $&ipt
.endc
.end
