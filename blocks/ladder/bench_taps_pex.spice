* Ladder bench for the extracted view (issue 5): bench_taps for N = 1 only, on ladder_n1 whose analog
* core (ladders A/B, 16 taps, cascodes, masters) is the R+C extraction of the layout while the trim DAC,
* decoder and input stage stay schematic (not drawn yet); see blocks/ladder/layout_pex.tcl.
* Same figure as bench_taps: worst signed |I(k+1)/I(k) / 2 - 1| over both ladders at the best code,
* MEAS ratio_sys n1:<corner>. The code is searched by descent from 16 (the schematic's tt best code):
* code 16, then 17 (and up while the worst error improves) or else 15 (and down while it improves);
* the worst error is convex in the code (blocks/ladder/README.md, trim_search.tcl), and one op on the
* extracted core costs 5-25 s, so the 32-code scan of bench_taps is not repeated here.
* DATA code_n1 (best code), err_n1_c<code> (signed worst error at each code simulated), nops.
* Run on the schematic too (-view sch) for a side-by-side figure from the same search.
* Bench-only elements as in bench_taps: the PTAT input (V ~ T across a res_xhigh_po, copied by an F
* source), the code bits and the 0.9 V tap outputs.
* .option klu: the sparse KLU solver, 15x faster factorisation on the ~6000-node extracted core.
* No noopiter here: the extracted netlist carries .nodeset values (schematic op, tt 27 C 1.80 V, code 16,
* blocks/ladder/layout_pex.tcl) and Newton from there converges in ~20 iterations; where it does not
* (other corners), ngspice falls back to gmin stepping by itself.
* .option gmin=1e-15 (ngspice default 1e-12 S): ngspice puts gmin across every junction of every device;
* the extracted leakage replica XLR is 15 + 2 dummy nf=1 devices at ~1.2 V, so at 1e-12 S it sent a
* non-physical ~20 pA per tap output through the compensation mirror (n1 ss_m40_1v62 code 19: +1.32 %
* at 1e-12, +0.07 % at 1e-15, one op each; blocks/ladder/README.md "Junction leakage compensation").
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v98
* dut: build/ladder/ladder_all.spice
* dut_pex: build/ladder_lay/ladder_all_pex.spice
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
V10 c10 0 0
V11 c11 0 0
V12 c12 0 0
V13 c13 0 0
V14 c14 0 0
Va0 o n1a0 0
Va1 o n1a1 0
Va2 o n1a2 0
Va3 o n1a3 0
Va4 o n1a4 0
Va5 o n1a5 0
Va6 o n1a6 0
Va7 o n1a7 0
Vb0 o n1b0 0
Vb1 o n1b1 0
Vb2 o n1b2 0
Vb3 o n1b3 0
Vb4 o n1b4 0
Vb5 o n1b5 0
Vb6 o n1b6 0
Vb7 o n1b7 0
X1 vdd 0 i1 c10 c11 c12 c13 c14 n1a0 n1a1 n1a2 n1a3 n1a4 n1a5 n1a6 n1a7 n1b0 n1b1 n1b2 n1b3 n1b4 n1b5 n1b6 n1b7 ladder_n1
.option klu
.option gmin=1e-15
.control
set vdd = {{VDD}}
let nops = 0
let werr = vector(32)
let wsig = vector(32)
let done = vector(32)
let c = 16
let dir = 1
let best = -1
let stop = 0
while stop = 0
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
  let werr[c] = wa
  let wsig[c] = ws
  let done[c] = 1
  echo DATA err_n1_c$&c $&ws
  destroy all
  * descent: first code 16, then 17; on to c+dir while improving, else turn once
  if best < 0
    let best = c
    let c = c + 1
  else
    if werr[c] < werr[best]
      let best = c
      let c = c + dir
    else
      if dir = 1
        let dir = -1
        let c = best - 1
      else
        let stop = 1
      end
    end
  end
  if c < 0
    let stop = 1
  end
  if c > 31
    if dir = 1
      let dir = -1
      let c = best - 1
    else
      let stop = 1
    end
  end
  if stop = 0
    if done[c] = 1
      let stop = 1
    end
  end
end
let e = wsig[best]
echo MEAS ratio_sys $&e n1:{{COND}}
echo DATA code_n1 $&best
echo DATA nops $&nops
.endc
.end
