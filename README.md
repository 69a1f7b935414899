# tiered-bias-primitives

A SKY130 bias kit in Tcl: Magic generators for matched, dummied, guard-ringed bias primitives
(common-centroid mirrors, matched pairs, res_xhigh_po ladders, cap_mim_m3_1 arrays, pnp_05v5 arrays,
guard rings), hand-written SPICE benches with ngspice control scripts, a corner and fixed-seed Monte
Carlo harness, and a Tcl spec checker that holds every measured figure against the brief.

## The two commands

    make          # the main job: generate every layout, simulate every bench over the full corner
                  # set and Monte Carlo, sign off, write the datasheet
    make test     # the short form CI runs (.ci/run); last line "N passed, M failed", the unmet
                  # list (every figure not met, every part of the brief not built) just above it

Both first check that magic, netgen, ngspice, klayout and tclsh are on PATH and that
`$PDK_ROOT/sky130A` exists (default `PDK_ROOT=/opt/pdk`), and stop with one line naming what is
missing; `PDK` must be unset or `sky130A` (any other value stops every script with one line naming `PDK`). The brief must sit beside the checkout at `../shared/spec/brief.tsv`. Everything generated
goes to `build/` (never committed).

Other targets: `make release` (refuses while the unmet list holds a line), `make unmet` (the list judged
against build/sim), `make record RECORD_TARGETS=...` (fold build/sim into spec/measured.tsv), `make kit` (primitive sweep sign-off), `make iref`, `make latch` (each block's layout
sign-off and its benches over the full corner set / Monte Carlo), `make faults` (planted faults),
`make demo` (the one-transistor demo bench over the full corner set and a 200-die Monte Carlo),
`make altlib` (the kit's other model library, for information only: `flow/modellib.tcl` and the Monte Carlo rows
with `libs.tech/combined`, into build/altlib; the datasheet prints them beside the signed-off ones), `make top` (the whole block: layout, sign-off, idd and tap ratio over the full set), `make spec` (the checker over everything measured under build/sim), `make datasheet` (docs/datasheet.md and
docs/plots/ and the layout picture from what is under build/), `make setup` (installs Debian's xschem and
gnuplot-nox when missing, after `apt-get update`; `make test` and `make datasheet` run it first), `make clean`.
`make test SUITES="spec_check flow_harness"` runs selected test suites (tests/suites/NAME.tcl).
`make test` uses `NPROC` parallel jobs (default `nproc`, so `taskset` limits it too): corner and
Monte Carlo simulations, the planted faults (`flow/faults.tcl -jobs`), and the ladder_sch benches, which
run side by side on `NPROC` shared simulation slots (`SIM_SLOTS`, flow/simlib.tcl). Per-suite times are
printed before the closing line.

## What exists and what does not yet

