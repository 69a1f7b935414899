* Ladder bench: tap currents and adjacent-ratio errors vs 2^(1/N), N = 1, 2, 3, with the trim code
* searched per corner (nominal die): for every code 0..31 the worst |I(k+1)/I(k) / 2^(1/N) - 1| over
* both ladders; MEAS ratio_sys <the signed worst error at the best code> n<N>:<corner>.
* Bench parameters (corners.tcl -param): code_lo, code_hi limit the searched codes (default 0..31; a
* planted-fault check may search a window around the nominal best codes, tests/faults/ladder_sch_*).
* Bench-only sources: the PTAT input (an ideal V ~ T across a res_xhigh_po R1, copied by F sources,
* so I_IN = U_T-like / R like the reference's I_P), the code bits and the 0.9 V tap outputs.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
* dut: build/ladder/ladder_all.spice
{{MODELS}}
{{DUT}}
.temp {{TEMP}}
.param vdd={{VDD}}
.param vp={62.9m*(273.15+{{TEMP}})/300.15}
VDD vdd 0 {vdd}
Vp p 0 {vp}
XR1 p q 0 sky130_fd_pr__res_xhigh_po_0p35 l=1400
Vs q 0 0
Vo o 0 0.9
F1 0 i1 Vs 1
F2 0 i2 Vs 1
F3 0 i3 Vs 1
* code bits, one set per spacing (set by the control loop)
V10 c10 0 0
V11 c11 0 0
V12 c12 0 0
V13 c13 0 0
V14 c14 0 0
V20 c20 0 0
V21 c21 0 0
V22 c22 0 0
V23 c23 0 0
V24 c24 0 0
V30 c30 0 0
V31 c31 0 0
V32 c32 0 0
V33 c33 0 0
V34 c34 0 0
* tap outputs through 0 V sensing sources to 0.9 V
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
X1 vdd 0 i1 c10 c11 c12 c13 c14 n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 ladder_n1
X2 vdd 0 i2 c20 c21 c22 c23 c24 n2a0 n2a1 n2a2 n2a3 n2a4 n2a5 n2a6 n2a7 n2b0 n2b1 n2b2 n2b3 n2b4 n2b5 n2b6 n2b7 ladder_n2
X3 vdd 0 i3 c30 c31 c32 c33 c34 n3a0 n3a1 n3a2 n3a3 n3a4 n3a5 n3a6 n3a7 n3b0 n3b1 n3b2 n3b3 n3b4 n3b5 n3b6 n3b7 ladder_n3
XO1 n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 o outs
XO2 n2a0 n2a1 n2a2 n2a3 n2a4 n2a5 n2a6 n2a7 n2b0 n2b1 n2b2 n2b3 n2b4 n2b5 n2b6 n2b7 o outs
XO3 n3a0 n3a1 n3a2 n3a3 n3a4 n3a5 n3a6 n3a7 n3b0 n3b1 n3b2 n3b3 n3b4 n3b5 n3b6 n3b7 o outs
.option noopiter
.control
set vdd = {{VDD}}
let best = vector(3)
let bestc = vector(3)
let beste = vector(3)
let best[0] = 1e9
let best[1] = 1e9
let best[2] = 1e9
let c = {{P:code_lo=0}}
while c <= {{P:code_hi=31}}
  let b0 = c % 2
  let b1 = floor(c/2) % 2
  let b2 = floor(c/4) % 2
  let b3 = floor(c/8) % 2
  let b4 = floor(c/16) % 2
  foreach n 1 2 3
    alter v{$n}0 = $&b0*$vdd
    alter v{$n}1 = $&b1*$vdd
    alter v{$n}2 = $&b2*$vdd
    alter v{$n}3 = $&b3*$vdd
    alter v{$n}4 = $&b4*$vdd
  end
  op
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
foreach n 1 2 3
  let nn = $n - 1
  let e = beste[nn]
  let cc = bestc[nn]
  echo MEAS ratio_sys $&e n{$n}:%c
  echo DATA code_n{$n} $&cc
end
.endc
.end
