# blocks/bias_top: the whole bias block (issue 6)

Reference (blocks/iref) + ladder distributor (blocks/ladder, spacing N) + trim latch bank
(blocks/latch) + VDD-VSS MIM decoupling, as one subcircuit, its benches, its layout assembled from
the blocks' own generators, sign-off and extraction.

Files: `gen_top.tcl` (schematic generator), `bench_top_idd.spice`, `bench_top_ratio.spice`,
`bench_top_ratio_all.spice` (benches), `layout_top.tcl` (layout), `layout_pex.tcl` (extracted
netlist for the pex view), `tests/suites/top.tcl` (CI), `tests/faults/top*.fault` + `top.block`.

## Schematic (`gen_top.tcl`)

    tclsh blocks/bias_top/gen_top.tcl ?-N 1|2|3? ?-out DIR? ?-decap ROWSxCOLS? ?-dw UM?

writes `DIR/bias_top.spice` (default `build/bias_top`, N 1, decap 2x2 of 10 um) and
`DIR/bias_top_all.spice` (the same with `bias_top_n1`, `bias_top_n2`, `bias_top_n3`). Each is one
self-contained file: the blocks' subcircuits copied verbatim from their sources at generation time
(`blocks/iref/iref.spice`, `blocks/latch/latch.spice`, the ladder generator run into `DIR/ladder`),
the decap subckt and the top. Nothing is typed twice: a change in a block shows up at the next
generation. Bad input stops with the parameter and its legal range, nothing written.

    .subckt bias_top VDD VSS D0 D1 D2 D3 D4 WE A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7
    XREF VDD VSS VDD iptat iref                      * IREF tied to VDD (unused here: no current)
    XLAT D0..D4 WE q0..q4 qb0..qb4 VDD VSS latch_bank * QB outputs unused
    XLAD VDD VSS iptat q0..q4 A0..A7 B0..B7 ladder_n<N>
    XDEC VDD VSS bias_decap                          * 2x2 cap_mim_m3_1 10x10 um (bk::mimarray)

No ideal element, no enable pin (no block has one).

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62..1.98 V |
| D0..D4 | in | trim code (D0 = LSB), CMOS levels, written into the latch while WE is high |
| WE | in | latch write enable: high = transparent (Q follows D), low = hold |
| A0..A7, B0..B7 | out | tap current sinks of ladders A and B (cascoded nfets, 0.3..1.5 V), A0 smallest, ratio 2^(1/N) per step |

Internal nets: `iptat` (iref's PTAT output, sourced into the ladder's IIN nfet diode), `q0..q4`
(latch Q -> ladder code bits).

## Benches (`* lib: ngspice`, `.option noopiter`, iref nodesets)
- `bench_top_idd`: VDD on the block's VDD only; the 16 taps held at 0.9 V by a separate source (not
  counted); WE high, D = code; .op at codes 0, 16, 31; idd = the largest. `MEAS idd_typ` at
  tt_27_1v80, `MEAS idd_max` at every corner. DATA per code: idd, tap current, v(iptat).
- `bench_top_ratio`: the built top (N = 1) through the real reference; worst adjacent error over
  both ladders per code; codes 16 and 17, then a jump to the code where the signed worst error,
  linear between them, crosses zero, then descent from there (up while the worst error falls, else
  down), each code simulated once (convex error, blocks/ladder/README.md: the same minimum as the
  plain descent from 16). `MEAS ratio_sys <e> top_n1:<corner>`; DATA code_best, ops. Also on the
  extracted view, where the best code is 31: 4 .op runs instead of the plain descent's 17 (that
  case took 722 s of a 74 min CI run on 2 cores). Schematic tt_27_1v80: code 14, +0.208 %, 5 runs
  with either search.
- `bench_top_ratio_all`: the three spacings (`bias_top_all.spice`), exhaustive 32 codes
  (`MEAS ratio_sys ... top_n<N>:<corner>`), schematic only, for `make top` (164 s per corner).

## Layout (`layout_top.tcl`)

    tclsh blocks/bias_top/layout_top.tcl ?OUTDIR?     (default build/bias_top/layout)

