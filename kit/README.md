# The bias kit: Magic Tcl generators

Generators for matched, dummied, guard-ringed SKY130 bias primitives. Each is a Tcl proc in
namespace `bk` (kit/gen_*.tcl, loaded by kit/kit.tcl) that runs in batch Magic with kit/magicrc and
draws only Magic's own sky130 device cells (`magic::gencell sky130::...`, and the foundry's fixed
rf_pnp_05v5 cells) plus painted routing, rings and labels. Each writes three files into its output
directory (default build/kit/CELL): the layout `CELL.mag` (with the gencell subcells), the
reference subcircuit `CELL.ref.spice` of what it intended to draw (dummies included; used by LVS
and the structure check) and the record `CELL.rec.tcl` (parameters, rings, dummies, pattern). `bk::finish` numbers the ports
of CELL in the order of the reference's `.subckt CELL` line (`port NAME index N`) and refuses a port
drawn but not in that line or the reverse: the extracted subcircuit lists its pins by port number, and
every parent netlist, symbol and extracted-view bench connects by position, so the LVS step
(flow/signoff/signoff.tcl) fails a layout whose extracted pin order differs from the reference's.

From the shell (the driver runs Magic in a temporary directory and moves it into place only on
success; an illegal parameter stops with `bk::GEN: parameter KEY=VALUE out of range: legal ...`
and leaves nothing behind):

    tclsh kit/generate.tcl GEN CELL OUTDIR key value ...
    tclsh flow/signoff/signoff.tcl OUTDIR CELL -steps drc,kdrc,lvs,pex   # Magic drc(full) on a flat
        # copy, KLayout sky130A_mr.drc (feol, beol, offgrid), netgen LVS (strict), C and R+C PEX
    tclsh kit/structure.tcl OUTDIR CELL     # every recorded ring and dummy present, closed, tied
    tclsh flow/signoff/picture.tcl OUTDIR CELL OUT.png

