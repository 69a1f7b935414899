* Ladder bench: trim DAC transfer. All 32 codes (control loop on the code sources), span of ladder A
* and B of the N = 1 instance = v(g7) - v(g0) (internal nodes x1.a_g7, x1.a_g0: schematic view).
* MEAS trim_step: worst span step of both ladders, % of the mid-code (16) span; a non-monotonic step
*   prints NONMONOTONIC and MEAS trim_step 999 (fails the checker loudly).
* MEAS trim_dnl: worst |DNL| (signed), LSB = (span31 - span0)/31.
* DATA span_<a|b>_<code>: span (V) at every code (datasheet: span vs code).
* MEAS trim_range: span at code 0 and 31 relative to code 16 (%), printed only at tt_27_1v80.
* short: tt_27_1v80 ss_27_1v80 ff_27_1v80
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
* code bits, one set per spacing (set by the control loop)
V10 c10 0 0
V11 c11 0 0
V12 c12 0 0
V13 c13 0 0
V14 c14 0 0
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
XO1 n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 o outs
.option noopiter
.control
set vdd = {{VDD}}
let spa = vector(32)
let spb = vector(32)
let c = 0
while c < 32
  let b0 = c % 2
  let b1 = floor(c/2) % 2
  let b2 = floor(c/4) % 2
  let b3 = floor(c/8) % 2
  let b4 = floor(c/16) % 2
  alter v10 = $&b0*$vdd
  alter v11 = $&b1*$vdd
  alter v12 = $&b2*$vdd
  alter v13 = $&b3*$vdd
  alter v14 = $&b4*$vdd
  op
  let spa[c] = v(x1.a_g7) - v(x1.a_g0)
  let spb[c] = v(x1.b_g7) - v(x1.b_g0)
  let sa = spa[c]
  let sb = spb[c]
  echo DATA span_a_$&c $&sa
  echo DATA span_b_$&c $&sb
  let c = c + 1
end
let wstep = 0
let wdnl = 0
let nonmono = 0
foreach l a b
  let s = sp{$l}
  let lsb = (s[31] - s[0])/31
  let c = 0
  while c < 31
    let st = s[c+1] - s[c]
    let stp = 100*st/s[16]
    let dnl = st/lsb - 1
    if st <= 0
      let nonmono = 1
      echo NONMONOTONIC ladder $l step $&c
    end
    if stp > wstep
      let wstep = stp
    end
    if abs(dnl) > abs(wdnl)
      let wdnl = dnl
    end
    let c = c + 1
  end
  let r0 = 100*(s[0]/s[16] - 1)
  let r31 = 100*(s[31]/s[16] - 1)
  echo DATA range_code0_{$l} $&r0
  echo DATA range_code31_{$l} $&r31
  let s16 = s[16]
  echo DATA span16_{$l} $&s16
end
if nonmono
  let wstep = 999
end
echo MEAS trim_step $&wstep
echo MEAS trim_dnl $&wdnl
strcmp typ "{{COND}}" "tt_27_1v80"
if $typ = 0
  let ra = 100*(spa[0]/spa[16] - 1)
  let rb = 100*(spb[0]/spb[16] - 1)
  let r0 = ra
  if rb > ra
    let r0 = rb
  end
  let ra = 100*(spa[31]/spa[16] - 1)
  let rb = 100*(spb[31]/spb[16] - 1)
  let r31 = ra
  if rb < ra
    let r31 = rb
  end
  echo MEAS trim_range $&r0 code0
  echo MEAS trim_range $&r31 code31
end
.endc
.end