| part | where | state |
|---|---|---|
| spec table, checker, hand analysis | `spec/spec.tsv`, `spec/check.tcl`, `docs/hand-analysis.md` | milestone 1 |
| sign-off model library | `spec/modellib.tsv`, `flow/modellib.tcl` | `libs.tech/ngspice` for every bench (issue 15; reason and measured constants in docs/hand-analysis.md "Model library"): nfet pair A_VT at the tap 11.3 mV um (combined 4.9), res_xhigh_po R(-40)/R(27) 1.110 (combined 1.000); suite modellib holds them and refuses any other library |
| corner and Monte Carlo runners, demo bench | `flow/corners.tcl`, `flow/mc.tcl`, `flow/demo/` | milestone 1 |
| kit generators, sign-off drivers, structure check | `kit/`, `flow/signoff/`, `kit/structure.tcl` | signed off over `kit/sweep/*.tsv`; pass rules in flow/signoff/README.md. Each gate is shown failing in CI: DRC 0.01 um inside li/met1/met3/poly spacing, across a cell boundary and on a drc(full)-only rule, at the rule passing (suite signoff_drc); LVS on damaged copies of every block's and one primitive per generator's reference (W, L just past / inside the tolerance read from netgen's setup, one finger moving the merged sum, pins swapped: tests/lvs_damage.tcl), the pin order against the schematic and symbol, merged fingers held identical (suite signoff_lvs, faults iref_odd_finger, ladder_tap_odd_finger); structure (ring side short by one contact pitch, floating dummy terminal, ring on the wrong supply: suite kit_structure); garbled or missing reports and tools exiting non-zero fail every gate |
| current reference | `blocks/iref/` | schematic, benches, layout 0.033 mm2 (DRC/LVS/structure clean, extracted; CI: iref_sch, iref_layout, iref_pex); `make iref` runs every row over the full set and 200-die MC on both views, start-up over all 135 corners (the full run found and fixed a stuck start at ss 85 C; rerun on the fixed design, every row within limits on both views, margins in its README) |
| latch bank | `blocks/latch/` | schematic, pattern/idd/power-up benches, layout signed off |
| planted faults | `flow/faults.tcl`, `tests/faults/` | 23 faults run in parallel (`-jobs`): iref, ladder (schematic taps, layout short/open/mis-size/ring, segment short on the extracted core: ladder_segment_short_pex), latch, top, and one finger of a matched group drawn 2 % wide (iref_odd_finger, ladder_tap_odd_finger: netgen passes them, the finger check of the LVS step fails them); a layout fault's LVS regexp names netgen's own finding, and a check that did not reach a verdict (a tool error) is ERROR, never caught |
| ladder distributor | `blocks/ladder/` | schematic generator (one resistor card, `res_xhigh_po_0p35`, as extracted), benches, `make ladder`; taps nfet 90/17.5 with the drawn junctions and a junction-leakage compensation (replica -> pfet copies into every tap); every schematic row within limits on the CI sets (suite ladder_sch); whole layout of N=1 DRC/KLayout/strict LVS/structure clean (suite ladder_layout; N=2/3 are drawn by the same generator but not signed off in CI: unmet list); R+C extracted core of N=1 (suite ladder_pex): tt +0.51 %, ss_m40_1v62 -0.65 %, ff_85_1v98 -0.38 % pass (drain = source junction islands restored by flow/signoff/sdfix.tcl; N=1 top segment 122 units); 200-die MC seed 1 trimmed 3 sigma 2.53 / 2.59 / 2.40 % (the full `make`, recorded in spec/measured.tsv: every schematic distributor row within limits over its full set); not yet: MC and trim/drift/line benches on the extracted view, extraction of the DAC/decoder and of N=2/3 |
| top block | `blocks/bias_top/` | schematic generator (iref + ladder + latch + MIM decap), idd / tap-ratio benches (pass on the short sets), layout assembled from the blocks' generators (DRC/KLayout/structure clean, strict LVS unique match; ~0.456 mm2 against 0.04, see docs/hand-analysis.md "Area after layout"); R+C view (drain = source islands restored) at tt: idd 103.5 nA and ratio_sys -0.51 % pass; `make top`, see its README |
| datasheet, symbols | `flow/datasheet.tcl`, `flow/mksym.tcl`, `flow/figs/`, `blocks/*/*.sym`, `docs/datasheet.md` | `make datasheet`: spec table per view (worst condition, margin), pins, plots; rows not measured say so |

`make` says which of these it could not run.

## The unmet list

`spec/unmet.tsv` is the one list of what is not met: every figure out of its limit, every row and view the
brief asks for that no bench measures over its set yet, every cell or view not built or not signed off in
CI, the full `make` run, and every row of the next phase's brief (`../shared/spec/brief-next.tsv`). Each
line: an id, the open issue that will close it, the proof (for a cell: the CI case whose PASS shows it done)
and the gap. `make test` prints it just before its closing line (`unmet: K` on its own line), `make` prints
it at its end, `make release` refuses while it holds a line.

The list is derived, not trusted: `flow/unmet.tcl` recomputes its items from the measurements, namely the
design figures of the test run (each suite hands its measurement files to `::t::measured`, which copies
them to build/test/design/) and the record of the main job, `spec/measured.tsv` (every block target of `make`
folds the .meas files it wrote into it, with source file, Monte Carlo dies and seed, and commit; it is
committed like the datasheet). A fresh figure replaces a recorded one of the same row, condition and view
(a Monte Carlo one only with at least as many dies). What each row must be measured over (views, spacing tags,
corner set) is `spec/coverage.tsv`, whose `set` lines are also the Makefile's corner sets. The suite
`unmet` (last, `tests/suites/unmet.tcl`) fails CI when a derived item is not on the list, when a listed item
is met (remove the line), or when an id names no spec row, view, tag, cell or brief row; its first cases
show each rule failing on the hand-written world of `tests/cases/unmet/`. There is no other way to excuse a
failure: a suite's case that judges a figure through `spec/check.tcl -unmet spec/unmet.tsv` passes a FAIL
only when its item is on the list.

## The harness in one page
- **Corners** are named `<fet>[-<res>]_<temp>_<vdd>`: FET corner tt ss ff sf fs, resistor corner
  tt ll hh (omitted = tt), temperature m40 27 85, supply 1v62 1v80 1v98; e.g. `tt_27_1v80`,
  `ss-hh_m40_1v62`. The full set is all 135 combinations. A bench names its CI set in a header line
  `* short: ...` (typical plus the extremes the hand analysis found worst).
- **A bench** is an ngspice deck with placeholders `{{MODELS}} {{DUT}} {{TEMP}} {{VDD}} {{COND}}`
  and a `.control` block that prints `MEAS <spec-id> <value>` per spec figure and `DATA <name> <value>`
  for anything else. Its models are the sign-off library's (`spec/modellib.tsv`: `libs.tech/ngspice`,
  whose res_xhigh_po applies its temperature coefficient and whose mismatch is the larger; docs/hand-analysis.md
  "Model library"); a bench that names another library (`* lib:`) is refused. `tclsh flow/corners.tcl -bench B -set short|full|c1,c2 -view sch|pex` runs it
  in parallel over `nproc` and writes `build/sim/<bench>.<view>.meas`.
