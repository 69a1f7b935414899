* bench_top_ratio_all: the blocks working together - adjacent tap ratios of the whole block (reference ->
* ladder -> taps, latch Q -> ladder code) for the three spacings N = 1, 2, 3 (bias_top_n1..n3, one
* reference each). For every code 0..31 (latch transparent, WE high, D = code) the worst adjacent
* error |I(k+1)/I(k) / 2^(1/N) - 1| over both ladders; MEAS ratio_sys <signed worst error at the
* best code> top_n<N>:<corner> (nominal die, searched code). Tap outputs at 0.9 V through 0 V sensors.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
* dut: build/bias_top/bias_top_all.spice
* (schematic only: the layout holds one spacing, see bench_top_ratio.spice for the extracted view)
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
.subckt outs a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 o
Va0 o a0 0
Va1 o a1 0
Va2 o a2 0
Va3 o a3 0
Va4 o a4 0
Va5 o a5 0
Va6 o a6 0
Va7 o a7 0
Vb0 o b0 0
Vb1 o b1 0
Vb2 o b2 0
Vb3 o b3 0
Vb4 o b4 0
Vb5 o b5 0
Vb6 o b6 0
Vb7 o b7 0
.ends
X1 vdd 0 d0 d1 d2 d3 d4 we n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 bias_top_n1
X2 vdd 0 d0 d1 d2 d3 d4 we n2a0 n2a1 n2a2 n2a3 n2a4 n2a5 n2a6 n2a7 n2b0 n2b1 n2b2 n2b3 n2b4 n2b5 n2b6 n2b7 bias_top_n2
X3 vdd 0 d0 d1 d2 d3 d4 we n3a0 n3a1 n3a2 n3a3 n3a4 n3a5 n3a6 n3a7 n3b0 n3b1 n3b2 n3b3 n3b4 n3b5 n3b6 n3b7 bias_top_n3
XO1 n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 o outs
XO2 n2a0 n2a1 n2a2 n2a3 n2a4 n2a5 n2a6 n2a7 n2b0 n2b1 n2b2 n2b3 n2b4 n2b5 n2b6 n2b7 o outs
XO3 n3a0 n3a1 n3a2 n3a3 n3a4 n3a5 n3a6 n3a7 n3b0 n3b1 n3b2 n3b3 n3b4 n3b5 n3b6 n3b7 o outs
* initial guess for the three references (see blocks/iref/bench_op.spice)
.nodeset v(x1.xref.a)=0.43 v(x1.xref.b)=0.84 v(x1.xref.vcp)=0.77 v(x1.xref.vcn)=0.6 v(x1.xref.st)=0
.nodeset v(x1.xref.s)=0.063 v(x1.xref.x2)=0.17 v(x1.xref.g)=1.2 v(x1.xref.e)=0.62 v(x1.xref.r2)=0.61 v(x1.xref.pg)=0.95
.nodeset v(x2.xref.a)=0.43 v(x2.xref.b)=0.84 v(x2.xref.vcp)=0.77 v(x2.xref.vcn)=0.6 v(x2.xref.st)=0
.nodeset v(x2.xref.s)=0.063 v(x2.xref.x2)=0.17 v(x2.xref.g)=1.2 v(x2.xref.e)=0.62 v(x2.xref.r2)=0.61 v(x2.xref.pg)=0.95
.nodeset v(x3.xref.a)=0.43 v(x3.xref.b)=0.84 v(x3.xref.vcp)=0.77 v(x3.xref.vcn)=0.6 v(x3.xref.st)=0
.nodeset v(x3.xref.s)=0.063 v(x3.xref.x2)=0.17 v(x3.xref.g)=1.2 v(x3.xref.e)=0.62 v(x3.xref.r2)=0.61 v(x3.xref.pg)=0.95
* and for the ladder (typical state at tt_27_1v80: with it .op found the physical state at tt_m40 / ss_m40)
.nodeset v(x1.iptat)=0.42 v(x1.xlad.pg)=1.06 v(x1.xlad.pc)=0.67 v(x1.xlad.no)=0.14 v(x1.xlad.a_s)=1.05 v(x1.xlad.b_s)=1.05
.nodeset v(x1.xlad.a_g0)=0.22 v(x1.xlad.a_g7)=0.37 v(x1.xlad.b_g0)=0.22 v(x1.xlad.b_g7)=0.37
.nodeset v(x2.iptat)=0.42 v(x2.xlad.pg)=1.06 v(x2.xlad.pc)=0.67 v(x2.xlad.no)=0.14 v(x2.xlad.a_s)=1.05 v(x2.xlad.b_s)=1.05
.nodeset v(x2.xlad.a_g0)=0.22 v(x2.xlad.a_g7)=0.37 v(x2.xlad.b_g0)=0.22 v(x2.xlad.b_g7)=0.37
.nodeset v(x3.iptat)=0.42 v(x3.xlad.pg)=1.06 v(x3.xlad.pc)=0.67 v(x3.xlad.no)=0.14 v(x3.xlad.a_s)=1.05 v(x3.xlad.b_s)=1.05
.nodeset v(x3.xlad.a_g0)=0.22 v(x3.xlad.a_g7)=0.37 v(x3.xlad.b_g0)=0.22 v(x3.xlad.b_g7)=0.37
.control
set vdd = {{VDD}}
let nbad = 0
let best = vector(3)
let bestc = vector(3)
let beste = vector(3)
let best[0] = 1e9
let best[1] = 1e9
let best[2] = 1e9
let c = 0
while c < 32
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
  let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd) + abs(v(x2.q0) - kb0*$vdd) + abs(v(x2.q1) - kb1*$vdd) + abs(v(x2.q2) - kb2*$vdd) + abs(v(x2.q3) - kb3*$vdd) + abs(v(x2.q4) - kb4*$vdd) + abs(v(x3.q0) - kb0*$vdd) + abs(v(x3.q1) - kb1*$vdd) + abs(v(x3.q2) - kb2*$vdd) + abs(v(x3.q3) - kb3*$vdd) + abs(v(x3.q4) - kb4*$vdd)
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
    let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd) + abs(v(x2.q0) - kb0*$vdd) + abs(v(x2.q1) - kb1*$vdd) + abs(v(x2.q2) - kb2*$vdd) + abs(v(x2.q3) - kb3*$vdd) + abs(v(x2.q4) - kb4*$vdd) + abs(v(x3.q0) - kb0*$vdd) + abs(v(x3.q1) - kb1*$vdd) + abs(v(x3.q2) - kb2*$vdd) + abs(v(x3.q3) - kb3*$vdd) + abs(v(x3.q4) - kb4*$vdd)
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
    let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd) + abs(v(x2.q0) - kb0*$vdd) + abs(v(x2.q1) - kb1*$vdd) + abs(v(x2.q2) - kb2*$vdd) + abs(v(x2.q3) - kb3*$vdd) + abs(v(x2.q4) - kb4*$vdd) + abs(v(x3.q0) - kb0*$vdd) + abs(v(x3.q1) - kb1*$vdd) + abs(v(x3.q2) - kb2*$vdd) + abs(v(x3.q3) - kb3*$vdd) + abs(v(x3.q4) - kb4*$vdd)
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
    let qerr = abs(v(x1.q0) - kb0*$vdd) + abs(v(x1.q1) - kb1*$vdd) + abs(v(x1.q2) - kb2*$vdd) + abs(v(x1.q3) - kb3*$vdd) + abs(v(x1.q4) - kb4*$vdd) + abs(v(x2.q0) - kb0*$vdd) + abs(v(x2.q1) - kb1*$vdd) + abs(v(x2.q2) - kb2*$vdd) + abs(v(x2.q3) - kb3*$vdd) + abs(v(x2.q4) - kb4*$vdd) + abs(v(x3.q0) - kb0*$vdd) + abs(v(x3.q1) - kb1*$vdd) + abs(v(x3.q2) - kb2*$vdd) + abs(v(x3.q3) - kb3*$vdd) + abs(v(x3.q4) - kb4*$vdd)
    if qerr > 0.5
      let bad = 1
    end
  end
  let nbad = nbad + bad
  foreach n 1 2 3
    let r0 = 2^(1/$n)
    let wa = 0
    let ws = 0
    foreach l a b
      foreach k 0 1 2 3 4 5 6
        let kk = $k + 1
        let e = 100*(i(v.xo{$n}.v{$l}{$&kk})/i(v.xo{$n}.v{$l}{$k})/r0 - 1)
        if abs(e) > wa
          let wa = abs(e)
          let ws = e
        end
      end
    end
    let nn = $n - 1
    if wa < best[nn]
      let best[nn] = wa
      let beste[nn] = ws
      let bestc[nn] = c
    end
  end
  let c = c + 1
end
echo DATA bad_ops $&nbad
foreach n 1 2 3
  let nn = $n - 1
  let e = beste[nn]
  if nbad > 0
    let e = 1e6
  end
  let cc = bestc[nn]
  echo MEAS ratio_sys $&e top_n{$n}:%c
  echo DATA code_n{$n} $&cc
end
let ipt = v(x1.iptat)
echo DATA v_iptat $&ipt
.endc
.end
