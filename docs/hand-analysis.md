# Milestone-1 hand analysis

Scope: every row of `../shared/spec/brief.tsv`, checked by hand with sky130A numbers, and the
project limits that `spec/spec.tsv` carries. Each limit is either kept (`brief`), tightened or
revised; the rows that change cite a heading of this file. The per-row table is at the end
([Per-row summary](#per-row-summary)).

Anchor: "Low-Power and Programmable Analog Circuitry for Wireless Sensors", 3.4.2 Resistive Biasing (two resistive lines bias
subthreshold devices; linear tap voltages give exponentially spaced currents; 1/N-octave spacing
with N = 1, 2, 3; the end voltages are set digitally) and §3.4.5 (the total of a geometric tap
series is set by its largest term, `P_tot = P_high / (1 - 2^(-1/N))`).

## Sources and measurement runs

Numbers come from three places, always said which:

- the model files: `$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice` and the
  `libs.ref/sky130_fd_pr/spice/*.model.spice` files it includes (the sign-off library, what `flow/simlib.tcl`
  loads: [Model library](#model-library)), and `$PDK_ROOT/sky130A/libs.tech/combined/continuous/*.spice`;
- `../shared/notes/signoff-recipes.md` (device facts measured earlier on this machine);
- my own ngspice 45 runs, decks under `build/h5/` (not committed). Each result below names its
  deck. All runs are schematic level (no layout parasitics), nominal die unless said otherwise.

| deck (build/h5/) | what | result |
|---|---|---|
| `res2.sp`, `res3.sp` | res_xhigh_po w=0.35 l=35 and w=0.69 l=69, 0.1 V, -40/27/85 C, tt/ll/hh | see [Model library](#model-library) |
| `fet.sp` | nfet_01v8 W/L 2/4, Vds 0.9 V, Vgs at 1/10/100 nA, tt/ss/ff, -40/27/85 C | slope n(1-10 nA) 1.583/1.554/1.546 at -40/27/85 C (tt); ss/ff within 0.003; Vgs(10 nA) 0.445 V tt 27 C, 0.462 ss, 0.427 ff; dVgs/dT(1 nA) = -1.3 mV/C |
| `nloc.sp` | local slope n of nfet W=L=8 (one square) vs drain current, Vds 0.9 V | n = 1.562, 1.444, 1.464, 1.545, 1.603, 1.682 at 0.01, 0.1, 1, 10, 30, 100 nA/square (tt 27 C); identical at ss and ff; at -40 C 1.448/1.476/1.582 at 0.1/1/10 nA |
| `mm.sp`, `mm3.sp`, `mm2.sp` | 40 independent diode-connected devices at 10 nA, tt_mm, one op | sigma Vgs: nfet 2/4 1.18 and 1.58 mV (combined, seeds 7 and 11), 3.29 mV (ngspice lib); pfet 2/8 1.84 and 1.58 mV (combined), 1.48 mV (ngspice lib) |
| `comp.sp`, `comp2.sp` | nfet tap output current vs Vds 0.3..1.5 V | single device: +13..+25 % (L 1..16 um); with an nfet cascode: +0.14..+0.52 % |
| `pfet.sp` | pfet_01v8 W/L 4/16, Vsd 0.9 V | Vsg(1 nA) 0.835 V, Vsg(10 nA) 0.968 V (tt 27 C), 1.104 V (ss -40 C); slope n_p(1-10 nA) 2.24 (tt), 2.35 (ss -40 C): at 4-40 nA/square the pfet is already near moderate inversion |
| `leak.sp`, `leak2.sp` | off-state current of one device, Vgs = 0, 1.8 V across | nfet 0.42/0.15: 1.8 pA (tt 27), 13 pA (ff 85); pfet 0.42/0.15: 16 pA (tt 27), 0.48 nA (tt 85), 3.1 nA (ff 85), 5.2 nA (fs 85); pfet 0.42/0.5 and 0.42/1: 2.2-2.7 pA at every one of these corners |
| `ref2.sp` via `runref2.sh` | prototype reference (below), DC sweep of temperature -40..85 C step 5 | see [Temperature law of I_REF](#temperature-law-of-iref) |
| `su*.sp` | prototype reference, VDD ramp 1 us and 10 ms, start-up variants | see [Start-up](#start-up) |
| `tap.sp` | eight nfet taps, gates at v(master)+k*step, master diode at I_bot | see [Tap-ratio systematic error](#tap-ratio-systematic-error) |
| `tapmm_*.sp` | 40 tap-sized nfets W/L 60/15 (900 um2), common gate, Vds 0.9 V, tt_mm seed 5 | sigma of ln I at 0.54 nA: 0.33 % (combined), 0.59 % (ngspice lib); at 46 nA: 0.30 % / 0.54 % |
| `ref3.sp`, `ref3b.sp`, `mcrun.sh`, `drift3.sh` | cascoded prototype (ref3b adds a separate I_P output): supply current, line and drift over corners; 24-die tt_mm MC (seed 1..24) in both libraries | see [Supply sensitivity](#supply-sensitivity), [IREF process and mismatch](#iref-process-and-mismatch) |
| `g.tcl` (Magic) | bounding box of `sky130::sky130_fd_pr__res_xhigh_po_0p35` w 0.35 l 100, nx 1 and 10 | 2.01 um wide for one leg, 9.48 um for ten: leg pitch 0.83 um; length overhead 5.8 um |

## Model library

**Decision (issue 15): every bench, row and view is simulated with `libs.tech/ngspice`, SkyWater's original
models.** `spec/modellib.tsv` holds the choice (`signoff ngspice`); `flow/simlib.tcl` refuses a bench that names
another library (`* lib:`), the suite `modellib` scans every bench and script for one, and it holds the constants
below against a fresh run (a drift of a resistor temperature ratio by more than 0.2 %, or of a pair A_VT by more
than 0.5 %, fails CI). The other library, `libs.tech/combined`, is used only for information: `make altlib` runs
the Monte Carlo rows with it, and the datasheet prints them beside the signed-off ones ("Model library").

### Evidence (measured 2026-12-17, `flow/modellib.tcl`, seed 1, tt, 27 C, ngspice 45)
FET pairs: 200 pairs of diode-connected devices at the tap geometry W/L 90/17.5 (1,575 um2), each forced to the
same current, mismatch on (tt_mm style, one draw, four dc points): the bottom, middle and top tap currents of
the N = 1 ladder and one strong-inversion point. `avt_pair` = sigma(delta V_GS of a pair) x sqrt(W L); per device
divide by sqrt 2. Resistor: `res_xhigh_po_0p35` (the card Magic extracts) l = 100, 100 nA, no mismatch; matching:
100 pairs of ladder segments of 57 units (w 0.35, l 5, the N = 2 segment), 1 nA each. Sampling: 200 pairs give
+-5 % (1 sigma) on a pair sigma, 100 pairs +-7 %. Independent check (suite `modellib`, case
`constants_match_model_files`, from the model files' parameters read at test time): the Monte Carlo pair figures
are within -5.5..+12.8 % of sqrt 2 x the per-device terms (continuous: sw_mm_vth0; original nfet in weak
inversion: sqrt(vth0_slope^2 + voff_slope^2) = 7.76 mV um per device, 10.98 per pair), the resistances within 0.1 %
of the sheet resistance over the (effective) squares.

| quantity | libs.tech/ngspice (sign-off) | libs.tech/combined |
|---|---|---|
| nfet pair A_VT at 0.65 / 7.4 / 85 nA (gm/I_D 27.1 / 26.3 / 24.8 /V) | **11.37 / 11.31 / 11.03 mV um** | 4.89 / 4.89 / 4.89 mV um |
| the same per device | 8.04 / 8.00 / 7.80 mV um | 3.46 mV um |
| nfet pair A_VT at 100 uA (gm/I_D 4.7 /V) | 5.93 mV um | 5.11 mV um |
| pfet pair A_VT at 0.65 / 7.4 / 85 nA (gm/I_D 25.5 / 19.5 / 17.3 /V) | **9.63 / 9.81 / 9.64 mV um** | 9.01 / 9.02 / 9.03 mV um |
| pfet pair A_VT at 20 uA (gm/I_D 5.7 /V) | 9.87 mV um | 9.34 mV um |
| V_GS of the nominal tap device (both types, every point) | identical to 0.1 mV | |
| res_xhigh_po_0p35 l = 100 at 27 C | 571.98 kohm (2,000 ohm/sq) | 737.38 kohm (+28.9 %) |
| R(-40 C)/R(27 C), R(85 C)/R(27 C) | **1.11049, 0.92391** (the tc law 1.11021, 0.92423) | 0.99999, 0.99998 |
| sigma dR/R of a 57-unit segment pair | 0.464 % | 0.694 % |
| load time of a deck that only loads the library (one nfet, one op; project .spiceinit; median of 3, one core) | 1.95 s | 0.15 s |

The Monte Carlo rows with each library (200 dies, seed 1, tt_27_1v80; sign-off figures from the record
`spec/measured.tsv`, the reference's rerun on a clean clone of 98ff225 with identical results; the other library's
from `make altlib`, 1,322 s on 8 cores; the datasheet's section "Model library" prints the same table):

| row | view | libs.tech/ngspice (signed off) | libs.tech/combined (informative) | ratio |
|---|---|---|---|---|
| iref_mc (limit 4 %) | sch / pex | 2.32 / 2.52 % | 2.01 / 2.07 % | 0.87 / 0.82 |
| ratio_mc_untrimmed n1 / n2 / n3 (limit 10 %) | sch | 5.37 / 3.51 / 2.74 % | 2.43 / 1.69 / 1.30 % | 0.45 / 0.48 / 0.47 |
| ratio_mc_trimmed n1 / n2 / n3 (limit 3 %) | sch | 2.53 / 2.59 / 2.40 % | 1.58 / 1.45 / 1.14 % | 0.63 / 0.56 / 0.48 |

The distributor's rows halve with the smaller nfet mismatch (the taps dominate them); the reference's move by
13-18 % (its mismatch is shared with the pfet mirrors and the resistors, which differ less).

What the kit's files say. `libs.tech/combined/README`: the original models "were characterized at specific device
width and length, and are considered 'micro-binned'; that is, device models are accurate for devices with width
and length equal to the devices that were characterized, and can diverge considerably for other device sizes. The
'continuous' models have been recharacterized to ensure that parameters are continuous across device width and
length", and they "replace the models from the original skywater-pdk". Their FET mismatch is a threshold term
only (`sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03`, `..._pfet_01v8 = 5.856e-03` V um per device,
`continuous/models_global.spice`; the oxide-thickness lines commented out); the original `tt_mm` adds to the same
threshold term `voff_slope = 0.007` in every nfet_01v8 bin and `toxe_slope = 3.443e-03`: sqrt(3.356^2 + 7^2) =
7.76 mV um per device, 10.98 per pair, which is what the weak-inversion nfet rows above measure (11.0-11.4);
in strong inversion the voff term fades (5.93 against 5.11). The pfet has no voff term: the two agree within
the sampling error. The continuous res_xhigh_po body is a behavioural resistor (`rbody ... r = {expression of
v(t1,t2)}`) with its tc on a `.model resbody r tc1 = ...`, which ngspice 45 ignores on an expression-valued
resistor; the original's `res_xhigh_po__base` puts tc1 -1.47e-3 / tc2 2.7e-6 on the instance, which it applies.
The combined `_0p35` card is a wrapper of the scalable model at w = 0.35 (effective width 0.27 um after its
narrow-width terms); the original `_0p35` is the fixed-width card of the drawn device.

Why `libs.tech/ngspice`:
1. **Resistor temperature behaviour.** The reference's PTAT current (iref_drift) and the ladders' tap step
   (I_L x R_seg, ratio_drift) rest on res_xhigh_po(T). Under the combined library the resistor is flat from -40 to
   85 C, so no temperature row could be believed; the original library follows the kit's tc law to 0.03 %.
   (Before the choice: a reference designed for the real resistor showed +12.2 % / -7.2 % I_REF/T error under the
   combined library, prototype `ref2c.sp`, against +1.07 % under the original one.)
2. **The nominal transistors nearly agree.** At the tap geometry both libraries give the same V_GS to 0.1 mV at
   every current, nfet and pfet. A spot check of 14 other geometries (diode-connected, 10 nA and 1 uA, tt 27 C):
   the latch's and the DAC's small devices within 1.6 mV (pfet 2/4 5.5 mV, 0.84/0.5 3.7 / 2.6 mV), but wide nfets
   differ by 7-14 mV (the master's 60/3 7.0 mV, 15/1 8.8 mV, 60/1 13.7 mV): there the micro-binned and the
   continuous fits part, so the library also moves some nominal figures, and the one that applies the resistor tc
   is the one to sign them off with. The choice is mostly one of mismatch.
3. **Mismatch: the larger one is signed off.** In weak inversion, where every tap and every mirror of the
   reference run, the original nfet pair A_VT is 2.3 x the continuous one (the voff term). The continuous models
   dropped that term rather than measured it away, and nothing in the kit says the original mismatch data were
   wrong; signing off on the smaller would size the taps 5.3 x smaller in area on a term the kit's own original
   characterisation carries. The smaller is reported beside every Monte Carlo row as the optimistic bound.
4. **One library, no assembly.** A mix (continuous FETs, original resistors) can be included from the kit's files
   without copying them, but both define `sky130_fd_pr__res_xhigh_po_0p35`, so one library's resistor file must be
   left out by name, and the result would be the original library with the smaller nfet mismatch: point 3 decides
   against it. The original library alone needs no such assembly.

What it costs. Load time: 1.95 s against 0.15 s per ngspice run (+1.8 s; only the latch's benches and the flow
harness's test benches moved: those two suites, 80 ngspice runs, took 141 s with the combined library and 223 s
with the sign-off one on one core, measured on the commits before and after the switch; the suite `modellib`
adds 27 s on 4 cores). Area: the taps are sized for 11.4 mV um
(pair) instead of 4.9: 1,575 um2 each (16 taps, 25,200 um2) where the continuous models would ask for ~250 um2
(below). Micro-binned models are accurate only near the characterised W/L: a device far from a bin point may
be off in its nominal current (the master's 7 mV above), which the corner rows carry, not the mismatch rows.
What it saves: no row is measured with a library that flatters it; the record of the main job stays valid
(every reference, distributor and top figure was already measured with `libs.tech/ngspice`; only the latch
benches changed library).

### Pitfalls found before the choice (kept: they are why the choice matters)

Two findings of milestone 1, measured with the `build/h5/` decks (40 devices, so +-11 % on each sigma).

1. **The combined library drops the temperature coefficient of res_xhigh_po.**
   In `libs.tech/combined/continuous/models_resistors.spice` the body is a behavioural resistor
   (`rbody t1 t2 resbody r = {expression of v(t1,t2)}`) and the tc sits on `.model resbody r
   tc1=... tc2=...`. ngspice 45 ignores a model tc on a resistor whose value is an expression of
   node voltages. Measured (`res2.sp`, 100 squares, w=0.35): 257.94 / 257.94 / 257.93 kohm at
   -40 / 27 / 85 C, i.e. no temperature dependence at all; a check deck (`rt.sp`) shows the same
   `.model` tc applied to a constant-valued R (1.172x at -40 C) and dropped when the value is an
   expression. The `libs.tech/ngspice` library (libs.ref model: instance `tc1 = -1.47e-3, tc2 =
   2.7e-6`) does apply it: 286.45 / 257.95 / 238.30 kohm at -40 / 27 / 85 C (tt), i.e. +11.05 % and
   -7.62 %, which is tc1 -1.47e-3/C with tc2 2.7e-6/C2 about tnom 25 C, as the notes say. The
   combined model's own expression would even be tc1 = -1.47e-3 - 5e-7*rs = -2.47e-3/C if it were
   applied; the libs.ref value (-1.47e-3) is the one the brief quotes and the one used here.
   Consequence: a reference designed for the real resistor shows +12.2 % / -7.2 % I_REF/T error
   under the combined library (prototype `ref2c.sp`), against +1.07 % under the ngspice library.
   **Every I_REF temperature row (iref_drift) must be simulated with a library that applies the
   resistor tc**; ratio rows are not affected (ladder and reference resistors are the same
   material, so their ratio has no tc in either library).
2. **The two libraries disagree on mismatch.** res_xhigh_po body Pelgrom: combined 4.64 %um
   (`sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02`), libs.ref 3.47 %um (`body_pelgrom = 0.0347`).
   nfet_01v8 Vgs at 10 nA, W/L 2/4 (8 um2): sigma 1.18 / 1.58 mV with the combined tt_mm
   (A_VT about 3.3-4.5 mV um), 3.29 mV with the ngspice tt_mm (A_VT about 9.3 mV um); the notes
   give 7.6 mV um. 40 samples each, so +-11 % on each sigma. pfet W/L 2/8 (16 um2): 1.84 / 1.58 mV
   combined, 1.48 mV ngspice (A_VT about 6-7.4 mV um).
   The budgets below use the brief's figures (7.6 mV um nfet, 3.47 %um resistor) and 7.4 mV um
   for the pfet; the MC rows must be run with one stated library, and with the combined library
   they will look about two times better than this budget.

## Reference topology

Self-biased subthreshold reference, three parts, all from nfet_01v8, pfet_01v8, one
pnp_05v5 (W0p68L0p68) and res_xhigh_po (w = 0.35 um):

1. **PTAT core (beta multiplier).** M1 nfet W/L 4/8 diode-connected; M2 = 8 x M1 (K = 8, m=8),
   gate on M1, source on R1 to ground, bulk at ground; pfet 1:1 mirror W/L 4/16 on top (cascoded in
   the block, see [Supply sensitivity](#supply-sensitivity)). In weak inversion (EKV, bulk-referenced)
   the source of M2 sits at `V_R1 = U_T ln K` (the slope factor n drops out because M2's bulk is at
   ground), so `I_P = U_T ln(K) / R1`. Hand: U_T ln 8 = 25.86 mV x 2.079 = 53.8 mV at 27 C;
   measured V_R1 = 66.2 mV (moderate-inversion and mirror residue; fine, it is still PTAT: 50.5 mV
   at -40 C at ss, 1.62 V). Design R1 = 8.1 Mohm = 1100 um / 0.35 um of res_xhigh_po (3143 squares
   at 2580 ohm/square, the w=0.35 sheet value including the current-crowding term of the model; 2000
   ohm/square nominal only above w=0.69). I_P = 8.1 nA at 27 C.
2. **pnp branch (temperature shaping).** A copy of I_P (8 nA) biases the pnp emitter through a
   diode-connected nfet MD (W/L 4/8). pnp current density 8 nA / 0.46 um2 = 0.017 uA/um2 (model
   validity >= 0.01 uA/um2 from the notes: >= 4.6 nA). Lowest case: I_P = U_T ln K / R1 falls to
   0.70 x at -40 C (U_T x 0.777, R1 x 1.11; measured I_P/T -10.5 %), so 5.7 nA at tt and 4.9 nA at
   hh (R +15 %): only 7 % above the 4.6 nA validity floor. The block should bias the pnp with
   1.5 x I_P (12 nA at 27 C, 7.4 nA at hh -40 C) for +4 nA of supply current. A follower MF (= MD) copies `V_e + U_T ln(I_Q/I_C)`, about Vbe
   = 0.61 V, onto R2 = 66 Mohm (9000 um / 0.35 um): `I_C = V_R2 / R2` = 9.2 nA, CTAT. The bulk terms
   of MD and MF cancel in EKV, so V_R2 is Vbe plus a small logarithmic term.
3. **Sum.** `I_REF = I_P + I_C / 4` (pfet mirrors, the I_C mirror 4:1 down) = 8.1 + 2.3 = 10.4 nA.
   The CTAT part is 22 % of I_REF; why that fraction is in the next section.

Prototype deck `ref2.sp` (simple mirrors, no cascodes yet): 10.46 nA at tt 25 C, 1.80 V; total
supply current 44.1 nA. The designer of the reference block owns the final sizes; this prototype
only fixes the numbers of this analysis.

## Temperature law of IREF

The brief wants `I_REF / T` constant within +-2 % over -40..85 C (a PTAT current keeps the
subthreshold gm = I / (n U_T) of the biased circuits constant).

Hand: with a pure PTAT core, `I_P / T = k ln K / (q R1(T))`, and R1 falls with temperature
(tc1 -1.47e-3/C): from 27 C, R rises 11.0 % at -40 C and falls 7.6 % at 85 C (ngspice library,
above). A plain beta multiplier therefore misses the law by about -10 % / +8 % (measured on the
prototype's PTAT part: -10.5 % / +9.4 %), four to five times the limit. Compensation: add a current whose `V/R` has a more negative tc than PTAT. Let
`V_total = P + x Vbe` across the same resistor material. The law `V_total proportional to T R(T)`
wants, at 300 K, `d ln V / dT = 1/T - |tc1| = 3.33e-3 - 1.47e-3 = 1.86e-3 /K`. With P PTAT
(3.33e-3 /K) and Vbe = 0.61 V, dVbe/dT about -1.8 mV/K (-2.95e-3 /K): `P (3.33 - 1.86) = x Vbe
(1.86 + 2.95)`, so the CTAT share of I_REF is `x Vbe / (P + x Vbe) = 1.47 / (1.47 + 4.81) = 23 %`.
The prototype uses 22 % and was tuned by R2 (7500, 9000, 10500 um tried: I/T error at -40 / 85 C
of +2.58/-0.11, +1.07/+1.03, -0.09/+1.90 %): the 9000 um value centres the curvature.

Measured (`ref2.sp`, ngspice library, -40..85 C step 5, error of I/T against its 25 C value,
1.80 V): tt +1.07 %, ss +0.95 %, ff +1.12 %, sf +1.19 %, fs +1.44 %, ll +1.05 %, hh +1.11 %
(worst of -40 and 85 C; the curve is a parabola with both ends high, minimum error -0.08 %).
1.98 V: +1.33 %. 1.62 V: -4.28 % at -40 C, a head-room failure: the pnp branch stacks
Vbe(-40 C) 0.75 V + Vgs(MD) 0.55 V + pfet Vsd and leaves MF with Vds = 0 (measured at ss -40 C:
v(g) = 1.43 V, v(c) = v(r2) = 0.575 V). The row is specified at 1.80 V only, so it passes, but
the block must lower that stack (e.g. take MF's gate from the emitter and cancel its Vgs
elsewhere) for start-up and line at 1.62 V cold.

Cascoded prototype (`ref3b.sp` via `drift3.sh`, ngspice library, 1.80 V, same R1/R2): I_REF/T
error tt +1.37 %, ss +1.23 %, ff +1.53 %, sf +1.64 %, fs +1.11 %, ll +1.38 %, hh +1.35 % (worst of
-40..85 C, now at 85 C; -0.32 % lowest). The PTAT part alone, I_P/T, moves -10.5 % (-40 C) and
+9.4 % (85 C) at tt, which is the hand figure for an uncompensated core. A slightly longer R2
would centre the cascoded curve (+0.4 % at -40 C vs +1.4 % at 85 C).

Verdict: **iref_drift kept at +-2 %** (brief). It is met with about 0.4-0.5 % margin, and only
with a library that applies the resistor tc (pitfall 1). Expected worst corners: sf and ff at
85 C (cascoded), fs at -40 C (simple mirrors).

## Start-up

The beta multiplier has a second operating point at zero current (measured: with no start-up
circuit the DC solution sits at 1.3 nA leakage state, v(a) = 50 mV). Start-up: a sense nfet
(gate on M1's gate node `a`) pulls node `st` low once the core runs; while the core is off, `st`
is pulled high and an injector nfet (gate `st`) pushes current from the mirror node `b` into `a`.
Once started the injector is off and the only static cost is the pull-up's current into the
sense device.

Measured (`su*.sp`, prototype at tt 27 C):

| pull-up on `st` | starts at VDD | t90 after a 1 us ramp | idle cost |
|---|---|---|---|
| 4 diode pfets 0.42/4 | 1.62 V (tt) | 138 us | < 0.1 nA |
| 2 diode pfets 0.42/20 | 1.30 V (tt), 1.59 V (ss 27 C); none at ss -40 C 1.62 V in 13 ms | 86 us | < 0.1 nA |
| 2 or 3 diode nfets 0.42/20 | none at ss -40 C 1.62 V in 13 ms; starts at ff 85 C (t90 47-147 us) | | |
| leakage ratio: pfet 0.84/0.15 gate at VDD against sense nfet 0.42/2 | 0.94 V (tt); none at ss -40 C 1.62 V (10 ms ramp) nor hh -40 C 1.80 V (1 us ramp); at ff 85 C 1.98 V the injector stays on (I_REF 39 nA instead of ~13) | 219 us | pA at tt |

So the time constant once started is small (C of the core nodes ~0.5 pF charged by ~8 nA:
0.5 pF x 0.9 V / 8 nA = 56 us; measured 86-138 us) but a stack pull-up fails cold and slow at
1.62 V because pfet |Vt| is about 1 V there (the started state itself exists at ss -40 C 1.62 V:
7.5 nA). Design rule for the block: the pull-up must hold `st` above ~0.5 V with pA currents at
VDD = 1.62 V, -40 C, ss, and the sense device must win over it by orders at ff 85 C. None of the
four simple pull-ups tried does both: a diode stack loses its head-room cold (pfet |Vt| ~1 V), and a
leakage-ratio pull-up spans 4 pA (ss -40 C) to 3.1 nA (ff 85 C) per device, three decades, so it is
too weak cold or too strong hot. The start-up is the main open design risk of the reference block;
candidates: a pull-up that is switched off by a mirror copy of the running current (no static
path when started), helped by a MIM kick from the VDD ramp for the fast ramp.

Keep the large gate loads (trim DAC units, 31 x 80 um2 of pfet gate, about 9 pF at 8.9 fF/um2)
off the core mirror node: fed from their own master branch they do not slow I_REF (with them on
the core node t = 9 pF x 0.9 V / 8 nA = 1 ms, the whole limit).

Later (issue 4): the reference in blocks/iref/ starts at every cold corner it was run at
(ss/sf/fs/ff -40 C 1.62 V, hh -40 C) with a leakage pull-up plus MIM kick and an 8-unit sense
device; figures in blocks/iref/README.md. The limit below was fixed before that and is unchanged.

Verdict: **startup kept at 1 ms** (brief); measured 0.09-0.22 ms where it starts, but no start-up
tried so far starts cold (ss/hh -40 C): open risk, not a reason to move the limit. The 10 ms ramp is read as time from VDD reaching 1.8 V (from the start
of the ramp it could never be < 1 ms). Worst corners: ss -40 C 1.62 V (start), hh -40 C (least
current, slowest charge).

## IREF process and mismatch

**iref_typ** (tt 27 C 1.80 V, 9..11 nA): I_REF = U_T ln K / R1 + V_R2 / (4 R2), set by R1 and R2;
prototype 10.46 nA. The window +-10 % is what remains for the layout (contact and head
resistance of 4 resistor heads of 188 ohm are negligible against 8 Mohm) and model differences
between libraries (10.46 nA both libraries at 25 C). **Kept** (brief).

**iref_process** (every corner, 27 C, relative to tt): the FET corners move the current only
through the residue of V_R1 and V_R2 (ss -0.9 %, ff +0.9 %, sf +1.4 %, fs -1.4 %); the resistor
corners move sheet resistance by -15 % / +15 % (notes; model 1700 / 2300 ohm/square) and I by
1/0.85 = +17.6 %, 1/1.15 = -13.0 %. Measured: ll +18.2 %, hh -13.4 %. The brief's +-25 % leaves
7 points unused; a current reference whose spread is set by one sheet resistance has no reason
to be allowed more than that spread plus the FET residue. **Tightened to +-20 %** (limits at
+17.6 + 1.4 % FET residue + 1 % layout allowance). Worst: ll (high), hh (low).

**iref_mc** (sigma/mean, tt_mm, <= 6 %): with sizes M1 4/8 (32 um2), M2 8 x 32 um2, pfet mirror
4/16 (64 um2 each), output copy 4/16:
- M1/M2 Vgs difference: 7.6 x sqrt(1/32 + 1/256) = 1.43 mV against V_R1 = 66 mV: 2.2 %;
- pfet core mirror: ratio error 7.4 x sqrt(2/64) / (n_p U_T = 1.4 x 25.9 mV = 36 mV, deep weak
  inversion; conservative, `pfet.sp` measured n_p = 2.24 at 4-40 nA/square, which would give 2.3 %) = 3.6 %,
  entering as ln(K(1+e)) so divided by ln 8: 1.75 %;
- pfet output copy of I_REF: 3.6 %;
- R1: 3.47 % / sqrt(0.35 x 1100) = 0.18 %; CTAT branch (22 % weight, ~5 % own sigma): 1.1 %.
Total sigma = sqrt(2.2^2 + 1.75^2 + 3.6^2 + 0.18^2 + 1.1^2) = 4.8 % with the conservative pfet
slope, 3.6 % with the measured one (n_p = 2.24: mirror 1.1 %, copy 2.3 %). With the prototype's
smaller devices (2/4, 2/8) it would be about 7 %.
Measured (`mcrun.sh`, cascoded prototype `ref3b.sp`, tt_mm, 24 dies, one ngspice run per die
with `.option seed=1..24`, 27 C, 1.80 V): I_REF sigma/mean 2.72 % (ngspice library), 2.42 %
(combined); the PTAT part I_P alone 3.42 % / 2.96 % (the CTAT share is partly uncorrelated and
averages). 24 dies give the sigma to about +-15 %.
**Tightened to 4 %**: hand 3.6 %, measured 2.7 %; 6 % would let a design with the prototype's
small core devices pass.

## Supply sensitivity

**iref_line** (+-1 %/V, 1.62..1.98 V, every process corner): prototype with simple mirrors:
10.355 / 10.458 / 10.557 nA at 1.62 / 1.80 / 1.98 V (tt 25 C) = +5.4 %/V. Hand: the pfet mirror
sees different Vsd on its two sides (diode 0.94 V, M1 side 1.36 V at 1.8 V), and subthreshold
output conductance (measured on the nfet: +13 % per 1.2 V at L = 8, about 11 %/V; assume the same
for the pfet) moves the mirror ratio by ~11 %/V, which enters as 1/ln K: 11 / 2.08 = 5.3 %/V, as
measured. Cascoding the pfet mirror and M2 (prototype `ref3b.sp`: pfet cascodes W/L 4/4 with
gate bias from a three-high 0.42/20 pfet diode stack, nfet cascode on M2 with a 0.42/20 diode
bias; the pnp/CTAT branch left uncascoded; combined library, 27 C) measured I_REF line
(1.62..1.98 V): tt 0.58, ss 0.59, ff 0.62, sf 0.70, fs 0.53, ll 0.57, hh 0.58 %/V; ff 85 C
0.42 %/V; the PTAT part I_P alone 0.20-0.47 %/V. The rest comes from the uncascoded CTAT branch
(follower MF drain and its pfet mirror). Supply current with the cascode biases: 58.1 nA (tt).
At ss -40 C the same circuit has no operating point at 1.62 V (the pnp stack again) and 2.0 %/V
between 1.80 and 1.98 V; the row is at 27 C, so it passes, but it is the same head-room problem. Head-room at 1.62 V: pfet Vsg 0.94 V (tt), ~1.1 V (ss -40 C) +
cascode Vsd,sat 0.1 V + nfet Vgs 0.44-0.55 V: fits, with 0.0-0.1 V to spare cold, so a
low-voltage (wide-swing) cascode is needed (measured at 1.62 V, tt: the M2-side pfet keeps only
Vsd = 0.16 V). **Kept at +-1 %/V** (brief): met with ~0.3 %/V margin. Worst: sf (0.70 %/V) and ff;
ss at 1.62 V for head-room.

**ratio_line** (+-0.5 %/V): the tap ratio depends on VDD only through the span, i.e. through
I_L: `d ln r / dV = (ln 2 / N) x d ln I_L / dV`. With the cascoded core (I_P measured 0.20-0.47 %/V
over the FET corners) this is 0.14-0.33 %/V at N = 1; adjacent taps see the same Vds so their DIBL cancels. **Kept** (brief). Worst
N = 1, ss 1.62 V.

## Ladder PTAT law

A tap device (nfet, source at ground, gate on tap k) in weak inversion carries
`I_k = I_S exp(V_k / (n U_T))`, so adjacent taps with a step `dV` have the ratio
`r = exp(dV / (n U_T))`. For `r = 2^(1/N)`: `dV = n U_T ln 2 / N`. With n = 1.49 (chord slope
measured over the taps, `tap.sp`) and U_T = 25.86 mV at 27 C:

| N | ratio | step dV | span over 7 steps | ladder R at I_L = 10 nA |
|---|---|---|---|---|
| 1 | 2 | 26.7 mV | 187 mV | 18.7 Mohm (2540 um of w=0.35) |
| 2 | 1.414 | 13.05 mV | 91 mV | 9.1 Mohm |
| 3 | 1.260 | 8.66 mV | 61 mV | 6.1 Mohm |

(dV measured by `tap.sp` at tt 27 C with I_bot = 1 nA into a W/L 32/4 master: 26.67, 13.05,
8.66 mV; hand with n = 1.5: 26.9, 13.4, 9.0 mV.)

The span is `I_L x R_L` with `I_L` a copy of the PTAT current `I_P = U_T ln K / R1` from the same
res_xhigh_po: `span = m ln K U_T (R_L / R1)`. The resistor tc and the sheet corner cancel in
R_L / R1, so span is proportional to U_T and the exponent `dV / (n U_T)` is independent of
temperature except for n(T). Note the ladder must be fed from the pure PTAT part `I_P`, not from
`I_REF`, which carries the 1/R-compensating CTAT share.

n is what is left: its spread over FET corners is 0.2 % (`fet.sp`, ss/ff within 0.003 of tt),
absorbed by the span trim together with the mismatch of the ladder current
(see [Trim DAC](#trim-dac)). Its change with temperature is small at the tap current densities
(chord n over the N = 1 taps, from the measured step: 1.494 at -40 C, 1.488 at 27 C, 1.490 at 85 C): measured at fixed code with span proportional to T
(`tap.sp`), the largest change of an adjacent ratio from 27 C is 0.69 % at -40 C (N = 1, top
pair), 0.08 % (N = 2), 0.03 % (N = 3); 85 C: 0.04 % / 0.04 % / 0.02 %.

**ratio_drift kept at +-1.5 %** (brief): the measured 0.69 % is on ideal sources; the real
ladder adds the temperature dependence of the mirror copies of I_L and of the bottom master.
Worst: N = 1, -40 C, top tap pair.

## Tap-ratio systematic error

n is not constant with current (`nloc.sp`): 1.444, 1.464, 1.545, 1.603 at 0.1, 1, 10, 30
nA/square. An octave ladder (N = 1) spans 2^7 = 128 in current, so with a uniform ladder the
adjacent ratios differ along the ladder. Measured (`tap.sp`, tt 27 C, taps W/L 32/4, bottom tap 1
nA, i.e. 0.125..16 nA/square, step set so that the geometric mean ratio is exact, as a trim would):

| N | error of ratios 0-1 .. 6-7 (%) | max |
|---|---|---|
| 1 | +2.14 +1.73 +1.16 +0.39 -0.57 -1.73 -3.02 | 3.02 |
| 2 | +0.33 +0.25 +0.15 +0.04 -0.09 -0.25 -0.43 | 0.43 |
| 3 | +0.12 +0.09 +0.05 +0.01 -0.04 -0.09 -0.15 | 0.15 |

ss and ff give the same within 0.01 %; a lower density (0.2 nA bottom) gives the mirrored shape
(+2.56 .. -0.34 %, leakage raising n at 10 pA/square). A span trim cannot remove this shape.
Fix: **taper the ladder** for N = 1: segment k gets `R_k = R_mean (1 - e_k / ln 2)`
(-3.1 % .. +4.4 %), fixing the 27 C shape; what stays is its change with temperature (0.69 %
at -40 C, above) and the trim quantization (span step 1.40 % gives +-0.70 % span, +-0.49 % in the
N = 1 ratio). Checked (`taper.sh`, `evalq.awk`: the N = 1 ladder with segment weights
0.969 0.975 0.983 0.994 1.008 1.025 1.044, span searched for the smallest worst-pair error, then
the same search restricted to a grid of 1.40 % span steps at the worst grid phase):

| case | best continuous span | on the 1.40 % trim grid (worst phase) |
|---|---|---|
| N = 1 tapered, tt 27 C / ss 27 C | 0.13 % / 0.13 % | 0.53 % / 0.53 % |
| N = 1 tapered, tt -40 C / ff -40 C | 0.44 % / 0.43 % | 0.87 % / 0.87 % |
| N = 1 tapered, tt 85 C | 0.05 % | 0.50 % |
| N = 1 uniform, 27 C / -40 C | 2.65 % / 3.05 % | 3.09 % / 3.45 % |
| N = 2 uniform, 27 C / -40 C | 0.40 % / 0.43 % | 0.63 % / 0.66 % |
| N = 3 uniform, 27 C / -40 C | 0.15 % / 0.15 % | 0.28 % / 0.29 % |

N = 2 and 3 need no taper.

**ratio_sys kept at +-1 %** (brief), binding at N = 1 (0.87 % worst, ideal sources) and only
with a tapered ladder and the tap density fixed (bottom tap current from the PTAT master, 0.1-0.2 nA/square). Worst: N = 1 at
-40 C, top pair.

## Trim DAC

Span as a function of code c (0..31): `span(c) = S_mid (1 + s (c - 16))`, mid-code = 16.
- trim_range (reach): code 0 <= -20 % needs 16 s >= 20 %, s >= 1.25 %; code 31 >= +20 % needs
  15 s >= 20 %, s >= 1.333 %.
- trim_step: every step <= 1.5 % of the mid-code span.
So s must lie in 1.333..1.5 %. Design s = 1.40 %: code 0 = -22.4 %, code 31 = +21.0 %.

Implementation: the ladder current is `I_L = I_base + c I_u`, I_base = 0.776 I_mid,
I_u = 0.0140 I_mid, from a **unary (thermometer) current DAC**: 31 equal pfet units switched by a
5-to-31 decoder from the latch bank, plus a base source. Every code step adds one more unit and
removes none, so the transfer is monotonic by construction whatever the mismatch (a binary DAC
is not: its 15->16 step is the difference of two 16-unit sums, sigma = sqrt(31) sigma_u).

DNL of a unary DAC = the mismatch of one unit: DNL_k = I_u,k / I_u - 1. The step limit leaves
+(1.5 / 1.40 - 1) = +0.07 LSB for positive DNL at s = 1.40 % (+0.125 LSB at the smallest legal s =
1.333 %, +0.16 at s = 1.29 % if mid-code is taken as 15.5), so the brief's +-0.5 LSB can never be
reached without failing trim_step first. Unit size for 3 sigma <= 0.07 LSB: sigma_u <= 2.3 %,
`sigma_u = A_VT / sqrt(WL) / (n_p U_T)`, so sqrt(WL) >= 7.4 / (0.023 x 36) = 8.9, WL >= 80 um2
(pfet W/L 4/20). The base source only moves the span as a whole, which the trim corrects, so it
can be small. At nominal die (the corner rows of trim_step and trim_dnl are not MC) the DNL comes
only from the units' different Vds and switch drops: with cascoded units well below 0.05 LSB.
**trim_dnl tightened to +-0.25 LSB**; **trim_step kept** at 1.5 %; **trim_range kept** at
+-20 % (reach). Worst corners: the ratio is set by geometry, so FET corners barely move s; ss
-40 C (least head-room for the unit cascodes) for DNL.

The offset (bottom end) is not trimmed: the bottom of each ladder is the gate of a
diode-connected master of the tap device type carrying a PTAT copy I_bot, so tap k carries
`I_bot x (size ratio) x r^k` whatever the process. The ladder current is returned by a matched
sink so the master carries I_bot only.

One code serves both ladders: their spans must then match without a per-ladder trim, or the
trimmed ratio rows see the mismatch of two mirror copies (3.6 % sigma in span, 2.5 % in an N = 1
ratio). Two ways out: both ladders in one series string carrying the same I_L (spans match to
the resistor, 0.1 %; the second ladder's offset is then a fixed number of steps), or
resistor-degenerated copies (factor ~6 better). The series string is assumed below.

## Tap-ratio mismatch budget

Redone for issue 15 with the constants measured in the sign-off library ([Model library](#model-library),
`spec/modellib.tsv`). An adjacent ratio I(k+1)/I(k) compares two independent tap devices, so the constant that
enters is the **pair** constant, A_VT,pair = sigma(delta V_GS) x sqrt(W L), measured directly on 200 pairs of
the tap device (90/17.5) at the tap currents: 11.37 mV um at the bottom tap (0.65 nA, the worst of the three;
8.04 mV um per device). A current ratio moves by delta V_GS x gm/I_D, with the measured gm/I_D of the tap device:
27.1 /V at the bottom tap (26.3 and 24.8 /V at 7.4 and 85 nA; the bottom is the worst case). Per adjacent ratio
(ln units, sigma):

| source | sigma in ln r | can the span trim correct it? |
|---|---|---|
| tap output devices | A_VT,pair x gm/I_D / sqrt(WL) = 11.37 mV um x 27.1 /V / sqrt(WL) = 0.308 um / sqrt(WL): **0.776 %** at 1,575 um2 | no (per tap, random) |
| ladder segment resistance: sigma dR/R of one segment x ln 2 / N | 57-unit pair 0.464 % (measured) -> one segment 0.328 % x sqrt(57/units): N = 1 (115 units) 0.231 % x ln 2 = **0.160 %**; N = 2 (57) 0.328 % x ln 2 / 2 = 0.114 %; N = 3 (38) 0.402 % x ln 2 / 3 = 0.093 % | no |
| span (I_L): core 2.8 %, DAC master copy 3.6 %, R_L/R1 0.2 % = 4.6 % | 4.6 % x ln 2 / N = 3.2 % (N=1), 1.6 %, 1.1 % | yes (common to all taps) |
| trim quantization (uniform +-0.70 % of span: sigma 0.70 %/sqrt 3 = 0.40 %) | 0.40 % x ln 2 / N = **0.28 %** (N=1), 0.14 %, 0.09 % | (residual of the trim) |

**ratio_mc_trimmed** (3 sigma <= 3 %, kept: brief). Predicted at the drawn 90/17.5 (1,575 um2):
N = 1 sqrt(0.776^2 + 0.160^2 + 0.28^2) = 0.840 %, 3 sigma **2.52 %**; N = 2 0.797 % (2.39 %); N = 3 0.787 % (2.36 %).
Measured on the whole distributor (200 dies, seed 1, tt_27_1v80, the per-die trim search, sign-off library;
spec/measured.tsv): **2.53 / 2.59 / 2.40 %** (N = 1 / 2 / 3). N = 1 and 3 within 1 % of the hand figure; N = 2
8 % above it (about two standard errors of a 200-die sigma).

**The tap size the budget asks, with a 10 % margin** (3 sigma <= 2.70 %, sigma <= 0.900 %):
- hand, N = 1 (the binding spacing by hand): tap part <= sqrt(0.900^2 - 0.160^2 - 0.28^2) = 0.840 %, so
  sqrt(WL) >= 0.308 um / 0.00840 = 36.7 um, **WL >= 1,345 um2**;
- from the measured N = 2 figure (the largest): at 1,575 um2 its tap part is sqrt(0.863^2 - 0.114^2 - 0.14^2) =
  0.844 %, and <= sqrt(0.900^2 - 0.114^2 - 0.14^2) = 0.882 % is needed: WL >= 1,575 x (0.844/0.882)^2 =
  **1,442 um2**.

So each tap device needs **W x L >= 1,450 um2** (for example 87/17, 1,479 um2, W/L 5.12 against the drawn
5.14, so the tap currents stay); the drawn 90/17.5 (1,575 um2) meets the limit with a 13.7 % margin at the worst spacing (2.59 %
against 3 %). Sixteen taps at 1,450 um2 are 23,200 um2 (the drawn ones 25,200 um2). Not redrawn here (the compact
distributor issue does). Under the combined library (A_VT,pair 4.89 mV um) the same budget would ask WL >=
(4.89 x 27.1 / 8.40)^2 = 249 um2, 5.4 x less: its Monte Carlo figures (datasheet, "Model library") are the
optimistic bound. A span trim corrects only the errors common to all taps of a ladder (reference current and its
copies, R_L/R1, n's process spread, any mismatch of the DAC base); it cannot correct the per-tap device and segment
errors, which therefore size the devices. (Milestone 1 budgeted 7.6 mV um per device from the notes and asked
890 um2; the 900 um2 taps measured 3.2-3.4 % trimmed on the full circuit, which is why issue 5 drew 90/17.5.)

**ratio_mc_untrimmed** (3 sigma <= 10 %, mid-code): sqrt(0.93^2 + 0.21^2 + 3.16^2) = 3.30 % at
N = 1: 3 sigma = 9.9 %, at the limit; N = 2: 1.85 % (5.6 %); N = 3: 1.42 % (4.3 %). N = 1
is met only with the core and the DAC master as sized above (or larger). With the measured
figures instead (I_P copy 3.42 % from the 24-die MC, one more pfet copy 2.3 %, tap pair 0.84 %):
span 4.1 %, N = 1 ratio sigma sqrt(0.84^2 + 0.21^2 + 2.85^2) = 2.98 %, 3 sigma 8.9 %. **Kept at 10 %**
(brief). Measured (200 dies, seed 1, sign-off library): 5.37 / 3.51 / 2.74 % (N = 1 / 2 / 3).

## Tap compliance

Brief: each tap current within +-2 % while its output moves 0.3..1.5 V. A single subthreshold
output device fails by far (`comp.sp`: +15.7 % W/L 4/4, +12.8 % 4/8, +12.9 % 8/16, +24.7 % 4/1),
so every tap gets an nfet cascode (gate at a fixed ~0.55-0.60 V bias shared by all taps). Measured
(`comp2.sp`, tap 4/4, cascode 4 x 4/4): +0.19 % (7 nA, Vc 0.55), +0.17 % (Vc 0.60), +0.14 % (37 nA),
+0.52 % (1.1 nA), +0.31 % (ss -40 C, 2.8 nA). Hand: subthreshold output conductance
(~11 %/V) divided by the cascode's intrinsic gain (gm ro ~ 30-50) = 0.2-0.4 %/V x 1.2 V. At 0.3 V
the cascode needs Vds,sat ~4 U_T = 0.1 V on each device: 0.3 V is enough when the cascode gate
is at 0.55-0.6 V. **Tightened to +-1 %** (3x margin over the measured worst 0.52 %).

## Current budget

Delivered tap currents excluded. At tt 27 C 1.80 V:

| part | nA |
|---|---|
| reference prototype with cascodes, measured (`ref3.sp`: core 2 x 7.7, pnp bias 7.7, CTAT branch 9.2, I_REF output copy 10.0, two cascode bias branches 2 x 7.7, no start-up) | 58.1 |
| pnp bias raised to 1.5 x I_P | 3.9 |
| trim DAC master branch (shared) | 8 |
| ladder current I_L, one series string for both ladders, at code 31 | 12 |
| bottom masters 2 x I_bot (0.5-1 nA) and ladder return sink | 3 |
| tap cascode bias | 2 |
| latch bank and decoder leakage (L >= 0.5 um devices) | < 0.1 |
| total | ~87 |

(Simple-mirror prototype `ref2.sp`, no cascode biases: 44.1 nA.) With two separate ladder
currents instead of one string: +12, ~99 nA; with a start-up idle cost of up to 5 nA, ~104 nA. **idd_typ tightened to 150
nA** (about 45 % margin on the worst of these figures).

Worst corner: all currents are PTAT / R: +19 % at 85 C (T ratio 358/300) and +18 % at ll
(measured ll 52.2 nA vs 44.1 tt for the simple-mirror prototype; the cascoded `ref3.sp` with the
ngspice library draws 84.2 nA at ll 85 C 1.98 V, 70.1 at fs, 71.6 at ff, i.e. 1.45 x its tt
figure); 104 x 1.19 x 1.18 = 146 nA, plus 1.98 V (+2 %)
and leakage. Leakage is where the hot corners can blow the budget: a minimum-length pfet leaks
3.1 nA (ff 85 C) to 5.2 nA (fs 85 C) each (`leak2.sp`); forty of them in the latch bank and
decoder would add 200 nA. With L >= 0.5 um on every digital and switch device it is 2-3 pA each.
**idd_max tightened to 300 nA** (2 x the estimate; holds only with the L >= 0.5 um rule).
Worst: ll or fs at 85 C, 1.98 V.

## Latch bank leakage

Five static latches (two cross-coupled inverters each) and their write gating: about 4 off
devices per latch, 20 in all; with the 5-to-31 decoder of the DAC (if it is counted with the
bank) about 60 more. At tt 27 C, L >= 0.5 um: 2.2 pA (pfet), 1.9 pA (nfet) each: 20 x 2.2 pA =
0.044 nA, 80 devices 0.18 nA. Minimum-length pfets would be 16 pA each (tt 27 C): 0.3-1.3 nA, at
the brief's limit. **latch_idd tightened to 0.5 nA**: half the brief's 1 nA (a limit moves once,
by 2 x at most; it was 0.25 nA, 4 x, until issue 14), 2.8 x the 80-device estimate. At 0.5 nA the
row still tells minimum-length devices from the L >= 0.5 um rule when the decoder is counted (80
devices, 1.3 nA), no longer for the bank alone (20 devices, 0.32 nA); 0.25 nA told both.
Measured on the schematic (`blocks/latch/bench_idd.spice`, three banks holding 00000 / 11111 /
10101, `.option gmin=1e-15`): 0.0112 nA at tt 27 C 1.80 V (the 00000 bank; 0.0057 / 0.0079 nA for
the others): a quarter of the 20-device estimate (0.044 nA), 45 x under the limit.
latch_pattern (0 errors) **kept**; worst corners for it: ss -40 C 1.62 V (weakest write) and ff/fs
85 C (leakage against a held node; with L >= 0.5 um devices, leakage of 2-3 pA against a latch
holding current of > 1 nA is no threat).

## Area budget

Resistor pitch from the Magic generator (`g.tcl`): one w=0.35 leg every 0.83 um, so 1 um of
resistor length costs ~0.83 um2 (0.29 um2 per square).

| part | um2 |
|---|---|
| R1 (1100 um) and R2 (9000 um), with ring | 9,300 |
| ladder(s), N = 1 worst: 2 x 2540 um | 4,300 |
| 16 tap devices x 890 um2 ([mismatch budget](#tap-ratio-mismatch-budget)) | 14,200 |
| 16 tap cascodes (4 x 4/4) | 1,000 |
| trim DAC: 31 units x 80 um2 + base + switches | 3,000 |
| core, pnp (W0p68 cell with its ring, ~10 x 10 um), mirrors, cascodes | 2,000 |
| latch bank and decoder (L >= 0.5 um) | 1,000 |
| sum of devices | 34,800 |
| routing and guard-ring overhead ~15 % | ~40,000 |

So the 0.04 mm2 limit is about what the mismatch-driven tap devices and the CTAT resistor need.
R2 is the lever if space is short: running the CTAT branch at 2x current with an 8:1 mirror halves
R2 (-3,700 um2) for +9 nA. **area kept at 0.04 mm2** (brief).

### Area after layout (issue 6, measured 2026-12-16; the limit stays 0.04 mm2)

The milestone estimate above assumed 890 um2 per tap device and ~15 % layout overhead. Both were
wrong, and the measured figures below show that no layout of this circuit can meet 0.04 mm2 while
it also meets ratio_mc_trimmed. The limit is not revised (revisions closed at milestone 1); the area
row stays FAIL, and this section gives the measured reason.

- **Tap device area is set by ratio_mc_trimmed.** In the full circuit, 100 dies (seed 1), the tap
  part of one adjacent ratio was 1.08 % sigma at WL = 900 um2, i.e. sigma x sqrt(WL) = 32.4 % um
  with the sign-off library's mismatch (measured since: pair A_VT 11.4 mV um, 8.0 per device, not the 7.6
  assumed; [Tap-ratio mismatch budget](#tap-ratio-mismatch-budget) now asks 1,450 um2 with a 10 % margin). The 3 % / 3 sigma
  budget, less the segment (0.21 %) and trim-quantisation (0.28 %) terms, leaves 0.937 %:
  WL >= (32.4 / 0.937)^2 = **1,196 um2 per tap**, 16 taps = **19,100 um2 of gate** (48 % of the
  limit). Built: 90/17.5 = 1,575 um2 (trimmed 3 sigma 2.49-2.64 %).
- **Realised tap cells** (kit pair generator, 12 + 12 fingers of 7.5/17.5 common-centroid per A/B
  pair, 4 dummies, ring): 262.65 x 25.23 um = 6,627 um2 per pair, 55 % gate utilisation (the
  dummies alone are 14 %); eight pairs = **53,000 um2**, already 1.3 x the limit.
- **The reference** (blocks/iref, its own sign-off): 263.9 x 124.8 um = **33,000 um2**, most of it
  R1 and R2 (1,100 + 9,000 um of w 0.35 res_xhigh_po) and the ringed mirror groups.
- Taps + reference = 86,000 um2 = 0.086 mm2, **2.15 x the limit before the ladder resistors, the
  trim DAC (363 x 138 um), the decoder (269 x 47 um), cascodes, latch bank and routing**.
- The whole block as drawn: 616.9 x 730.0 um = 0.450 mm2 (ladder_n1 570.5 x 565.2 um including
  ~40 % channel and white space; iref; latch 121 x 18 um since issue 15; decap 27.5 x 22.6 um). A denser floorplan
  could remove most of the white space (an estimate, not drawn: ~0.2 mm2), still 5 x the limit.

The two rows cannot both pass with this process's mismatch model: meeting area would need
WL <= ~250 um2 per tap (the combined library's pair A_VT of 4.9 mV um), which the sign-off library
([Model library](#model-library)) does not give. The product teams' choice is between the brief's matching and its area;
this kit keeps the matching.

## Corner set

The set (brief): FET tt ss ff sf fs with typical R, resistor ll hh with tt FETs; -40, 27, 85 C;
1.62, 1.80, 1.98 V. MC: tt_mm, fixed seed, not the `mc` section (notes: its res_xhigh_po sigma is
~125 %). Temperature rows of I_REF need a library that applies the res_xhigh_po tc
([Model library](#model-library)).

Expected worst corners (for the CI short set: typical plus the two named):

| row | worst (expected) | CI short set |
|---|---|---|
| iref_process | ll (+18 %), hh (-13 %) | tt, ll, hh |
| iref_drift | sf, ff at 85 C; fs at -40 C | tt, sf, fs |
| iref_line | sf, ff (measured 0.70, 0.62 %/V); ss 1.62 V for head-room | tt, sf, ss |
| trim_step, trim_dnl | ss -40 C (cascode head-room), ff | tt, ss, ff |
| ratio_sys | N = 1, -40 C (n(I) shape changes), ss/ff equal within 0.01 % | tt_27, tt_-40, tt_85 |
| ratio_drift | N = 1, -40 C | tt, ss, ff over -40..85 |
| ratio_line | N = 1, ss 1.62 V | tt, ss, ff |
| idd_max | ll / fs at 85 C, 1.98 V | tt, ll_85_1v98, fs_85_1v98 |
| startup | ss -40 C 1.62 V (start), hh -40 C (slow) | tt, ss_-40_1v62, hh_-40 |
| latch_pattern | ss -40 C 1.62 V, fs/ff 85 C | tt, ss_-40, ff_85 |

## Per-row summary

| id | brief | project | how | one-line reason |
|---|---|---|---|---|
| iref_typ | 9..11 nA | 9..11 nA | kept | set by R1, R2; prototype 10.46 nA |
| iref_process | +-25 % | +-20 % | tightened | spread is the sheet corner (+17.6/-13 %) plus < 1.5 % FET residue |
| iref_mc | <= 6 % | <= 4 % | tightened | hand 3.6 % (4.8 % conservative), MC 2.72 % (24 dies, ngspice lib) with M1 4/8, mirrors 4/16 |
| iref_drift | +-2 % | +-2 % | kept | PTAT core + 22 % pnp CTAT share: 0.95-1.44 % (simple mirrors), 1.11-1.64 % (cascoded) over the corners; pure PTAT would be -10.5/+9.4 % |
| iref_line | +-1 %/V | +-1 %/V | kept | 5.4 %/V without cascodes, 0.53-0.70 %/V with (measured) |
| trim_range | -20/+20 % reach | same | kept | s = 1.40 %/LSB gives -22.4 / +21.0 % |
| trim_step | <= 1.5 % | <= 1.5 % | kept | 1.40 % nominal; range forces >= 1.333 % |
| trim_dnl | +-0.5 LSB | +-0.25 LSB | tightened | range + step leave +0.07..0.16 LSB; unary DAC 3 sigma 0.07 LSB |
| ratio_sys | +-1 % | +-1 % | kept | needs a tapered N = 1 ladder; 0.87 % worst measured on ideal sources |
| ratio_mc_untrimmed | <= 10 % | <= 10 % | kept | 9.9 % at N = 1 with the sizes above |
| ratio_mc_trimmed | <= 3 % | <= 3 % | kept | sets tap device area: 1,450 um2 with a 10 % margin at the measured pair A_VT 11.4 mV um (issue 15; milestone 1 said 890 um2) |
| ratio_drift | +-1.5 % | +-1.5 % | kept | 0.69 % ideal at N = 1, -40 C |
| ratio_line | +-0.5 %/V | +-0.5 %/V | kept | (ln 2 / N) x line of I_P (0.20-0.47 %/V measured): 0.14-0.33 %/V at N = 1 |
| idd_typ | <= 200 nA | <= 150 nA | tightened | estimate 87-104 nA (reference with cascodes measured 58 nA) |
| idd_max | <= 400 nA | <= 300 nA | tightened | estimate 146 nA with L >= 0.5 um digital |
| area | <= 0.04 mm2 | <= 0.04 mm2 | kept | estimate ~0.04 mm2; measured 0.450 mm2, and the taps + reference alone need 0.086 ([after layout](#area-after-layout-issue-6-measured-2026-12-16-the-limit-stays-004-mm2)) |
| startup | <= 1 ms | <= 1 ms | kept | 0.09-0.22 ms measured where it starts; no cold (-40 C) start yet |
| latch_pattern | 0 errors | 0 errors | kept | functional |
| latch_idd | <= 1 nA | <= 0.5 nA | tightened | L >= 0.5 um: ~0.05-0.18 nA; measured 0.0111 nA (sign-off library; 0.0112 with the combined one) |
| tap_compliance | +-2 % | +-1 % | tightened | cascoded tap: 0.14-0.52 % measured |