- **Monte Carlo**: `tclsh flow/mc.tcl -bench B -n 200 -seed 1 -corner tt_27_1v80` runs die i with
  `.option seed=1+i` under the mismatch models (the kit's `tt_mm` switch), crossed with the chosen
  resistor corner; `* mcstat: <spec-id> <stat> <data-name>` lines in the bench turn the per-die values
  into spec figures. Same seed, same dies.
- **One thread per run**: each run folder's `.spiceinit` is the kit's spinit plus `set num_threads=1`
  (flow/simlib.tcl `::sim::spiceinit`); runners never start more simulations than `NPROC`.
- **Measurement files**: `id<TAB>condition<TAB>value<TAB>view` (view `sch` or `pex`).
- **The checker**: `tclsh spec/check.tcl -meas build/sim` prints id / condition / brief / limit /
  measured / margin / view / PASS-FAIL per figure, writes `build/spec/report.tsv` and `report.md`, and
  exits non-zero on a figure out of limit, a missing brief row, a corner row without typical plus two
  extreme corners, a limit changed without a reason pointing into the hand analysis or by more than a
  factor of 2, or a malformed file (named with its line). `-require measured -unmet spec/unmet.tsv` (what
  `make spec` runs) fails every row/view the brief asks for that is unmeasured and every figure out of
  limit unless it is an item of the unmet list; `-require none` lints the tables alone; `-coverage 0` is
  for a planted fault checked at named corners only; `-verdict 0` only writes the report (the datasheet).

See `docs/conventions.md` for the repository layout and the kit generator contract.
