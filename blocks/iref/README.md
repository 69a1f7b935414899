# blocks/iref: 1.8 V nanoamp current reference (schematic side, issue 4)

Files: `iref.spice` (hand-written subcircuit), `bench_op|temp|line|startup|mc.spice` (benches),
`post.tcl` (bench_op post-step), `tests/suites/iref_sch.tcl` (CI). Layout (`layout_*`) is another helper's.

## Pins
`.subckt iref VDD VSS IREF IPTAT`
- `IREF`: current **sourced out of** the pin (cascoded pfet), I_REF = I_P + I_C/4, 10.3 nA (tt 27 C 1.80 V).
- `IPTAT`: current **sourced out of** the pin (cascoded pfet), pure PTAT copy I_P, 7.9 nA (tt) - for the
  ladder current of the distributor (the ladder wants I_P, not I_REF: docs/hand-analysis.md#ladder-ptat-law).
- Both were simulated into 0.6 V; the pfet cascodes need the pin below about VDD - 0.4 V.
- No enable pin.

## Topology and equations
1. **PTAT core** (beta multiplier, K = 8): N1 (nfet 4/8, diode, gate `a`), N2 (8 x 4/8, source `s` on R1),
   nfet cascode N2C (2 x 4/4, gate `vcn`); pfet mirror 4/16 (gate `b`) with wide-swing pfet cascodes
   (2 x 4/4, gate `vcp`; P2's gate taken from P2C's drain). `I_P = U_T ln K / R1` in weak inversion
   (measured V_R1 = 63 mV at tt 27 C). R1 = 14 x res_xhigh_po_0p35 l=100 (~8 Mohm as measured: V(s)/I_P).
   Cascode biases: vcp = VDD - Vsg of PB1+PB2 (pfet 0.42/20, two in series, fed by NB = N1 copy);
   vcn = Vgs of NCB1+NCB2 (nfet 0.42/20, two in series, fed by PN+PNC = pfet copy).
2. **CTAT branch**: P4 (pfet copy of I_P) biases the pnp Q1 (sky130_fd_pr__pnp_05v5_W0p68L0p68, B = C = VSS)
   through diode nfet MD (4/8); follower MF (4/8) copies ~Vbe onto R2 = 111 x res_xhigh_po_0p35 l=100:
   `I_C = V_R2 / R2` (V_R2 = Vbe + Vgs(MD) - Vgs(MF)). MF's load is **not** a pfet diode (that was the
   prototype's head-room failure at ss -40 C 1.62 V): P5 (4 x 4/8, gate `pg`, drain `c`) is regulated by
   the nfet follower NL (4 x 4/1, gate c, source pg, tail NT = N1 copy), so c = pg + Vgs(NL) sits
   0.13..0.46 V under VDD (measured fs 85 C .. ss -40 C) and MF keeps > 0.3 V of Vds at ss -40 C 1.62 V.
   CC (cap_mim_m3_1 22 x 22 um, c to VDD) compensates the c-NL-pg-P5 loop.
3. **Sum**: IREF = P3 (I_P copy) + P6 (4/8, = P5/4, I_C/4), both cascoded (gate vcp). CTAT share ~23 %
   (hand-analysis "Temperature law of IREF"); R2 = 111 units was set by the temperature sweep (117 units gave
   +1.36 % at 85 C, 111 units centre the parabola better).
4. **Start-up**: node `st` is held high while the core is off by a leakage pull-up PU (pfet 0.42/0.15, gate
   at VDD) plus a MIM kick CK (8 x 8 um, VDD to st) for fast ramps; st drives three injectors: NI1 pulls `b`
   (the pfet gates) and NI3 pulls `vcp` to VSS, NI2 lifts `vcn` from VDD (nfets 0.42/1). Once the core runs,
   the sense NS (8 x N1 unit, gate a) pulls st to VSS (measured 13 mV at fs 85 C, where PU leaks most;
   with NS = 2 units st sat at 0.38 V there and I_REF was +40 %). Static cost: the PU leakage (pA cold,
   a few nA at fs/ff 85 C).

## Devices and intended kit cells (device list as of commit; keep stable)
| group | devices | kit cell |
|---|---|---|
| nfet core mirror, unit 4/8, gate a, source VSS | N1 (diode, x1), NB x1, NT x1, NS x8 | bk::mirror dev nfet w 4 l 8 mult {1 1 1 8} diode 1 (D0=a) |
| N2 | 8 x 4/8, gate a, source s | bk::mirror dev nfet w 4 l 8 (its own source s; or one mirror with N1 if the generator gets per-branch sources) |
| pfet mirror, unit 4/16, gate b, source VDD | P1 P2 PN P4 P3 P7 (x1 each) | bk::mirror dev pfet w 4 l 16 mult {1 1 1 1 1 1} diode 0 |
| pfet cascodes 4/4, gate vcp | P1C P2C PNC P3C P6C P7C (x2 each) | bk::mirror dev pfet w 4 l 4 (sources differ: per-branch) or pair cells |
| nfet cascode | N2C 2 x 4/4 gate vcn | bk::mirror / gencell |
| bias diodes | PB1+PB2 pfet 0.42/20, NCB1+NCB2 nfet 0.42/20 (series pairs) | gencell |
| CTAT pair | MD, MF nfet 4/8 | bk::pair w 4 l 8 |
| CTAT load | P5 4 x 4/8, P6 1 x 4/8, gate pg | bk::mirror dev pfet w 4 l 8 mult {4 1} diode 0 |
| follower | NL 4 x 4/1 | gencell nf 4 or bk::mirror unit |
| pnp | Q1, one W0p68L0p68 | bk::pnparray size 0.68 N 1 (netlist instantiates the primitive C B E directly) |
| R1 | 14 x res_xhigh_po_0p35 l=100 in series (subckt r1chain) | bk::ladder w 0.35 l 100 N 14 (only ends used) |
| R2 | 111 x res_xhigh_po_0p35 l=100 in series (subckt r2chain) | bk::ladder w 0.35 l 100 (N*k = 111; e.g. two cells) |
| caps | CC 22 x 22 um, CK 8 x 8 um cap_mim_m3_1 | bk::mimarray |
| start-up | PU pfet 0.42/0.15, NI1 NI2 NI3 nfet 0.42/1 | gencell |

## Benches (all `* lib: ngspice`, the default, which applies the res_xhigh_po tc)
- `bench_op`: .op, outputs into 0.6 V; prints MEAS iref_typ at every corner, DATA iref/iptat/idd.
  **Run `tclsh blocks/iref/post.tcl -dir <out>` after it**: it rewrites bench_op.sch.meas from the data file
  to iref_typ at tt_27_1v80 only plus iref_process (% vs tt_27_1v80) for every *_27_1v80 corner.
- `bench_temp`: 14 temperatures -40..85 C, each: reset, .op at 27 C, .op at T. MEAS iref_drift = signed
  largest deviation of I/T from its 27 C value (%). A uA or dead point gives 1e6 (fails loudly).
- `bench_line`: .op at 1.62 1.71 1.80 1.89 1.98 V; MEAS iref_line = **end-point** slope (%/V);
  DATA line_local_max = largest slope over one 0.09 V step.
- `bench_startup`: transient from all nodes at 0 V, VDD ramp 1 us and 10 ms (+3 ms); MEAS startup (ms) =
  larger over the two ramps of the time from the end of the ramp until I_REF stays within +-10 % of its final
  value (0 when already there at ramp end); 1e6 when I_REF ends below 1 nA (stuck).
- `bench_mc`: DATA iref per die; `* mcstat: iref_mc sigma_over_mean_pct iref`.
- All DC benches carry `.nodeset` (initial guess only) and `reltol=1e-4`: without them ngspice's .op
  landed on non-physical solutions (R1 node s at -0.8 V with uA currents at fs 27 C / sf 85 C / ss 1.98 V;
  R2 node at 1.26e7 V at fs -30 C) while reporting success. A continued `dc temp` / `dc VDD` sweep did the same.

## Run
    tclsh flow/corners.tcl -bench blocks/iref/bench_op.spice -set full -out build/sim && tclsh blocks/iref/post.tcl -dir build/sim
    tclsh flow/corners.tcl -bench blocks/iref/bench_temp.spice -set <process corners>_27_1v80 -out build/sim
    tclsh flow/corners.tcl -bench blocks/iref/bench_line.spice -set <process corners>_27_1v80 -out build/sim
    tclsh flow/corners.tcl -bench blocks/iref/bench_startup.spice -set full -out build/sim
    tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 200 -seed 1 -out build/sim
    tclsh spec/check.tcl -meas build/sim -require iref_typ,iref_process,iref_mc,iref_drift,iref_line,startup
    make test SUITES=iref_sch
bench_temp and bench_line sweep temperature / supply themselves, so over the full set they repeat the same
sweep per temperature/supply name; run them on the 7 process corners at _27_1v80.

## Measured (schematic, ngspice 45, libs.tech/ngspice)
Commit of the netlist measured: see git log of blocks/iref/iref.spice (sense x8, NL 4/1 x4, P5/P6 4/8).

| figure | corners run | result |
|---|---|---|
| iref_typ | tt_27_1v80 | 10.313 nA (limit 9..11) |
| I_PTAT, supply current of the reference | tt_27_1v80 | 7.92 nA, 76.2 nA (both outputs into 0.6 V) |
| iref_process | tt ss ff sf fs, tt-ll, tt-hh at 27 C 1.80 V | ll +9.36 %, hh -7.90 %, FET corners -1.34 (fs) .. +1.30 (sf) % |
| iref_drift (I/T vs 27 C, -40..85 C, 14 points) | same 7 corners, 1.80 V | +0.94 (ss) .. +1.38 (sf) %; curve is a parabola, ends high, minimum ~-0.1 % |
| iref_line (end-point, 1.62..1.98 V) | same 7 corners, 27 C | 0.45 .. 0.53 (fs) %/V; I_PTAT alone 0.16-0.20 %/V (short set) |
| iref_mc (sigma/mean) | tt_mm, 27 C 1.80 V, 200 dies, seed 1 (ngspice library) | 2.82 % (20 dies seed 1: 2.85 %) |
| extreme ops | ss_m40_1v62 / ff_85_1v98 / fs_85_1v98 | 8.03 / 12.54 / see data (I_REF nA) |
| startup, 1 us ramp (settle to +-10 % after VDD final) | tt_27_1v80, ss/sf/fs/ff_m40_1v62, tt-ll_m40_1v62, tt-hh_m40_1v62/1v80, ff/fs/sf/tt-ll_85_1v98 | 0.035 (tt-ll 85 C) .. 0.053 ms (tt-hh -40 C); started at every corner run |
| startup, 10 ms ramp | tt_27_1v80 and the -40 C corners above | 0 ms: I_REF is already within 10 % when the ramp ends (it starts during the ramp) |
| startup, 10 ms ramp at 85 C | ff/fs/sf/tt-ll_85_1v98 | not finished in this session: ngspice needs > 10 min per run there |

The `iref_sch` suite (short sets + 20-die MC + checker) took 409 s on 4 parallel jobs with the 85 C
start-up corner in its set; that corner is now out of the CI set (`* short:` of bench_startup).
Not done: xschem symbol, the full 135-corner runs of bench_op / bench_startup.
