# blocks/latch: 5-bit static trim latch bank

`latch.spice`, subckt `latch_bank D0..D4 WE Q0..Q4 QB0..QB4 VDD VSS`: hand schematic, drawn by us,
nfet_01v8 / pfet_01v8 only, every L >= 0.6 um (hand analysis: L >= 0.5 um on digital devices; 0.6 is
what the layout's stub pitch needs). 74 devices.

## Circuit
Shared write-enable buffer: WEB = not WE, WEI = not WEB. Per bit (`latch_bit`):
- storage node X; forward inverter I1 X -> QBI (XMP1 1/0.6, XMN1 0.42/2);
- clocked feedback inverter I2 QBI -> X, on while WE low (XMP2 1/0.6 gate WEI, XMP3 0.42/2,
  XMN3 1/0.6, XMN2 1/0.6 gate WEB);
- write transmission gate D -> X, on while WE high (XMN4 1/0.6 gate WEI, XMP4 1/0.6 gate WEB);
- buffers Q = not QBI, QB = not X (pfet 1/0.6, nfet 0.5/0.6);
- power-up skew: MOS capacitors X->VSS (nfet 2/2) and QBI->VDD (pfet 2/2), weak I2 pull-up.

Truth table / timing: WE = 1: transparent, Q follows D (the feedback is off, so no write fight).
WE = 0: holds; D is ignored. D must be stable from before WE rises until after it falls (the bench
uses a 100 ns WE pulse, D set 18 ns before, changed 50 ns after WE falls). Holding draws leakage only.

Power-up: with WE low the bank comes up holding 0 (Q = 0, QB = 1). A first version without the MOS
capacitors and with a 2/0.6 I1 pull-up came up at 1 for a 1 us ramp (the big pfet gate coupled X
to VDD) and with D high on slow ramps: 10-30 wrong outputs per corner; the capacitors fixed it.

## Benches (run from the repo root)
    tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set short [-view pex]
    tclsh flow/corners.tcl -bench blocks/latch/bench_idd.spice -set short
    tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set short
    tclsh flow/corners.tcl -bench blocks/latch/bench_idd.spice -set ff_85_1v98,...   # DATA off typical
- `bench_pattern.spice` (written by `gen_bench_pattern.tcl HOLD_US`, now 100000 us): 44 writes (codes
  0..31, walking 1, walking 0, 01010, 10101); after each write D is complemented; Q and QB read 10 us
  after WE falls and after a 100 ms hold; error = an output not within 20 % of its rail.
  MEAS latch_pattern. The long hold is what makes a dynamic-only latch fail: with the feedback
  inverter removed (`tests/cases/latch/latch_nofb.spice`) a 5 ms hold still gave 0 errors, 100 ms
  gives 220 (tt 27, ss -40) and 440 (ff/fs 85).
- `bench_idd.spice`: three banks holding 00000 / 11111 / 10101, supply current averaged over
  0.9-1 ms; MEAS latch_idd (max, nA) at tt_27_1v80 only (the row is defined there;
  other corners print DATA only, which flow/corners.tcl collects into the .data.tsv).
- `bench_powerup.spice`: VDD ramps 1 us and 1 ms, D tied high or low, WE low; DATA powerup_errors.

## Measured (ngspice 45, libs.tech/combined)
| figure | condition | value |
|---|---|---|
| latch_pattern | tt_27_1v80 ss_m40_1v62 ff_85_1v62 fs_85_1v62 sf_m40_1v62, sch and pex | 0 errors |
| latch_idd | tt_27_1v80 | 0.069 nA (00000), 0.054 (11111), 0.060 (10101) |
| idd (DATA) | ff_85_1v98 / fs_85_1v98 / sf_85_1v98 / tt_85_1v80 / ss_m40_1v62 | 0.127 / 0.099 / 0.156 / 0.089 / 0.056 nA (rerun with the final netlist) |
| power-up errors | tt_27_1v80 ss_m40_1v62 ff_85_1v62 fs_85_1v62 sf_m40_1v62 fs_m40_1v62 sf_85_1v62 | 0 |
Full 135-corner pattern run: stopped for time after 31 corners, all 0 errors (11 of them at 1.62 V: tt/tt-ll/tt-hh at -40/27/85, ss_27, ss_m40); the other 104, including ff/fs/sf at -40/85 1.62 V other than those in the short set, not run yet.

## Layout
    magic -dnull -noconsole -rcfile kit/magicrc blocks/latch/layout_latch.tcl   # -> build/latch/
    tclsh flow/signoff/signoff.tcl build/latch latch_bank -steps drc,kdrc,lvs,pex
Reads latch.spice, flattens it, one nf=1 gencell per device; pfet row on top (nwell, bk::guardring
nwell VDD), nfet row below, a metal1 track channel between (left-edge packing: 6 tracks for 38
nets), metal2 stubs from each terminal via1 to its track or to the VDD/VSS ring; bk::guardring psub
VSS around all. Pins in the schematic's port order. 99.91 x 14.05 um = 1404 um2 (the area budget
gives 1000 um2 to latch bank + decoder: over).
Sign-off measured: Magic drc(full) 0, KLayout sky130A_mr feol/beol/offgrid 0 items, netgen LVS
unique match (no property errors), PEX C-only 345 caps.

Test: `make test SUITES=latch` (tests/suites/latch.tcl, 10 cases): 5 min 25 s on a machine loaded
by other jobs (load ~30 on 8 cores); the KLayout step and the three 5-corner pattern runs dominate.
