* Ladder bench with the real reference: blocks/iref/iref.spice (subckt iref) drives IIN of each ladder
* directly (iref.IPTAT -> ladder.IIN, no extra parts), one reference per spacing, each on its own
* supply source so the supply current of reference + distributor is measured per spacing.
* For each N = 1, 2, 3: the worst adjacent-ratio error at the best of the 32 codes (DATA only, the
* ratio_sys rows come from bench_taps), the code, I_IN (nA), V(IIN) (V), and at that code the supply
* current of iref + ladder_nN with the tap currents excluded (taps are fed from the 0.9 V source).
* DATA err_n<N>, code_n<N>, iin_n<N> (I_P out of IPTAT into IIN, nA), iref_n<N> (the IREF pin, nA), viin_n<N>, idd_n<N> (nA), idd_iref_n<N> (nA, reference alone).
* Bench parameters (corners.tcl -param): code_lo, code_hi limit the searched codes (default 0..31).
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
* dut: build/ladder/ladder_iref.spice
{{MODELS}}
{{DUT}}
.option reltol=1e-4
.temp {{TEMP}}
.param vdd={{VDD}}
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VDD3 vdd3 0 {vdd}
Vo o 0 0.9
* reference supply current sensed apart: iref VDD pin through a 0 V source from the same supply
Vr1 vdd1 r1 0
XI1 r1 0 ir1 ip1 iref
* IPTAT -> IIN through a 0 V sense source (I_P, the ladder's input current)
Vip1 ip1 i1 0
Vir1 o ir1 0
V10 c10 0 0
V11 c11 0 0
V12 c12 0 0
V13 c13 0 0
V14 c14 0 0
X1 vdd1 0 i1 c10 c11 c12 c13 c14 n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 ladder_n1
XO1 n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 o outs
.nodeset v(xi1.a)=0.43 v(xi1.b)=0.84 v(xi1.vcp)=0.77 v(xi1.vcn)=0.6 v(xi1.st)=0 v(xi1.s)=0.063 v(xi1.x2)=0.17
.nodeset v(xi1.g)=1.2 v(xi1.e)=0.62 v(xi1.r2)=0.61 v(xi1.pg)=0.95
Vr2 vdd2 r2 0
XI2 r2 0 ir2 ip2 iref
* IPTAT -> IIN through a 0 V sense source (I_P, the ladder's input current)
Vip2 ip2 i2 0
Vir2 o ir2 0
V20 c20 0 0
V21 c21 0 0
V22 c22 0 0
V23 c23 0 0
V24 c24 0 0
X2 vdd2 0 i2 c20 c21 c22 c23 c24 n2a0 n2a1 n2a2 n2a3 n2a4 n2a5 n2a6 n2a7 n2b0 n2b1 n2b2 n2b3 n2b4 n2b5 n2b6 n2b7 ladder_n2
XO2 n2a0 n2a1 n2a2 n2a3 n2a4 n2a5 n2a6 n2a7 n2b0 n2b1 n2b2 n2b3 n2b4 n2b5 n2b6 n2b7 o outs
.nodeset v(xi2.a)=0.43 v(xi2.b)=0.84 v(xi2.vcp)=0.77 v(xi2.vcn)=0.6 v(xi2.st)=0 v(xi2.s)=0.063 v(xi2.x2)=0.17
.nodeset v(xi2.g)=1.2 v(xi2.e)=0.62 v(xi2.r2)=0.61 v(xi2.pg)=0.95
Vr3 vdd3 r3 0
XI3 r3 0 ir3 ip3 iref
* IPTAT -> IIN through a 0 V sense source (I_P, the ladder's input current)
Vip3 ip3 i3 0
Vir3 o ir3 0
V30 c30 0 0
V31 c31 0 0
V32 c32 0 0
V33 c33 0 0
V34 c34 0 0
X3 vdd3 0 i3 c30 c31 c32 c33 c34 n3a0 n3a1 n3a2 n3a3 n3a4 n3a5 n3a6 n3a7 n3b0 n3b1 n3b2 n3b3 n3b4 n3b5 n3b6 n3b7 ladder_n3
XO3 n3a0 n3a1 n3a2 n3a3 n3a4 n3a5 n3a6 n3a7 n3b0 n3b1 n3b2 n3b3 n3b4 n3b5 n3b6 n3b7 o outs
.nodeset v(xi3.a)=0.43 v(xi3.b)=0.84 v(xi3.vcp)=0.77 v(xi3.vcn)=0.6 v(xi3.st)=0 v(xi3.s)=0.063 v(xi3.x2)=0.17
.nodeset v(xi3.g)=1.2 v(xi3.e)=0.62 v(xi3.r2)=0.61 v(xi3.pg)=0.95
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
* each spacing back to its best code, then currents and the IIN level there
foreach n 1 2 3
  let nn = $n - 1
  let e = beste[nn]
  let cc = bestc[nn]
  echo DATA err_n{$n} $&e
  echo DATA code_n{$n} $&cc
  let b0 = cc % 2
  let b1 = floor(cc/2) % 2
  let b2 = floor(cc/4) % 2
  let b3 = floor(cc/8) % 2
  let b4 = floor(cc/16) % 2
  alter v{$n}0 = $&b0*$vdd
  alter v{$n}1 = $&b1*$vdd
  alter v{$n}2 = $&b2*$vdd
  alter v{$n}3 = $&b3*$vdd
  alter v{$n}4 = $&b4*$vdd
end
op
foreach n 1 2 3
  let iin = i(vip{$n})*1e9
  let irf = -i(vir{$n})*1e9
  let viin = v(i{$n})
  let idd = -i(vdd{$n})*1e9
  let iddr = i(vr{$n})*1e9
  echo DATA iin_n{$n} $&iin
  echo DATA iref_n{$n} $&irf
  echo DATA viin_n{$n} $&viin
  echo DATA idd_n{$n} $&idd
  echo DATA idd_iref_n{$n} $&iddr
end
.endc
.end
