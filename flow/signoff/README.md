# Sign-off notes

    tclsh flow/signoff/signoff.tcl CELLDIR CELL ?-steps drc,kdrc,lvs,pex? ?-netlist FILE?
    tclsh kit/structure.tcl CELLDIR CELL

One line per step, `STEP PASS|FAIL CELL message (time)`, exit 1 on any FAIL. A step whose tool can't run or
whose report can't be read is a FAIL with `error: ...`, never a pass, a zero or a skip: every tool's exit
status is checked, every report is deleted before its tool runs and must be complete.

## The gates and their pass rules

| step | pass when | fails on (besides the tool's own finding) |
|---|---|---|
| drc | Magic `drc(full)` on a flattened copy: 0 error boxes (the number printed is the sum of the per-rule boxes of `drc listall why`; the rule names follow) | a result without its count line or `end`, an unparsed line, the style not drc(full), a layout with no shapes, magic exiting non-zero |
| kdrc | KLayout `sky130A_mr.drc` (feol, beol, offgrid) on Magic's GDS: 0 items | a report that is not a whole XML report database of this top cell, klayout exiting non-zero (its report is not read) |
| lvs | see below | a netgen report without a `Final result` line (truncated, empty), no report, netgen or magic exiting non-zero, an extraction without `.subckt CELL` |
| pex | the C-only and R+C netlists written, the drain = source islands restored (sdfix.tcl), both netlists' pins in the reference's order | magic exiting non-zero, a missing netlist |
| structure | every ring and dummy of CELL.rec.tcl present, closed, tied (kit/structure.tcl) | a missing or garbled record, no layout, magic failing |

## LVS
The reference is CELL.ref.spice (the schematic's subcircuit plus the dummies the kit cells add). The step
extracts the layout (`ext2spice lvs`, hierarchical) and runs netgen with the kit's setup
(`$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`). It passes only when all of these hold:
- netgen's last `Final result` says the circuits match uniquely, and the report holds no property error
  (flat runs: "Property errors were found."; hierarchical runs: "Netlists match uniquely with property
  errors." for a subcell and its `(delta=.., cutoff=..)` lines, while the top's Final result still reads
  "match uniquely"), no `**Mismatch**` and no failed pin matching;
- **pin order**: the extracted `.subckt CELL` line lists the pins in the reference's order, and so does the
  block's xschem symbol where flow/mksym.tcl's table has one. netgen pairs a top cell's pins by name, so a
  swap passes netgen, but every parent netlist, symbol and extracted-view bench connects by position.
  `bk::finish` (kit/common.tcl) numbers every generated cell's ports from its reference's `.subckt` line;
- **merged fingers identical**: netgen merges parallel fets of one L (W adds), parallel and series resistor
  units and parallel MIM units, and holds only the merged device to its tolerance (1 % on W and L in the
  kit's setup): one finger of sixteen drawn 2 % wide moves the merged W by 0.125 % and passes netgen. The
  step groups the devices of the extracted layout and of the reference as netgen merges them and requires
  every member of a group to have the same W and L (flow/signoff/fingers.tcl; drain = source devices and
  plate-shorted capacitors, the dummies, are left out).

`-netlist FILE` (with `-steps lvs` alone) compares FILE, an earlier extraction of the same layout, instead of
extracting again: the damaged copies of a reference (tests/lvs_damage.tcl) reuse the extraction of the
signed-off layout, whose layout they do not change.

### What netgen's tolerance sees
The setup's tolerance applies to the merged device: one finger of n changed by n x (tol + 0.1 %) moves the
merged W past the tolerance and netgen reports the property error; the same finger changed by 2 %, or by
n x (tol - 0.1 %), passes netgen, and the finger check fails it. Both are in CI for every signed-off block
and one primitive per generator (tests/lvs_damage.tcl), with the tolerance read from the setup at test time.

### A hierarchical cell of a team's own
The strict rule fails a report that holds `**Mismatch**` anywhere, also where netgen later resolves it ("altered
to match") in a hierarchical run; that stays for the kit's own cells. A team signing off a hierarchical cell
of its own:
1. signs off each subcell alone first (its own CELLDIR, its own reference, all gates);
2. gives each layout subcell the name and the pin list, in order, of the schematic's subcircuit it stands for
   (cells drawn with the kit's generators get their port numbers from the reference in `bk::finish`), so that
   netgen pairs every subcell at once and alters nothing; bias_top (iref, latch_bank, ladder_n1 as subcells)
   signs off this way with no `**Mismatch**` in its report;
3. where a subcell can't be given the schematic's name and pins (a foreign cell), flattens it in the layout
   (Magic `flatten` of a copy, as the drc step does) or writes its devices into the parent in the reference,
   so that netgen compares it device by device; it does not relax the strict rule.
