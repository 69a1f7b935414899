* bench_line: I_REF over supply 1.62..1.98 V at the corner's process and temperature, one .op per supply
* (1.62 1.71 1.80 1.89 1.98 V; a continued DC sweep was seen to jump to a spurious solution with a node
* below VSS at ss 1.98 V, so each point is solved on its own).
* MEAS iref_line = end-point slope (I(1.98) - I(1.62)) / I(1.80) / 0.36 V (%/V). The largest slope over one
* 0.09 V step is printed as DATA line_local_max. The corner's own supply is not used (_1v80 names).
* short: tt_27_1v80 ss_27_1v80 ff_27_1v80
* dut: blocks/iref/iref.spice
* dut_pex: build/iref/iref_rcx.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u reltol=1e-4
.temp {{TEMP}}
VDD vdd 0 1.8
Vo  o  0 0.6
Vp  op 0 0.6
X1 vdd 0 o op iref
* initial guess only (the running state): without it the .op can land on a spurious solution with R1's
* node s below VSS (-0.8 V) and uA currents (seen at fs 27 C, sf 85 C, ss 1.98 V)
.nodeset v(x1.a)=0.43 v(x1.b)={{{VDD}}-0.96} v(x1.vcp)={{{VDD}}-1.03} v(x1.vcn)=0.6 v(x1.st)=0 v(x1.s)=0.063 v(x1.x2)=0.17
.nodeset v(x1.g)={{{VDD}}-0.6} v(x1.e)=0.62 v(x1.r2)=0.61 v(x1.pg)={{{VDD}}-0.85} v(x1.c)={{{VDD}}-0.3}
.control
let ir = vector(5)
let ip = vector(5)
let k = 0
foreach v 1.62 1.71 1.80 1.89 1.98
  alter VDD dc = $v
  op
  let ir[k] = i(vo)
  let ip[k] = i(vp)
  let k = k + 1
end
let line = 100*(ir[4] - ir[0])/ir[2]/0.36
echo MEAS iref_line $&line
let lmax = 0
let j = 0
while j < 4
  let sl = 100*abs(ir[j+1] - ir[j])/ir[2]/0.09
  if sl > lmax
    let lmax = sl
  end
  let j = j + 1
end
let a = ir[0]*1e9
let b = ir[4]*1e9
let lp = 100*(ip[4] - ip[0])/ip[2]/0.36
echo DATA line_local_max $&lmax
echo DATA iref_1v62 $&a
echo DATA iref_1v98 $&b
echo DATA iptat_line $&lp
.endc
.end
