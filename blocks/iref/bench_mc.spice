* bench_mc: I_REF per die under the mismatch models (run by flow/mc.tcl, tt_mm style, fixed seed).
* short: tt_27_1v80
* mcstat: iref_mc sigma_over_mean_pct iref
* dut: blocks/iref/iref.spice
* dut_pex: build/iref/iref_rcx.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u reltol=1e-4
.temp {{TEMP}}
VDD vdd 0 {{VDD}}
Vo  o  0 0.6
Vp  op 0 0.6
X1 vdd 0 o op iref
* initial guess only (the running state): without it the .op can land on a spurious solution with R1's
* node s below VSS (-0.8 V) and uA currents (seen at fs 27 C, sf 85 C, ss 1.98 V)
.nodeset v(x1.a)=0.43 v(x1.b)={{{VDD}}-0.96} v(x1.vcp)={{{VDD}}-1.03} v(x1.vcn)=0.6 v(x1.st)=0 v(x1.s)=0.063 v(x1.x2)=0.17
.nodeset v(x1.g)={{{VDD}}-0.6} v(x1.e)=0.62 v(x1.r2)=0.61 v(x1.pg)={{{VDD}}-0.85} v(x1.c)={{{VDD}}-0.3}
.control
op
let iref = i(vo)*1e9
let ipt = i(vp)*1e9
echo DATA iref $&iref
echo DATA iptat $&ipt
.endc
.end
