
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
