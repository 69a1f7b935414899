# blocks/iref: 1.8 V nanoamp current reference (issue 4)

Files: `iref.spice` (hand-written subcircuit), `bench_op|temp|line|startup|mc.spice` (benches),
`post.tcl` (bench_op post-step), `layout_iref.tcl` + `layout_plan.tcl` (layout), `layout_pex.tcl` (extraction),
CI suites `tests/suites/iref_sch.tcl`, `iref_layout.tcl`, `iref_pex.tcl`.

## Pins
`.subckt iref VDD VSS IREF IPTAT`
- `IREF`: current **sourced out of** the pin (cascoded pfet), I_REF = I_P + I_C/8, 10.3 nA (tt 27 C 1.80 V).
- `IPTAT`: current **sourced out of** the pin (cascoded pfet), pure PTAT copy I_P, 7.9 nA (tt) - for the
  ladder current of the distributor (the ladder wants I_P, not I_REF: docs/hand-analysis.md#ladder-ptat-law).
- Both were simulated into 0.6 V; the pfet cascodes need the pin below about VDD - 0.4 V.
- No enable pin.

## Topology and equations
1. **PTAT core** (beta multiplier, K = 8): N1 (nfet 4/8 = 2 fingers 2/8, diode, gate `a`), N2 (8 x 4/8 = 16 fingers 2/8, source `s` on R1),
   nfet cascode N2C (2 x 4/4, gate `vcn`); pfet mirror 4/16 (gate `b`) with wide-swing pfet cascodes
   (2 x 4/4, gate `vcp`; P2's gate taken from P2C's drain). `I_P = U_T ln K / R1` in weak inversion
   (measured V_R1 = 63 mV at tt 27 C). R1 = 14 x res_xhigh_po_0p35 l=100 (~8 Mohm as measured: V(s)/I_P).
   Cascode biases: vcp = VDD - Vsg of PB1+PB2 (pfet 0.42/20, two in series, fed by NB = N1 copy);
   vcn = Vgs of NCB1+NCB2 (nfet 0.42/20, two in series, fed by PN+PNC = pfet copy).
2. **CTAT branch**: P4 (pfet copy of I_P) biases the pnp Q1 (sky130_fd_pr__pnp_05v5_W0p68L0p68, B = C = VSS)
   through diode nfet MD (4/8); follower MF (4/8) copies ~Vbe onto R2 = 54 x res_xhigh_po_0p35 l=100:
   `I_C = V_R2 / R2` (V_R2 = Vbe + Vgs(MD) - Vgs(MF)). MF's load is **not** a pfet diode (that was the
   prototype's head-room failure at ss -40 C 1.62 V): P5 (8 x 4/8, gate `pg`, drain `c`) is regulated by
   the nfet follower NL (4 x 4/1, gate c, source pg, tail NT = N1 copy), so c = pg + Vgs(NL) sits
   under VDD and MF keeps 0.45 V of Vds at ss -40 C 1.62 V (c 1.16 V, r2 0.71 V measured).
   CC (cap_mim_m3_1 22 x 22 um, c to VDD) compensates the c-NL-pg-P5 loop.
3. **Sum**: IREF = P3 (I_P copy) + P6 (4/8, = P5/8, I_C/8), both cascoded (gate vcp). CTAT share ~23 %
   (hand-analysis "Temperature law of IREF"). Since issue 4 (layout) the CTAT branch runs at ~19 nA through
   P5 = 8 x P6, so R2 is 54 units instead of 111 at I_C/4 (half the resistor area, +9.5 nA supply current).
   R2 = 54 was set by temperature sweeps on both views (50 / 54 / 58 units: 50 tilts the curve to +2.2 % at
   -40 C (fs), 58 to +1.55 % at 85 C (sf) on the schematic, and the extracted view adds ~+0.5 % at 85 C).
4. **Start-up**: node `st` is held high while the core is off by a leakage pull-up PU (pfet 0.42/0.15, gate
   at VDD) plus a MIM kick CK (8 x 8 um, VDD to st) for fast ramps; st drives three injectors: NI1 pulls `b`
   (the pfet gates) and NI3 pulls `vcp` to VSS, NI2 lifts `vcn` from VDD (nfets 0.42/1). Once the core runs,
   the sense NS (4 fingers 2/1, gate a, W/L 8 in all; 4 x 8/8 before 2026-12-16, see below) pulls st to VSS (measured 11 mV at
   fs 85 C 1.98 V, where PU leaks most; with 2 units st sat at 0.38 V there and I_REF was +40 %). Static cost: the PU leakage (pA cold,
   a few nA at fs/ff 85 C).

**Start-up at ss 85 C (found 2026-12-16 by the full-set run).** Over all 135 corners, the 4 x 8/8 sense NS
left the reference at zero current after the 10 ms ramp at all nine ss corners at 85 C (ss, ss-ll, ss-hh x
1.62/1.80/1.98 V: I_REF 0.02-0.04 nA at the end, startup = 1e6 ms); the 1 us ramp started (the MIM kick).
Cause: st is held high only by PU's off-current, and the n+ drain junction of NS on st (32 um of width)
leaks more than PU supplies when the pfet is slow and the junction hot. Measured variants (schematic,
bench_startup, 10 ms ramp final I_REF at ss_85_1v80 / fs_85_1v98, the corner where PU leaks most and NS
must still pull st down): 4 x 8/8 0.028 / 12.27 nA (stuck); 4 x 4/2 0.040 / 12.27 (stuck); 4 x 1/1 12.33 /
13.92 (+13 %: NS too weak, st not low); 4 x 1/0.5 12.32 / 14.54 (too weak); **4 x 2/1 12.33 / 12.27 nA**
(kept: starts, and the running value equals the old design's), 4 x 2/0.5 the same. The CI short set of
bench_startup now includes ss-hh_85_1v62, and `make iref` runs start-up over the full set.

## Devices, as drawn (schematic lines = layout fingers; kit cells of blocks/iref/layout_plan.tcl)
Every parallel finger is its own schematic instance (XN2, XN2_2 .. XN2_16): ngspice draws one mismatch sample
per instance, so an `m=16` line carried the mismatch of a single finger (iref_mc 4.0 % on 200 dies; 2.2 % with
separate instances on 40 dies, 2.4 % on the extracted view, whose fingers are separate devices anyway).
Finger widths are the drawn ones: a schematic W=4 N2 against the layout's 2 x W=2 N1 fingers (another model
bin) had moved I_REF by +4 % and iref_drift by +0.2 % between the views.

| group | devices (W/L um x fingers) | kit cell (instance) |
|---|---|---|
| nfet core copies, gate a, source VSS | N1 (diode), NB, NT: 2/8 x 2 each | bk::mirror nfet w 2 l 8 nf 2 mult 1,1,1 diode 1 (XnA) |
| N2, source s | 2/8 x 16 | two bk::mirror nfet w 2 l 8 nf 2 mult 2,2 (XnB, XnB2) |
| start-up sense NS | 2/1 x 4 | bk::pair nfet w 2 l 1 nf 2, both sides on st (Xns) |
| pfet mirror, gate b, source VDD | P1 P2 / PN P4 / P3 P7: 2/16 x 2 each | three bk::mirror pfet w 2 l 16 nf 2 mult 1,1 (XpD1..3) |
| pfet cascodes, gate vcp | P1C P2C PNC P3C P6C P7C: 2/4 x 4 each | one bk::mirror pfet w 2 l 4 nf 2 mult 1,1 each (Xc1..6) |
| nfet cascode | N2C 2/4 x 4 | bk::mirror (XnC) |
| bias diodes | PB1+PB2 pfet 0.42/20, NCB1+NCB2 nfet 0.42/20 | bk::pair (Xpb, Xncb) |
| CTAT pair | MD, MF: 1/8 x 4 each | bk::mirror nfet w 1 l 8 nf 2 mult 1,1 (Xmd, Xmf) |
| CTAT load | P5 4/8 x 8, P6 4/8 x 1 | bk::mirror pfet w 4 l 8 mult 8,1 (XpE) |
| follower | NL 2/1 x 8 | bk::mirror (Xnl) |
| pnp | Q1 W0p68L0p68 | bk::pnparray (Xq; dummies on VSS) |
| R1, R2 | 14 / 54 x res_xhigh_po_0p35 l=100 | bk::ladder N 2 k 7 (Xr1_1), N 9 k 6 (Xr2_1) |
| caps | CC 22 x 22 um, CK 8 x 8 um cap_mim_m3_1 | bk::mimarray (Xcc, Xck) |
| start-up | PU pfet 0.42/0.15, NI1 NI2 NI3 nfet 0.42/1 | bk::pair (Xpu, Xni, Xni2) |

## Layout
`tclsh blocks/iref/layout_iref.tcl ?OUTDIR?` (default `build/iref`): cell **`iref`**, pins VDD VSS IREF IPTAT
(metal3, left ends of their channel tracks), written as `build/iref/iref.mag` plus the kit subcells
`build/iref/iref_*.mag` (GDS from the sign-off step: `build/iref/iref.gds`). Bounding box
**263.9 x 124.8 um = 0.0329 mm2** (guard rings included; bbox x -13.25 .. 250.69, y 0 .. 124.825 um in the cell:
the metal4 spines sit left of x = 0; see `build/iref/iref_area.data`). Floor plan (`iref::rows` in layout_plan.tcl): 8 rows of
kit cells around 4 horizontal routing channels (row 2c below channel c, row 2c+1 above it; metal4 column per
tap, metal3 track per net at 0.7 um pitch), the two resistor ladders in a column on the right tapping
channel 0, nets met in several channels joined by metal4 spines left of the rows; cells 1.5 um apart
(nwell.2a needs 1.27 um between wells of neighbouring cells).
Sign-off (tests/suites/iref_layout.tcl): Magic drc(full) 0, KLayout sky130A_mr feol/beol/offgrid 0 items,
netgen LVS strict match, structure check 25 rings / 62 dummies, planted ring / dummy deletion caught.

![iref layout](../../docs/iref_layout.png)

**Area is not at the 0.015 mm2 aim** (was 0.106 mm2 in one row): the kit cells alone add up to ~0.018 mm2
(ladders 0.0071, MOS cells ~0.011, each with its own guard ring and end dummies, long-L fingers laid side by
side in one row), and rows + channels hold them at ~45 % density. Getting to 0.015 needs denser kit cells
(multi-row mirrors / shared rings), not placement. The ladder column is 109 um tall (l = 100 um units).

`tclsh blocks/iref/layout_pex.tcl ?CELLDIR?` extracts `iref_rcx.spice` (R+C, subckt iref, schematic pin order;
used by the DC benches and Monte Carlo on view pex) and `iref_rcx_tran.spice` (the same with extracted wire
resistors below 10 kohm shorted; bench_startup's `dut_pex`: wire R x node C is < 10 ns against ms settling,
while the 4400-resistor network made one pex start-up corner take 3-4 min; the results agree to 0.1 %).

## Benches (all `* lib: ngspice`, the default, which applies the res_xhigh_po tc)
- `bench_op`: .op, outputs into 0.6 V; prints MEAS iref_typ at every corner, DATA iref/iptat/idd.
  **Run `tclsh blocks/iref/post.tcl -dir <out>` after it**: it rewrites bench_op.sch.meas from the data file
  to iref_typ at tt_27_1v80 only plus iref_process (% vs tt_27_1v80) for every *_27_1v80 corner.
- `bench_temp`: 14 temperatures -40..85 C, each: reset, .op at 27 C, .op at T. MEAS iref_drift = signed
  largest deviation of I/T from its 27 C value (%). A uA or dead point gives 1e6 (fails loudly).
- `bench_line`: .op at 1.62 1.71 1.80 1.89 1.98 V; MEAS iref_line = **end-point** slope (%/V);
  DATA line_local_max = largest slope over one 0.09 V step.
- `bench_startup`: VDD ramp 1 us (transient from all nodes at 0 V) and 10 ms (from the DC state at 0.2 V, same
  slope), each +3 ms; MEAS startup (ms) =
  larger over the two ramps of the time from the end of the ramp until I_REF stays within +-10 % of its final
  value (0 when already there at ramp end); 1e6 when I_REF ends below 1 nA (stuck).
- `bench_mc`: DATA iref per die; `* mcstat: iref_mc sigma_over_mean_pct iref`.
- All DC benches carry `.nodeset` (initial guess only) and `reltol=1e-4`: without them ngspice's .op
  landed on non-physical solutions (R1 node s at -0.8 V with uA currents at fs 27 C / sf 85 C / ss 1.98 V;
  R2 node at 1.26e7 V at fs -30 C) while reporting success. A continued `dc temp` / `dc VDD` sweep did the same.
  The nodesets of the nodes that sit under VDD (b, vcp, g, pg, c) are written relative to the corner's
  supply (`{{{VDD}}-0.96}` ...): with absolute 1.8 V values the .op at tt-hh -40 C 1.62 V landed on
  b = -0.5 V, s = -0.6 V and 4.6 uA.

## Run
    tclsh flow/corners.tcl -bench blocks/iref/bench_op.spice -set full -out build/sim && tclsh blocks/iref/post.tcl -dir build/sim
    tclsh flow/corners.tcl -bench blocks/iref/bench_temp.spice -set <process corners>_27_1v80 -out build/sim
    tclsh flow/corners.tcl -bench blocks/iref/bench_line.spice -set <process corners>_27_1v80 -out build/sim
    tclsh flow/corners.tcl -bench blocks/iref/bench_startup.spice -set full -out build/sim
    tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 200 -seed 1 -out build/sim
    tclsh spec/check.tcl -meas build/sim -require iref_typ,iref_process,iref_mc,iref_drift,iref_line,startup
    make test SUITES="iref_layout iref_pex iref_sch"
    make iref      # layout sign-off, then the full sets on both views (see Makefile)
The extracted view: add `-view pex` (netlist from the `* dut_pex:` header: build/iref/iref_rcx.spice, or
iref_rcx_tran.spice for bench_startup; written by the iref_layout suite / layout_pex.tcl).
bench_temp and bench_line sweep temperature / supply themselves, so over the full set they repeat the same
sweep per temperature/supply name; run them on the 7 process corners at _27_1v80.

## Measured (ngspice 45, libs.tech/ngspice; schematic and extracted view side by side)
Netlist: blocks/iref/iref.spice with the start-up sense NS 4 x 2/1 (the ss 85 C fix above); extracted view =
build/iref/iref_rcx.spice of the layout above (R+C, drain = source devices with both islands: flow/signoff/sdfix.tcl;
start-up: iref_rcx_tran.spice). Every figure is from `make iref` of 2026-12-16 (full sets: op and
start-up 135 corners, temp and line the 7 process corners at 27 C 1.80 V, 200-die MC seed 1) on both views.

| figure (limit) | sch | pex |
|---|---|---|
| iref_typ, tt 27 C 1.80 V (9..11 nA) | 10.328 nA | 10.329 nA |
| I_PTAT, supply current, tt 27 C 1.80 V | 7.958 nA, 85.7 nA | 7.958 nA, 85.7 nA |
| iref_process, 15 corners at 27 C 1.80 V (+-20 %) | -9.26 (fs-hh) .. +10.94 (sf-ll) %; FET alone -1.48 (fs) .. +1.46 (sf) % | -9.26 .. +10.93 % |
| I_REF over all 135 corners | 7.38 (fs-hh -40 C 1.62 V) .. 13.84 (sf-ll 85 C 1.98 V) nA | 7.38 .. 13.91 nA |
| supply current, worst of 135 | 144.4 nA (fs-ll 85 C 1.98 V) | 145.0 nA |
| iref_drift, 7 process corners (+-2 %) | +1.12 (sf) .. **+1.53 (fs)**, margin 0.47 % | +1.34 (ss) .. **+1.68 (sf)**, margin 0.32 % |
| iref_line, end-point 1.62..1.98 V, 7 corners (+-1 %/V) | 0.63 .. **0.73 (fs)** %/V | 0.63 .. **0.73 (fs)** %/V |
| iref_mc, tt_mm 27 C 1.80 V, seed 1, 200 dies (4 %) | **2.32 %** (mean 10.31 nA, sigma 0.240 nA) | **2.52 %** (mean 10.33 nA, sigma 0.261 nA) |
| startup, 1 us and 10 ms ramps, all 135 corners (1 ms) | all start; worst **0.043 ms** (fs-hh -40 C 1.62 V) | all start; worst **0.047 ms** (fs-hh -40 C 1.62 V) |

Drift on both views, per corner (worst end, %): sch tt 1.26, ss 1.34, ff 1.13, sf 1.12, fs 1.53, tt-ll 1.27,
tt-hh 1.26; pex tt 1.40, ss 1.34, ff 1.57, sf 1.68, fs 1.52, tt-ll 1.36, tt-hh 1.44 (before the S = D correction of the
extraction: tt 1.34, ss 1.34, ff 1.49, sf 1.62, fs 1.52, tt-ll 1.31, tt-hh 1.37; the 48 dummies with drain = source, e.g. on
nodes s, nb, e, x2, vcn, had one of their two junction islands in the extracted view). The schematic curve ends
high at -40 C, the extracted one at 85 C: the layout's drain/source junction leakage (ad/as/pd/ps, absent from
the hand netlist) adds ~+0.5 % at 85 C (measured by stripping them from the extracted netlist: pex drift
fell back to the schematic's). The old 2.01 % at sf on pex was +0.2 % from the N1/N2 finger-width mismatch
(W=4 in the schematic vs 2 x W=2 drawn) plus this leakage, on a curve already ending high at 85 C; R2 54 units
centres the window between the two views.
The line sensitivity rose from 0.45-0.53 %/V (R2 111, I_C/4) to 0.63-0.73 %/V with the 8:1 CTAT split.

CI (`make test`): iref_sch (short sets, 20-die MC), iref_layout (sign-off + extraction), iref_pex (short sets
of op/temp/line/startup on view pex + checker: rows iref_typ, iref_process, iref_drift, iref_line, startup).
iref_pex: 208 s wall with `taskset -c 0,1` NPROC=2 (machine load ~20), its own layout + extraction included
(budget 5 min); before the start-up netlist reduction it took 721 s, 10.5 min of it in the three start-up corners.
The 10 ms ramp now starts from the DC state at VDD = 0.2 V (bench_startup header): from 0 V, ngspice crawled
through the first tens of us at ns steps at 85 C (40 us of 13 ms after 8 min at ff 85 C); from the 0.2 V state
(every device off: a, b < 20 mV, st = VDD) one 85 C corner takes about a minute, so the four hot corners are in
STARTSET. All 18 STARTSET corners were run with the final bench on both views (figures above); with the 10 ms
ramp from 0 V the 14 cold / 27 C corners had given the same values.
`make iref` also runs the 200-die fixed-seed Monte Carlo on the extracted view (2.72 %, margin 1.28 % to the 4 % limit).

## Full run and datasheet (issue 4)
`make iref` (2026-12-16, on the NS 4 x 2/1 design): layout sign-off (iref_layout 10/10), then every
set above on both views. It was run as `NPROC=3 make iref` up to the extracted op/temp/line; the last two steps were run
by hand with the Makefile's own commands to use more cores on the shared machine: the 200-die extracted MC
(`tclsh flow/mc.tcl -bench blocks/iref/bench_mc.spice -n 200 -seed 1 -view pex -out build/sim`, 3 jobs) and the
extracted start-up over the full set, split in three interleaved 45-corner lists (`flow/corners.tcl -bench
blocks/iref/bench_startup.spice -set <45 corners> -view pex -out build/sim/startup_pex<i> -jobs 3`; the checker reads
build/sim recursively). Wall time on the shared machine (load 10-19): schematic start-up 135 corners ~54 min at 3
jobs, the rest of the schematic ~10 min, extracted op 15 min, extracted MC 16 min, extracted start-up 25 min (3 x 3 jobs).
Then `make datasheet` writes the reference's section of docs/datasheet.md (rows on both views with worst condition
and margin, bench_op summary, area 0.0329 mm2, layout picture, temperature / drift and start-up plots).
Margins, worst first (as a fraction of the limit): iref_drift 0.32 % of 2 (pex sf, 16 %) / 0.47 % (sch fs, 24 %),
iref_line 0.27 %/V of 1 (fs, both views, 27 %), iref_mc 1.48 % of 4 (pex, 37 %) / 1.68 % (sch, 42 %), iref_process
9.06 % of 20 (sf-ll, 45 %), iref_typ 0.67 nA to 11 nA (67 % of the 1 nA half-band), startup 0.957 ms of 1 ms (sch;
pex 0.953 ms).