Sign-off in `make test`: every row of kit/sweep/*.tsv (at least three parameter sets per
generator, the smallest legal among them) is generated and must give Magic DRC 0, KLayout 0 items,
a strict LVS match (unique match, no property errors, no pin mismatch) and a passing structure
check (tests/suites/kit_signoff.tcl); kit/sweep/errors.tsv lists illegal inputs that must be refused
by name (tests/suites/kit_errors.tcl); tests/suites/kit_structure.tcl deletes one ring and one
dummy from each generator's cell and requires the structure check to name it.

## bk::guardring / bk::ring — guard rings (kit/gen_guardring.tcl)

`bk::guardring CELL|-box {x1 y1 x2 y2} kind psub|nwell net NET ?double 0|1? ?gap none|left|right|top|bottom? ?gapw UM? ?space UM? ?name N? ?port 0|1?`
paints a ring into the current cell around the box (or the cell's bbox) enlarged by `space`, and
adds it to the record. `bk::ring CELL w W h H ...` makes a standalone ring cell (for the sweep).

| key | default | legal | meaning |
|---|---|---|---|
| kind | psub | psub, nwell | p+ tap (psd/psc/li/mcon/m1) or n-well band with n+ tap (nsd/nsc/li/mcon/m1) |
| net | VSUB | name | net label on the ring's metal1 |
| double | 0 | 0, 1 | a second concentric ring of the same kind and net outside, joined on m1 |
| gap | none | none left right top bottom | open the middle of one side on every ring layer, for a route on metal2 or above |
| gapw | 2.0 | >= 0.6 (psub), >= 1.7 (nwell) um | gap width |
| space | 0.3 | um | clearance from the box to the ring |

    tclsh kit/generate.tcl ring gr1 build/kit/gr1 kind nwell net VDD double 1 gap left gapw 1.7 w 6 h 8

![ring](../docs/kit_ring.png)

## bk::mirror — common-centroid current mirror (kit/gen_mirror.tcl)

`bk::mirror CELL ?key value ...?`, or `tclsh kit/generate.tcl mirror CELL OUTDIR key value ...`

| key | default | legal | meaning |
|---|---|---|---|
| dev | nfet | nfet, nfet_lvt, pfet | sky130_fd_pr__nfet_01v8 / nfet_01v8_lvt / pfet_01v8 |
| w | 1.0 | 0.42..100 um, 0.005 grid | unit finger width |
| l | 1.0 | 0.15..20 um, 0.005 grid | length |
| nf | 1 | 1..8 | fingers per unit device (each finger is drawn as its own nf=1 gencell) |
| mult | {1 1} | 2..8 integers 1..16, list or `1,1,2,4` | multiples of the unit for D0 (reference), D1 .. Dk |
| diode | 1 | 0, 1 | D0 tied to G (then D0 is not a separate port: it is net G) |

One row of fingers in a palindromic order, so every branch has its centroid at the row centre
(reported as `ABBA` for two equal branches, else `common-centroid`; printed and stored as
`pattern`/`pattern_kind` in CELL.rec.tcl). Limits: at most one branch with an odd finger count
mult*nf (it goes in the middle), total fingers <= 64 — otherwise an error (e.g. `mult=1,1 nf=1`,
`mult=1,1,2,4 nf=1`: use nf=2). Source/drain orientation is mirrored about the centre. A dummy
finger at each row end with gate, source and drain on S (the rail). Routing: each drain on its own
metal2 track Dn, sources on metal2 track S, all spanning the whole row (equal lengths); gates on a
metal2 track G above the row. Ring: bk::guardring psub (nfet) or nwell (pfet) on net B, 0.4 um from
the array. Ports: D0 (if diode=0), D1..Dk, G, S (metal2, left track ends), B (ring m1).

    tclsh kit/generate.tcl mirror mir18 build/kit/mir18 dev nfet w 2 l 4 mult 1,8
    # bk::mirror: mir18 pattern common-centroid XBBBBABBBBX (X = dummy)

![mirror](../docs/kit_mirror.png)  (mir_1to8 of kit/sweep/mirror.tsv)

## bk::pair — matched pair (kit/gen_pair.tcl)

`bk::pair CELL ?key value ...?`

| key | default | legal | meaning |
|---|---|---|---|
| dev | nfet | nfet, nfet_lvt, pfet | device (nfet_lvt = sky130_fd_pr__nfet_01v8_lvt) |
| w, l | 1.0, 1.0 | w 0.42..100, l 0.15..20 um | finger size |
| nf | 2 | 1..16 (even for cc) | fingers per device |
| pattern | inter | inter, cc | inter: one row ABAB..; cc: 2x2 quad, rows A..AB..B / B..BA..A |

Dummy finger at both ends of every row (g/s/d on S), shared source S, drains DA DB and gates GA GB
on metal2 tracks; the two rows of cc each have their own tracks (mirror images) joined per net on
metal3 at the right. Ring psub/nwell on B. Ports DA DB GA GB S B.

    tclsh kit/generate.tcl pair pcc build/kit/pcc dev nfet w 2 l 4 nf 4 pattern cc

![pair](../docs/kit_pair.png)  (pair_cc of kit/sweep/pair.tsv)

## bk::ladder — res_xhigh_po resistor ladder (kit/gen_ladder.tcl)

`bk::ladder CELL ?key value ...?`, or `tclsh kit/generate.tcl ladder CELL OUTDIR key value ...`

| key | default | legal | meaning |
|---|---|---|---|
| N | 4 | 1..16 | segments per ladder; a port after every segment |
| w | 0.35 | 0.35, 0.69, 1.41 | unit width = device sky130_fd_pr__res_xhigh_po_0p35/_0p69/_1p41 (width is fixed per device) |
| l | 2.0 | 0.51..100 um, 0.01 grid | unit length (gencell allows 0.5, but its 0.34 um body then breaks poly.1a) |
| k | 1 | 1..8 | units in series per segment (all segments equal) |
| units | {} | list of 1..16 integers 1..128 (space or comma separated) | units per segment, bottom segment first (tapered ladders); sets N, so N and k must then be omitted |
| rows | 1 | 1..32, <= units per cell; 1 with dummy_between | rows of the serpentine placement |
| tapext | 0 | 0..20 um, 0.005 grid | a tap link that stays in its row gets its metal2 track stretched by this much on both sides (inside the row), so a block router has room for one column per tap (A and B taps of one boundary sit side by side) |
| interleave | 0 | 0, 1 | 1: two ladders A and B in one row |
| ndummy | 1 | 0..4 | dummy units at each row end |
| dummy_between | 0 | 0, 1 (1 only with interleave 1) | a dummy between every two neighbouring units of different ladders |
| dummynet | VSUB | net name, not a tap/internal name | both ends of every dummy |
| subnet | VSUB | net name | p+ guard ring (bk::guardring psub) and resistor body |

Ports: T0..TN (interleave 0) or TA0..TAN, TB0..TBN (interleave 1), T0 = bottom end, TN = top
end of the chain; subnet (ring m1); dummynet (metal2 strap left of the row) when it differs from
subnet, otherwise the strap is tied to the ring by via1. Every tap is a port, so LVS keeps each
segment as its own device (netgen merges series units only inside a segment).
Rows (rows > 1): the unit sequence (ABBA... or A...) is cut into `rows` equal chunks; even rows run
left to right, odd rows right to left (serpentine), each row with ndummy dummies at both ends (the
last row filled up with dummies to the same length). A chain that changes row goes on its metal2
track to a metal1 jumper column beside the row end (via1 at both ends; the cell uses metal1 and metal2 only). The dummy strap runs left
of all rows. `order` in CELL.rec.tcl is then the rows joined by `/`; `segments`, `rows`, `row_pitch`
are recorded too. Every row holds A and B units in ABBA order, so a gradient across the rows
cancels as well as one along them. The N=1 distributor ladder pair (units 112 113 114 115 117 119
121, l=4, interleave 1, rows 8) is 1622 units + 18 dummies in about 175 x 101 um (sweep row
lad_taper_n1).
One row: Layout: all units vertical in one row at pitch w+0.48 um; a ladder's units are chained left to
right, snake fashion (links alternate top / bottom); links are metal1 stubs, via1, metal2 tracks
above / below the row. Interleaved unit order (without dummies) `ABBA ABBA ...`, stored as `order`
in CELL.rec.tcl (D = dummy, e.g. `DADBBDAADBD` for N=3 with dummy_between). A and B centroids
coincide for a linear gradient along the row when N*k is even; segment j of A and of B are offset
by +-1 pitch alternately, so the tap error does not accumulate. For odd N*k a half-group `AB`
remains (offset 1/(N*k) pitch between the ladder centroids).
CELL.ref.spice lists every unit, dummies as `XRi DUM DUM SUB dev l=..`, internal series nodes A_n<i>.

    tclsh kit/generate.tcl ladder lad8 build/kit/lad8 N 8 w 0.69 l 2 interleave 1 dummynet VSUB

Resistance per unit (one unit, ngspice op at 1 V, tt, 27 C, on the R+C extraction of N=1 cells,
so including ~95 ohm contact/wiring; device-only C-extraction value in brackets):

| w (um) | l=2 um | l=10 um | per um of l |
|---|---|---|---|
| 0.35 | 14.59 k (14.49 k) | 73.62 k (73.52 k) | 7.38 k |
| 0.69 | 6.29 k (6.23 k) | 31.57 k (31.52 k) | 3.16 k |
| 1.41 | 2.99 k (2.96 k) | 14.84 k (14.80 k) | 1.48 k |

The gencell's own estimate `(2*188.2 + 2000*l)/w` (stored as `r_unit_nominal`) is 12.5 k for
0.35x2: the model adds a width bias, so use the table (resistor corners ll/hh: +-15 %).

![ladder](../docs/kit_ladder.png)  (N=3, interleave 1, dummy_between 1, w=0.69, l=2)

## bk::mimarray — MIM decoupling array (kit/gen_mimarray.tcl)
`rows x cols` units of `sky130_fd_pr__cap_mim_m3_1` (W x L um each), all in parallel between
`top` (capm top plate, brought out on metal4) and `bot` (metal3 bottom plate).

| key | default | legal |
|---|---|---|
| rows, cols | 2, 2 | 1..16 (integer) |
| w, l | 4.0, 4.0 | 1.0..30.0 um, multiples of 0.01 |
| dummy | 0 | 0/1: ring of dummy units around the array, both plates tied to `bot` |
| top, bot | TOP, BOT | net names, different |

Drawing: one gencell unit placed as instances; one metal3 sheet under the whole array is the
bottom net (so every metal3 in the cell is related to every capm and capm.11, 1.34 um to
unrelated metal3, cannot arise); each active top plate has a metal4 stub into the row gap where a
metal4 line runs west to the `top` bus; `bot` is a metal4 bus on the east side over via3. Only
metal3/metal4 are used. Dummy units have their top-plate metal4 joined to their own
metal3->metal4 end contact.
Smallest unit (measured, 2x1 arrays w=l, magic drc(full) + KLayout sky130A_mr + netgen LVS):
1.0..1.8 um clean, top plate connected in every case; 0.8/0.9 um fail capm.1 (MiM width < 1 um).
So the limit is 1.0 um (no floating top plate was seen down to 1.0). netgen merges the parallel
units (30 -> 2 classes for `mim_dummy`: actives and shorted dummies); the unit count is still
checked through the merged device properties (a ref with one active unit turned dummy fails).

Example: `tclsh kit/generate.tcl mimarray decap build/kit/decap rows 6 cols 8 w 10 l 10 top VDD bot VSS`
(~0.5 nF at 2 fF/um2 ignoring fringe). Picture: docs/kit_mim.png (`mim_dummy`).

## bk::pnparray — common-centroid 1:N pnp array (kit/gen_pnparray.tcl)
Foundry fixed cells `sky130_fd_pr__rf_pnp_05v5_W0p68L0p68` / `_W3p40L3p40` (placed as cells,
origin lower-left), unit U at the centre of the grid, every other site in the N group.

| key | default | legal |
|---|---|---|
| size | 0.68 | 0.68 or 3.40 (emitter side, um) |
| N | 8 | 2 (1x3: N U N), 8 (3x3), 24 (5x5); other N cannot be centroided with one unit at the centre |
| dummy | 0 | 0/1: ring of dummy devices around the grid |
| dtie | (base) | dummy emitters: the base net (default, tied locally on metal1) or a separate named net (port) |
| eu, en, base, coll | EU, EN, B, C | four different net names |

Drawing: cells stepped at S-0.26 um (the PDK's own pnp array step; S = 3.98 / 6.70 um), so
neighbouring collector p+ rings abut and merge into one substrate-tap grid around every device;
the outer collector ring is the array's guard ring, no extra ring is drawn (rings list empty).
Base: mcon on each lower base ring, a metal1 strip per row, metal1 bus west (port `base`).
Collector (= p-substrate): mcon + metal1 pad on device (0,0)'s collector ring (port `coll`).
Emitters: via1 on the emitter metal1, metal2 jog to a per-net metal3 column track (en -0.85,
eu +0.85, dtie -1.70 um from the emitter centre), tracks north to one metal2 bus per net
(ports `eu`, `en`, `dtie`).
Reference netlist: the fixed cell extracts as a subcircuit `sky130_fd_pr__rf_pnp_05v5_*`
(pins Base Collector Emitter) around `sky130_fd_pr__pnp_05v5_*`; CELL.ref.spice defines the same
wrapper and instantiates it once per device (no m=), dummies included. Pins of CELL, in order:
`base eu en ?dtie? coll`: the collector last, because it is the substrate and Magic's ext2spice writes a pin
on the substrate after the others whatever its port number (the LVS step compares the order).
Model range (notes): 3.4x3.4 wants >= ~116 nA, 0.68x0.68 >= ~4.6 nA per device.

Example: `tclsh kit/generate.tcl pnparray q1to8 build/kit/q1to8 size 0.68 N 8 dummy 1`
Picture: docs/kit_pnp.png (`pnp_dummy`).

## bk::fetrows — rows of individually wired MOS fingers (kit/gen_fetrows.tcl)

`bk::fetrows CELL rows ROWS ?vdd NET? ?vss NET? ?ports all|N1,N2,..?` draws rows (bottom to top) of
nf=1 gencell fingers, each with its own gate / source / drain nets, in the order given: the trim
DAC units with their switches and our own INV / NAND2 / NOR2 logic (blocks/ladder) are drawn with
it. ROWS is `ROW|ROW|...`, a ROW is fingers separated by `;`, a finger `DEV W L G S D`
(DEV nfet, nfet_lvt, pfet, pfet_lvt; sizes as bk::mirror; one polarity per row, sizes may differ
along a row). A dummy finger (g/s/d on the rail) closes both row ends. Sources and drains go to
metal2 tracks below the row, gates to metal2 tracks above it; a net's track spans only its own
fingers, packed left-edge so short local nets share a track height. Each row has its own ring
(psub on `vss` for nfet rows, n-well on `vdd` for pfet rows), the rail track tied to it at both
sides. A net on more than one track (a drain that is also a gate, or a net in several rows) is
joined by one metal3 column. Ports: a metal2 label on one track of each port net. The reference
lists every finger (dummies included, body = the row's rail).

    tclsh kit/generate.tcl fetrows nand build/kit/nand rows 'nfet 0.42 0.5 A Y X;nfet 0.42 0.5 B X VSS|pfet 0.84 0.5 A VDD Y;pfet 0.84 0.5 B Y VDD' ports A,B,Y,VDD,VSS
