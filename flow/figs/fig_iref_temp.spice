* Datasheet figure bench: I_REF and I_PTAT vs temperature (-40..85 C, 14 points) at the corner's process
* and supply; prints DATA iref_T<t> and iptat_T<t> (nA) per temperature t (C).
* Same operating-point procedure as blocks/iref/bench_temp.spice (reset, .op at 27 C, .op at T, nodesets).
* Prints DATA only (no spec figure): the spec row iref_drift comes from bench_temp.
* short: tt_27_1v80 ss_27_1v80 ff_27_1v80 sf_27_1v80 fs_27_1v80 tt-ll_27_1v80 tt-hh_27_1v80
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
.nodeset v(x1.a)=0.43 v(x1.b)=0.84 v(x1.vcp)=0.77 v(x1.vcn)=0.6 v(x1.st)=0 v(x1.s)=0.063 v(x1.x2)=0.17
.nodeset v(x1.g)=1.2 v(x1.e)=0.62 v(x1.r2)=0.61 v(x1.pg)=0.95
.control
let tc = vector(14)
let ir = vector(14)
let ip = vector(14)
let k = 0
foreach t -40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85
  reset
  op
  option temp = $t
  op
  let ir[k] = i(vo)*1e9
  let ip[k] = i(vp)*1e9
  let tc[k] = $t
  let k = k + 1
end
let j = 0
while j < 14
  let t = tc[j]
  let a = ir[j]
  let b = ip[j]
  echo DATA iref_T$&t $&a
  echo DATA iptat_T$&t $&b
  let j = j + 1
end
let i27 = ir[7]
echo DATA iref_27 $&i27
.endc
.end
