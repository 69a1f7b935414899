* bench_op: operating point of the reference: I_REF, I_PTAT, supply current.
* Both outputs into 0.6 V (a tap master's diode level). Prints MEAS iref_typ (nA) at every corner;
* blocks/iref/post.tcl keeps it at tt_27_1v80 only and turns the 27 C 1.80 V corners into iref_process.
* short: tt_27_1v80 tt-ll_27_1v80 tt-hh_27_1v80 ss_m40_1v62 ff_85_1v98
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
let idd = -i(vdd)*1e9
echo MEAS iref_typ $&iref
echo DATA iref $&iref
echo DATA iptat $&ipt
echo DATA idd $&idd
print v(x1.a) v(x1.b) v(x1.s) v(x1.x2) v(x1.vcp) v(x1.vcn) v(x1.g) v(x1.e) v(x1.r2) v(x1.c) v(x1.pg) v(x1.st) v(x1.p2)
.endc
.end
