* bench_top_idd: supply current of the whole bias block (spec idd_typ, idd_max), tap currents excluded.
* VDD feeds only the block's VDD pin; the 16 tap outputs are held at 0.9 V by a separate source VO
* (its current, the tap currents, is not counted: DATA itaps). D0..D4 and WE from bench sources;
* WE high (latch transparent, Q = D: static CMOS, no DC path) and the code set by D.
* .op at codes 0, 16 and 31 (the DAC current rises with the code); idd = the largest of the three.
* MEAS idd_typ at tt_27_1v80 only, MEAS idd_max at every corner (nA).
* short: tt_27_1v80 ff_85_1v98 ff-ll_85_1v98 ss-hh_m40_1v62
* dut: build/bias_top/bias_top.spice
* dut_pex: build/bias_top/layout/bias_top_rcx.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u reltol=1e-4
* Each .op is checked. ngspice's direct Newton and its fall-back "transient op" (after failed gmin
* and source stepping) return non-physical states they call converged: iref node s at -0.95 V, idd
* 18-45 uA or -1.7 mA / -6.5 uA (seen at tt_m40_1v80, ss_85_1v62, ss-hh_27_1v98, sf-hh_m40_1v62, ...),
* and a failed attempt poisons the next .op's starting point. So per code, each attempt after
* `reset` (fresh state): dynamic gmin stepping (gminsteps=1, the default), then source stepping
* only (gminsteps=0), then noopiter (`reset` does not clear it), then continuation: .op at code 0, the
* code applied, .op from there; the first with the supply current inside
* 1 nA .. 2 uA and the latch outputs q0..q4 at the code (a state with the code ignored, plausible
* current, was seen at ss_m40_1v62) counts; none -> 1e6 (fails loudly).
.temp {{TEMP}}
.param vdd={{VDD}}
VDD vdd 0 {vdd}
VO  o   0 0.9
VWE we  0 {vdd}
VD0 d0  0 0
VD1 d1  0 0
VD2 d2  0 0
VD3 d3  0 0
VD4 d4  0 0
X1 vdd 0 d0 d1 d2 d3 d4 we o o o o o o o o o o o o o o o o bias_top
* initial guess for the reference (bench_op of blocks/iref: without it the .op can land on a spurious state)
.nodeset v(x1.xref.a)=0.43 v(x1.xref.b)=0.84 v(x1.xref.vcp)=0.77 v(x1.xref.vcn)=0.6 v(x1.xref.st)=0
.nodeset v(x1.xref.s)=0.063 v(x1.xref.x2)=0.17 v(x1.xref.g)=1.2 v(x1.xref.e)=0.62 v(x1.xref.r2)=0.61 v(x1.xref.pg)=0.95
* and for the ladder (typical state at tt_27_1v80: with it .op found the physical state at tt_m40 / ss_m40)
.nodeset v(x1.iptat)=0.42 v(x1.xlad.pg)=1.06 v(x1.xlad.pc)=0.67 v(x1.xlad.no)=0.14 v(x1.xlad.a_s)=1.05 v(x1.xlad.b_s)=1.05
.nodeset v(x1.xlad.a_g0)=0.22 v(x1.xlad.a_g7)=0.37 v(x1.xlad.b_g0)=0.22 v(x1.xlad.b_g7)=0.37
.control
set vdd = {{VDD}}
let nbad = 0
let imax = 0
let codes = vector(3)
let codes[1] = 16
let codes[2] = 31
let k = 0
while k < 3
  let c = codes[k]
  let kb0 = c % 2
  let kb1 = floor(c/2) % 2
  let kb2 = floor(c/4) % 2
  let kb3 = floor(c/8) % 2
  let kb4 = floor(c/16) % 2
  reset
  option gminsteps=1
  alter vd0 = $&kb0*$vdd
  alter vd1 = $&kb1*$vdd
  alter vd2 = $&kb2*$vdd
  alter vd3 = $&kb3*$vdd
  alter vd4 = $&kb4*$vdd
  op
  let idd = -i(vdd)*1e9
  let bad = 0
  if idd < 1
    let bad = 1
  end
  if idd > 2000
    let bad = 1
  end
  let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd)
  if qerr > 0.5
    let bad = 1
  end
  if bad = 1
    reset
    option gminsteps=0
    alter vd0 = $&kb0*$vdd
    alter vd1 = $&kb1*$vdd
    alter vd2 = $&kb2*$vdd
    alter vd3 = $&kb3*$vdd
    alter vd4 = $&kb4*$vdd
    op
    let idd = -i(vdd)*1e9
    let bad = 0
    if idd < 1
      let bad = 1
    end
    if idd > 2000
      let bad = 1
    end
    let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd)
    if qerr > 0.5
      let bad = 1
    end
  end
  if bad = 1
    reset
    option gminsteps=1
    option noopiter
    alter vd0 = $&kb0*$vdd
    alter vd1 = $&kb1*$vdd
    alter vd2 = $&kb2*$vdd
    alter vd3 = $&kb3*$vdd
    alter vd4 = $&kb4*$vdd
    op
    let idd = -i(vdd)*1e9
    let bad = 0
    if idd < 1
      let bad = 1
    end
    if idd > 2000
      let bad = 1
    end
    let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd)
    if qerr > 0.5
      let bad = 1
    end
  end
  if bad = 1
    reset
    option gminsteps=0
    alter vd0 = 0
    alter vd1 = 0
    alter vd2 = 0
    alter vd3 = 0
    alter vd4 = 0
    op
    alter vd0 = $&kb0*$vdd
    alter vd1 = $&kb1*$vdd
    alter vd2 = $&kb2*$vdd
    alter vd3 = $&kb3*$vdd
    alter vd4 = $&kb4*$vdd
    op
    let idd = -i(vdd)*1e9
    let bad = 0
    if idd < 1
      let bad = 1
    end
    if idd > 2000
      let bad = 1
    end
    let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd)
    if qerr > 0.5
      let bad = 1
    end
  end
  let nbad = nbad + bad
  let idd = -i(vdd)*1e9
  let itaps = -i(vo)*1e9
  let ipt = v(x1.iptat)
  let cc = c
  echo DATA idd_code$&cc $&idd
  echo DATA itaps_code$&cc $&itaps
  echo DATA v_iptat_code$&cc $&ipt
  if idd > imax
    let imax = idd
  end
  let k = k + 1
end
if nbad > 0
  let imax = 1e6
end
echo DATA bad_ops $&nbad
echo DATA idd_max_na $&imax
echo MEAS idd_max $&imax
strcmp ntyp {{COND}} tt_27_1v80
if $ntyp = 0
  echo MEAS idd_typ $&imax
end
.endc
.end
