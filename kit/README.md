
## bk::mirror — common-centroid current mirror (kit/gen_mirror.tcl)

`bk::mirror CELL ?key value ...?`, or `tclsh kit/generate.tcl mirror CELL OUTDIR key value ...`

| key | default | legal | meaning |
|---|---|---|---|
| dev | nfet | nfet, pfet | sky130_fd_pr__nfet_01v8 / pfet_01v8 |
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
| dev | nfet | nfet, pfet | device |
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
| k | 1 | 1..8 | units in series per segment |
| interleave | 0 | 0, 1 | 1: two ladders A and B in one row |
| ndummy | 1 | 0..4 | dummy units at each row end |
| dummy_between | 0 | 0, 1 (1 only with interleave 1) | a dummy between every two neighbouring units of different ladders |
| dummynet | VSUB | net name, not a tap/internal name | both ends of every dummy |
| subnet | VSUB | net name | p+ guard ring (bk::guardring psub) and resistor body |

Ports: T0..TN (interleave 0) or TA0..TAN, TB0..TBN (interleave 1), T0 = bottom end, TN = top
end of the chain; subnet (ring m1); dummynet (metal2 strap left of the row) when it differs from
subnet, otherwise the strap is tied to the ring by via1. Every tap is a port, so LVS keeps each
segment as its own device (netgen merges series units only inside a segment).
Layout: all units vertical in one row at pitch w+0.48 um; a ladder's units are chained left to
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
