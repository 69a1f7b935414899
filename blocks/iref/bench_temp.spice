* bench_temp: I_REF/T over -40..85 C at the corner's process and supply: one .op per temperature
* (-40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85 C). Each point: reset, .op at 27 C, then .op at T (a continued
* DC temperature sweep, or ops chained from the previous temperature, were seen to land on a spurious
* solution with a node below VSS and uA currents at fs/sf).
* MEAS iref_drift = the deviation of I_REF/T from its 27 C value with the largest magnitude (%, signed).
* The corner's own temperature is not used (the sweep covers the range); corners are named _27_.
* Needs the ngspice library (applies the res_xhigh_po tc): docs/hand-analysis.md#model-library.
* short: tt_27_1v80 fs_27_1v80 sf_27_1v80
* dut: blocks/iref/iref.spice
* dut_pex: build/iref/iref_rcx.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u reltol=1e-4
.temp 27
VDD vdd 0 {{VDD}}
Vo  o  0 0.6
Vp  op 0 0.6
X1 vdd 0 o op iref
* initial guess only (the running state): without it the .op can land on a spurious solution with R1's
* node s below VSS (-0.8 V) and uA currents (seen at fs 27 C, sf 85 C, ss 1.98 V)
.nodeset v(x1.a)=0.43 v(x1.b)={{{VDD}}-0.96} v(x1.vcp)={{{VDD}}-1.03} v(x1.vcn)=0.6 v(x1.st)=0 v(x1.s)=0.063 v(x1.x2)=0.17
.nodeset v(x1.g)={{{VDD}}-0.6} v(x1.e)=0.62 v(x1.r2)=0.61 v(x1.pg)={{{VDD}}-0.85} v(x1.c)={{{VDD}}-0.3}
.control
let tk = vector(14)
let ir = vector(14)
let k = 0
foreach t -40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85
  reset
  op
  option temp = $t
  op
  let ir[k] = i(vo)
  let tk[k] = $t + 273.15
  let k = k + 1
end
let q = ir/tk
let q27 = q[7]
let dev = 100*(q/q27 - 1)
let dmax = vecmax(dev)
let dmin = vecmin(dev)
let worst = dmax
if abs(dmin) > abs(dmax)
  let worst = dmin
end
let bad = 0
let j = 0
while j < 14
  if ir[j] > 1e-6 or ir[j] < 1e-10
    let bad = 1
  end
  let j = j + 1
end
if bad > 0
  echo DATA spurious_or_dead_point 1
  let worst = 1e6
end
echo MEAS iref_drift $&worst
let im40 = ir[0]*1e9
let i27 = ir[7]*1e9
let i85 = ir[13]*1e9
let dm40 = dev[0]
let d85 = dev[13]
echo DATA drift_max $&dmax
echo DATA drift_min $&dmin
echo DATA drift_m40 $&dm40
echo DATA drift_85 $&d85
echo DATA iref_m40 $&im40
echo DATA iref_27 $&i27
echo DATA iref_85 $&i85
.endc
.end
