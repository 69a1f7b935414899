# Project conventions (read before adding anything)

## Layout of the repository
- `kit/`      Magic Tcl generators (namespace `bk`), one file per generator `kit/gen_<name>.tcl`,
              `kit/kit.tcl` sources them all, `kit/magicrc` is the rc file every magic run uses.
              `kit/sweep/<gen>.tsv` lists the parameter sets signed off in `make test`.
              `kit/structure.tcl` is the guard-ring / dummy structure check.
- `flow/`     drivers: `flow/corners.tcl` (corner runner), `flow/mc.tcl` (Monte Carlo runner),
              sign-off drivers (Magic DRC, KLayout DRC, netgen LVS, PEX) under `flow/signoff/`.
- `spec/`     `spec/spec.tsv` (project limits, one row per brief id) and `spec/check.tcl`.
- `blocks/NAME/` schematic (hand SPICE), benches (`bench_*.spice`), layout script, README.
- `tests/suites/*.tcl` test groups run by `make test`, each through `tests/lib.tcl`.
  `tests/cases/` inputs the project writes; `tests/fixtures/` files from elsewhere;
  `tests/faults/` planted-fault descriptions.
- `build/`    every generated file (GDS, .mag from scripts, .ext, .raw, netlists, logs). Never in git.

## Running tools
- Magic: `magic -dnull -noconsole -rcfile kit/magicrc SCRIPT.tcl` (batch). Output under build/.
- ngspice: `ngspice -b DECK`, run by flow/corners.tcl or flow/mc.tcl, which write the corner's model
  include (FET and resistor corner crossed) and `.spiceinit` (the kit's spinit plus `set num_threads=1`:
  one thread per ngspice run, written by `::sim::spiceinit` in flow/simlib.tcl, which every place that starts
  ngspice uses) into each run directory. Model library: one, the sign-off library of `spec/modellib.tsv`
  (`libs.tech/ngspice`, for every bench, row and view: docs/hand-analysis.md, "Model library"). A bench
  that names another (`* lib:`) is refused; the other library runs only in `flow/modellib.tcl` and in the
  informative Monte Carlo of `make altlib` (`flow/mc.tcl -lib`), which writes no .meas file.
- Every script that writes a cell writes to a temporary name first and renames on success, so
  a failure leaves no half-written output.
- The process kit: `PDK` (exported by the Makefile) must be unset or `sky130A`; flow/check_tools.sh and
  flow/pdk.tcl (sourced first by every Tcl entry point that reads the kit) stop any other value with one line.

## Tests
A suite is a Tcl script run with `tclsh`; it sources `tests/lib.tcl` and calls
`::t::case NAME BODY` (BODY returns 1 for pass, or errors / returns 0 for fail with a message).
Results go to `build/test/results.tsv`; `tests/summary.tcl` prints the closing line
`N passed, M failed` and exits non-zero when M > 0. A test must be able to fail.

## Measurement files (benches -> spec checker)
One line per figure, tab-separated: `id<TAB>condition<TAB>value<TAB>view`, view `sch` or `pex`.
Condition is a corner name such as `tt_27_1v80` (FET corner, resistor corner optional as
`tt-hh_27_1v80`), or a named condition such as `mc`, `layout`.

## Kit generator contract (all of kit/gen_*.tcl)
- A generator is a Tcl proc `bk::<gen> CELL ?key value ...?` that runs inside magic (batch, kit/magicrc,
  after `source kit/kit.tcl`). Defaults live in `bk::<gen>_defaults` (a dict). Unknown keys are errors.
- Parameter check first, before anything is drawn: an illegal value raises
  `error "bk::<gen>: parameter <key>=<value> out of range: legal <range>"` (name, value, legal range).
- It draws the cell CELL (devices only from `magic::gencell sky130::...`, plus plain painted
  routing, rings and labels), labels every port (`label NAME c LAYER; port make N`), and writes into
  `$bk::outdir` (default build/kit/CELL):
  - `CELL.mag` (and the gencell subcells) ,
  - `CELL.ref.spice`: a `.subckt CELL ports...` of what it intended to draw (sky130_fd_pr device
    names, W/L/nf/mult as the extractor writes them, dummies included) for LVS; `bk::finish` numbers the
    ports in the order of this `.subckt` line, which is the extracted order the LVS step holds it to,
  - `CELL.rec.tcl`: a Tcl dict of what it was asked to draw, read by the structure check:
    `generator <gen> params {...} rings {{name N net NET kind psub|nwell bbox {x1 y1 x2 y2}} ...}
     dummies {{name N device D bbox {...} tied NET} ...} ports {...}` (bbox in um).
- The generate driver (`kit/generate.tcl GEN CELL OUTDIR key value ...`, tclsh) runs magic on a
  temporary directory and moves it to OUTDIR only on success; on failure it deletes the temp
  directory and prints the generator's error message, exit 1.
- Guard rings: `bk::guardring CELL|-box {x1 y1 x2 y2} kind psub|nwell net NET ?double 0|1? ?gap ...?`
  (kit/gen_guardring.tcl) paints into the current cell; primitives call it to ring themselves.
