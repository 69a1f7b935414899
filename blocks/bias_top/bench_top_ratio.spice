* bench_top_ratio: the blocks working together on the built top (bias_top, spacing N = 1 as make builds
* it, schematic or extracted layout): reference IPTAT -> ladder IIN, latch Q -> ladder code, taps out.
* Code searched by descent from mid-code (latch transparent, WE high, D = code), per code the worst
* adjacent error |I(k+1)/I(k) / 2 - 1| over both ladders; MEAS ratio_sys <signed worst error at the
* best code> top_n1:<corner> (nominal die). Tap outputs at 0.9 V through 0 V sensors.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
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
X1 vdd 0 d0 d1 d2 d3 d4 we a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 bias_top
* initial guess for the reference (see blocks/iref/bench_op.spice)
.nodeset v(x1.xref.a)=0.43 v(x1.xref.b)=0.84 v(x1.xref.vcp)=0.77 v(x1.xref.vcn)=0.6 v(x1.xref.st)=0
.nodeset v(x1.xref.s)=0.063 v(x1.xref.x2)=0.17 v(x1.xref.g)=1.2 v(x1.xref.e)=0.62 v(x1.xref.r2)=0.61 v(x1.xref.pg)=0.95
* and for the ladder (typical state at tt_27_1v80: with it .op found the physical state at tt_m40 / ss_m40)
.nodeset v(x1.iptat)=0.42 v(x1.xlad.pg)=1.06 v(x1.xlad.pc)=0.67 v(x1.xlad.no)=0.14 v(x1.xlad.a_s)=1.05 v(x1.xlad.b_s)=1.05
.nodeset v(x1.xlad.a_g0)=0.22 v(x1.xlad.a_g7)=0.37 v(x1.xlad.b_g0)=0.22 v(x1.xlad.b_g7)=0.37
.control
set vdd = {{VDD}}
let nbad = 0
* search (the worst error is convex in the code, blocks/ladder/README.md): codes 16 and 17, then a
* jump to the code where the signed worst error, linear between those two (about 1.8 %/code), crosses
* zero, then descent from there: up while the worst error falls, else down while it falls. The result
* is the convex minimum, as the plain descent from 16 finds it, in fewer .op runs when the best code is
* far from mid-code (the R+C view: code 31, 4 runs instead of 17). Each code is simulated at most once
* (evw / evs: worst |error| and signed worst error per code, -1 = not yet).
let best = 1e9
let bestc = 16
let beste = 0
let cst = 16
let c = cst
let cur = cst
let phase = 0
let moved = 0
let nops = 0
let done = 0
let evw = vector(32)*0 - 1
let evs = vector(32)*0
while done = 0
  let fw = evw[$&c]
  if fw < 0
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
    let nops = nops + 1
    let wa = 0
    let ws = 0
    foreach l a b
      foreach k 0 1 2 3 4 5 6
        let kk = $k + 1
        let e = 100*(i(v{$l}{$&kk})/i(v{$l}{$k})/2 - 1)
        if abs(e) > wa
          let wa = abs(e)
          let ws = e
        end
      end
    end
    let evw[$&c] = wa
    let evs[$&c] = ws
    if wa < best
      let best = wa
      let beste = ws
      let bestc = c
    end
  end
  let ph = phase
  if ph = 0
    let phase = 1
    let c = cst + 1
    if cst > 30
      let c = cst - 1
    end
  end
  if ph = 1
    let wlo = evw[$&cst]
    let whi = evw[$&c]
    let slo = evs[$&cst]
    let shi = evs[$&c]
    let cur = cst
    if whi < wlo
      let cur = c
    end
    let slp = (shi - slo)/(c - cst)
    if abs(slp) > 0.1
      let cur = floor(c - shi/slp + 0.5)
    end
    if cur < 0
      let cur = 0
    end
    if cur > 31
      let cur = 31
    end
    let phase = 2
    let c = cur
  end
  if ph = 2
    if cur < 31
      let c = cur + 1
      let phase = 3
    else
      let c = cur - 1
      let phase = 4
    end
  end
  if ph = 3
    let wc = evw[$&c]
    let wu = evw[$&cur]
    if wc < wu
      let cur = c
      let moved = 1
      let c = cur + 1
      if cur > 30
        let done = 1
      end
    else
      if moved = 1
        let done = 1
      else
        let c = cur - 1
        let phase = 4
        if cur < 1
          let done = 1
        end
      end
    end
  end
  if ph = 4
    let wc = evw[$&c]
    let wu = evw[$&cur]
    if wc < wu
      let cur = c
      let c = cur - 1
      if cur < 1
        let done = 1
      end
    else
      let done = 1
    end
  end
end
if nbad > 0
  let beste = 1e6
end
echo DATA bad_ops $&nbad
echo MEAS ratio_sys $&beste top_n1:%c
echo DATA code_best $&bestc
echo DATA ops $&nops
.endc
.end