1. regenerates the schematic (N = 1); 2. rebuilds each block with its own script into
`OUTDIR.tmp/sub/<block>` (`layout_iref.tcl DIR`, `layout_latch.tcl` with `LATCH_OUTDIR`,
`layout_ladder.tcl -N 1 -part full DIR`; each through the build cache `flow/buildcache.tcl`, so a
block already built from the same sources in this CI run is copied, not redrawn) and copies their cells into one directory (a name used by two
blocks with different content stops the script); 3. in magic: `bk::mimarray bias_decap`, iref and
latch above one horizontal channel, ladder and decap below it; every connection is a metal4 column
from the block port to one metal3 track per net (like `bk::pl_channel`, plus a rule that keeps the
via pads off the blocks' own vias: a half-overlapping via1 pair from two cells merges into one
over-long cut in the GDS, KLayout via.1a_b); iref's ports are its channel-track labels deep inside
it, so they leave on its left side on metal3 to four columns left of everything; the pin tracks
run out to the left edge through an outer psub VSS guard ring (VSS tied to it) and are labelled
there (all 24 pins on the left edge). Records: every ring and dummy of the blocks in top
coordinates (a block's internal net as `INST.net`, the flat extraction's name); LVS reference =
the blocks' own references (schematic + kit dummies) + the schematic's `bias_top` subckt
unchanged. The blocks' cells are restored after `bk::finish` (its `writeall force` re-saved them
at magscale 1 and rounded half-grid shapes: 941 DRC errors before that fix).

While `blocks/ladder/layout_ladder.tcl` draws only the ladder's analog core (`ladder_n1_core`:
ladders, taps, cascodes, masters; no DAC, decoder, input mirror), the top places the core and
routes its VSS and 16 tap pins; LVS must then fail (and does). With no ladder script at all the
ladder is left out. When the script writes a whole `ladder_n1.mag`, it is placed and every pin
routed (VDD VSS IIN D0..D4 A0..A7 B0..B7) - not yet exercised.

## Measured (06:10 UTC, only what was run; ladder netlist of the working tree at that time)
| figure | value | where |
|---|---|---|
| idd_typ | 103.1 nA (96.1 / 99.8 / 103.1 nA at codes 0 / 16 / 31) | sch, tt_27_1v80 |
| idd_max | full set: 72.2 nA (fs-hh_m40_1v62) .. **170.1 nA (fs-ll_85_1v98)**, limit 300. 134 corners from the 06:00-06:10 full run; ss-ll_m40_1v62 had no physical .op there at codes 16/31 and gives 87.6 nA with the fourth (continuation) attempt added after it (re-checked: tt_27_1v80 103.1, tt_m40_1v80 79.6, ratio short set unchanged); the full set was not re-run with that last bench change | sch |
| ratio_sys (top, N=1, through the real reference) | one-card design (2026-12-16, top suite): -0.42 % (code 16) tt_27_1v80, **-0.95 % (code 20) ss_m40_1v62**, +0.31 % (code 14) ff_85_1v98 (passes, ss_m40_1v62 by 0.05 %: N=1 quantization, one code ~1 % per ratio). Before it: -0.21 % (code 14) tt_27_1v80, -0.63 % (code 18) ss_m40_1v62, +0.52 % (code 12) ff_85_1v98; the descent's code 14 at tt is the exhaustive minimum (0.211 %, next 1.13 % / 1.20 % at 15 / 13) | sch |
| ratio_sys, exhaustive, three spacings (earlier ladder netlist, before its input-mirror change) | n1 -0.56 %, n2 -0.38 %, n3 +0.25 % (all code 17) | sch, tt_27_1v80 |
| area | one-card design: 0.4553 mm2 (616.9 x 738.0 um; ladder_n1 570.45 x 573.2 um, its ladder units 1 um longer), on the unmet list (area/pex, issue 19). Earlier: **0.3290 mm2** (451.9 x 728.0 um, ring and pins included) against 0.04 mm2: FAILS; the whole ladder_n1 is 0.228 mm2 (405.5 x 563.2 um: core 0.113, trim DAC 243 pfet units of W/L 1/20), iref 0.037, latch 0.0014 | layout (08:30 UTC, whole ladder) |
| Magic drc(full) / KLayout sky130A_mr | 0 / 0 | layout with the whole ladder_n1 |
| structure | 79 rings, 196 dummies PASS | layout |
| LVS | strict PASS: unique match, no property errors, pins equal, against the top schematic with the blocks' references (ladder_n1: its schematic subckt + kit dummies) | layout |
| pex | R+C flat extraction: 2997 devices, 16192 R, 16869 C (63 s) | layout |
| idd on the R+C view | idd_typ 103.1 nA (tt_27_1v80; schematic 103.1) | pex |
| suite top | 30 min on a loaded machine (load 10-13 on 8 cores, NPROC=2): layout 138 s, sign-off ~1.5 min, structure 52 s, pex 63 s, idd-pex ~3 min, ratio-pex ~11-13 min (it now runs: LVS passes) | CI |
| ratio_sys on the R+C view | **+0.435 % at code 15** (tt_27_1v80, one resistor card, `NPROC=2 tclsh tests/run.tcl top` 2026-12-16 ~12:05 UTC, branch hcard: 12 passed, 0 failed, area known open, 862 s; descent, 4 ops): trim head-room 15 codes down, 16 up. Before (ladder schematic and benches on the generic res_xhigh_po w=0.35, extracted units on _0p35, ~20 % lower): -0.998 % at code 31, no head-room. Fix: ladder segments, bench R1 and the reference's R1 all on sky130_fd_pr__res_xhigh_po_0p35, ladder unit l 4 -> 5 um with the same unit counts (blocks/ladder/README.md "One resistor card"). The R+C best code is one below the schematic's (16): the schematic's one-device segments carry one 588 ohm head, the drawn units one each (~2 % more R) | pex |
| **this netlist (2026-12-16): top suite in the clean-clone `make test`** | layout 0.456 mm2 (616.87 x 739.63 um, unmet list area/pex); Magic 0 / KLayout 0 / LVS unique; structure 83 rings, 202 dummies; R+C 3120 devices, 17121 R, 17633 C, **197 drain = source fets given their second junction island** (flow/signoff/sdfix.tcl, the extraction had kept one); idd-sch typ 103.16 nA, max 155.0 nA (ff-ll_85_1v98, short set); **ratio-sch tt -0.27 %, ss_m40_1v62 -0.39 % (was -0.94 %), ff_85_1v98 +0.77 % (was +0.45 %)** with the ladder's 122-unit top segment; idd-pex 103.52 nA; **ratio-pex tt -0.51 %** (was -0.70 % before the S = D correction and the segment change). Suite 553 s (NPROC=8, machine load 10-19) | sch / pex |
| planted faults | top_ring_deleted (structure) and top_sch_iptat_x2 (ratio_sys +48.5 %) both CAUGHT | faults |

