# DRC gate cases (suite `signoff_drc`)

`cells.tcl` is the hand-written Magic Tcl that draws the small cells of `tests/suites/signoff_drc.tcl`;
the suite passes every size in (um), read at test time from the kit: spacing, width and area rules from
`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (drc section; units from its `scalefactor` lines) and
from `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc`; its first case fails when the two disagree
or when the test shapes (1.0 x 0.5 um) would break a width or area rule themselves. Everything is drawn
into `build/test/signoff_drc/<case>/sd_<case>.mag` and signed off with
`tclsh flow/signoff/signoff.tcl DIR CELL -steps drc,kdrc` (drc: Magic drc(full); kdrc: KLayout sky130A_mr).

Values as read with the kit on this machine (Magic rule / KLayout rule): li 0.17 (li.3 / li.3), met1 0.14
(met1.2 / m1.2), met2 0.14 (met2.2 / m2.2), met3 0.30 (met3.2 / m3.2), poly 0.21 (poly.2 / poly.2).

| case (folder) | cell | what is planted | must |
|---|---|---|---|
| `li_in`, `met1_in`, `met3_in`, `poly_in` | two 1.0 x 0.5 um shapes of one layer | spacing 0.01 um inside the layer's rule (0.16, 0.13, 0.29, 0.20 um) | drc and kdrc FAIL, each naming only the layer's spacing rule |
| `li_at`, `met1_at`, `met3_at`, `poly_at` | the same | spacing exactly at the rule | drc and kdrc PASS |
| `hier_in` | kit ring `sd_ring` (`kit/generate.tcl ring sd_ring DIR w 4 h 3`) as a subcell, one metal1 shape in the top cell | the top-cell shape 0.13 um right of the ring's rightmost metal1 side (read from sd_ring.mag) | drc FAIL met1.2, kdrc FAIL m1.2 |
| `hier_at` | the same | 0.14 um | both PASS |
| `single` | rows of poly, li, met1, met2, met3 pairs, each at its spacing rule | met2 pair 0.13 um apart (rule 0.14) | drc names met2.2 and no other rule, kdrc names m2.2 and no other |
| `nwell` | a 2 x 2 um nwell, nothing in it | no N+ tap: nwell.4, a rule of `variants (full)` only | Magic run directly with `drc style drc(fast)`: 0 boxes; with drc(full): nwell.4; signoff drc FAIL naming nwell.4 |
| `count` | the bare nwell (3 x 2 um) with a metal1 pair 0.13 um apart inside | two rules, nwell.4 (1 box) and met1.2 (2 boxes), whose error areas overlap (Magic's own `drc list count total` says 1) | drc FAIL printing "3 error boxes in 2 rules: met1.2 (2); nwell.4 (1)": the total equals the sum of the per-rule numbers |
| `empty` | `sd_empty.mag` of 0 bytes | no layout | drc and kdrc FAIL "has no shapes" |
| `noshape` | a .mag with its header and `<< end >>` only | no shape | drc and kdrc FAIL "has no shapes" |
| `missing` | no .mag | no layout | signoff.tcl stops (exit 2, "no sd_missing.mag"), no PASS line |

Garbled tool output (copies of `met1_at`, which passes both steps with the real tools, in `g_<name>`):
the suite writes a stand-in `klayout` or `magic` into `build/test/signoff_drc/bin_<name>/` and puts it first
on PATH for one signoff run. Each stand-in's first lines say it is a deliberate test bug (the control says it
is none).

| name | the stand-in | must |
|---|---|---|
| `klayout-not-xml` | writes "DRC run aborted" as the report, exit 0 | kdrc FAIL "not a report database (XML)" |
| `klayout-truncated` | writes the first half of a real clean report of this cell, exit 0 | kdrc FAIL "truncated (no closing </report-database>)" |
| `klayout-exit1-stale-report` | leaves a real clean report of this cell, exit 1 | kdrc FAIL "klayout exited abnormally (exit 1 ...)" |
| `klayout-other-top-cell` | writes the real clean report of `sd_li_at`, exit 0 | kdrc FAIL "of top cell 'sd_li_at', not sd_met1_at" |
| `klayout-replay-control` | (control) replays the real clean report of this cell, exit 0 | kdrc PASS |
| `magic-count-line-stripped` | runs the real magic, then deletes the `count` line of CELL.drc.txt | drc FAIL "has no count line" |
| `magic-exit3` | runs the real magic (clean result written), exit 3 | drc FAIL "exited abnormally (exit 3" |