Operating-point pitfall: ngspice 45 returns non-physical states it reports as converged (iref
node s at -0.95 V, supply current -1.7 mA or tens of uA, or a plausible current with the latch
outputs ignoring the code) from direct Newton, gmin or source stepping and its "transient op"
fall-back, at a different set of corners for each option set, and a failed attempt poisons the
next .op. The benches therefore carry nodesets for the reference and the ladder, `reset` before
every .op and try dynamic gmin stepping, source stepping, noopiter, then continuation (.op at
code 0, code applied, .op from there), keeping the first with
1 nA < idd < 2 uA and q0..q4 at the code (else 1e6, a loud FAIL). Before this, 3 (noopiter only)
resp. 14 (gmin then source stepping) of the 135 corners gave garbage; with it the 13 corners that
had failed one scheme or the other gave 72.9 .. 158.5 nA, ratio_sys unchanged on the short set.
Also: in the ratio bench the code-bit vectors must not be called b0..b4 (tap nodes of the bench).

CI suite (`make test SUITES=top`): 170 s on one core (`taskset -c 2`, NPROC=1) with LVS failing
(the pex benches are skipped then); 208-345 s on two cores under a machine load of 15-28.

## Commands
    tclsh blocks/bias_top/gen_top.tcl
    tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_idd.spice -set short|full -out build/sim
    tclsh flow/corners.tcl -bench blocks/bias_top/bench_top_ratio.spice -set short -out build/sim
    tclsh blocks/bias_top/layout_top.tcl && tclsh flow/signoff/signoff.tcl build/bias_top/layout bias_top
    tclsh kit/structure.tcl build/bias_top/layout bias_top
    tclsh blocks/bias_top/layout_pex.tcl      # build/bias_top/layout/bias_top_rcx.spice, subckt bias_top
    make top ; make test SUITES=top
