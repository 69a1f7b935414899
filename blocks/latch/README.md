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
- power-up skew: MOS capacitors X->VSS (nfet 4/2) and QBI->VDD (pfet 4/2; 2/2 until 5316f52), weak I2 pull-up.

Truth table / timing: WE = 1: transparent, Q follows D (the feedback is off, so no write fight).
WE = 0: holds; D is ignored. D must be stable from before WE rises until after it falls (the bench
uses a 100 ns WE pulse, D set 18 ns before, changed 50 ns after WE falls). Holding draws leakage only.

Power-up: with WE low the bank comes up holding 0 (Q = 0, QB = 1). A first version without the MOS
capacitors and with a 2/0.6 I1 pull-up came up at 1 for a 1 us ramp (the big pfet gate coupled X
to VDD) and with D high on slow ramps: 10-30 wrong outputs per corner; 2/2 capacitors fixed it on
the schematic, but the extracted layout still came up at 1 on a 1 us ramp at 27 C, 1.8-1.98 V
(tt, ff, fs, tt-ll, tt-hh: 10-20 wrong outputs of 40); with 4/2 capacitors the schematic and the
extracted layout come up at 0 at all 25 corners run (see Measured).

## Benches (run from the repo root)
    tclsh flow/corners.tcl -bench blocks/latch/bench_pattern.spice -set short [-view pex]
    tclsh flow/corners.tcl -bench blocks/latch/bench_disturb.spice -set short [-view pex] [-dut tests/cases/latch/latch_nofb.spice]
    tclsh flow/corners.tcl -bench blocks/latch/bench_idd.spice -set short        # or -set c1,c2,... (DATA)
    tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set short [-view pex]
    make latch      # suite, then pattern sch+pex, disturb and power-up over LATCHSET, idd
- `bench_pattern.spice` (written by `gen_bench_pattern.tcl ?HOLD_US? ?DISTURB_V?`, now 100 us and
  0.45 V): 44 writes (codes 0..31, walking 1, walking 0, 01010, 10101). After each write D is
  complemented *and driven DISTURB_V beyond the rail* (VSS - 0.45 V where a 1 is stored,
  VDD + 0.45 V where a 0 is stored) for the whole hold; Q and QB read 10 us after WE falls and
  after the 100 us hold; error = an output not within 20 % of its rail. MEAS latch_pattern.
  ~2 s of ngspice per corner (it was ~100 ms simulated hold per write before, the slowest part of CI).
- `bench_disturb.spice`: the margin of that disturb. Code 10101 written, D complemented and driven
  dv beyond the rail, 100 us hold, dv swept 0..0.8 V in 0.05 V steps; DATA disturb_ok_v (largest
  passing dv) and disturb_fail_v (first failing dv).
- `bench_idd.spice`: three banks holding 00000 / 11111 / 10101, supply current averaged over
  0.9-1 ms, `.option gmin=1e-15`; MEAS latch_idd (max, nA) at tt_27_1v80 only (the row is defined
  there; other corners print DATA, which flow/corners.tcl collects into the .data.tsv).
- `bench_powerup.spice`: VDD ramps 1 us and 1 ms, D tied high or low, WE low; DATA powerup_errors
  (4 banks x 5 bits x Q/QB = 40 outputs).

## Disturb: why a static latch must pass and a dynamic one cannot
A dynamic latch (feedback broken, `tests/cases/latch/latch_nofb.spice`: XMP3/XMN3 removed) keeps its
bit only as charge on X (~20-40 fF: MOS cap, I1/buffer gates, junctions). The only thing that
disturbs X while WE is low is leakage, mainly through the off write gate XMN4/XMP4 whose far side
is D. With D at the rails that leakage is pA, and the old bench needed a 100 ms hold per write to
see it (a 5 ms hold gave 0 errors). Driving D dv beyond the rail opposite the stored bit gives the
off gate device a gate-source voltage of dv in the conducting direction (XMN4: gate WEI = 0,
source D = -dv; XMP4: gate WEB = VDD, source D = VDD + dv), so its current grows roughly by
exp(dv / (n kT/q)) (n ~ 1.5: ~2e4 at 85 C, 1e5 at 27 C, 3e6 at -40 C for 0.45 V). A floating X
then moves by volts within the hold: 23 nA on ~30 fF is ~0.8 V/us.
A static latch holds X through the clocked feedback inverter I2, which is on with the full supply
on its gates and sources a restoring current that a leak must exceed to move X. Measured with a
DC operating point (one-off deck, not kept), 1.62 V, devices alone (combined library), X held 0.3 V from its rail,
dv = 0.45 V:

| corner | I2 pull-up leg (XMP2 1/0.6 + XMP3 0.42/2) | XMN4 leak (D = -0.45 V, X at VDD) | I2 pull-down leg | XMP4 leak (D = VDD + 0.45 V, X at 0) |
|---|---|---|---|---|
| ss -40 C | 2.13 uA | 35 nA | 51.7 uA | 0.004 nA |
| fs -40 C | 2.66 uA | 23 nA | 53.7 uA | 0.026 nA |
| tt 27 C | 2.22 uA | 221 nA | 42.5 uA | 0.50 nA |
| ff 85 C | 2.41 uA | 656 nA | 37.7 uA | 9.6 nA |
| fs 85 C | 2.34 uA | 234 nA | 32.7 uA | 18.8 nA |
| sf 85 C | 1.94 uA | 824 nA | 36.2 uA | 2.5 nA |

So at 0.45 V the restoring current exceeds the disturb by 2.3x (sf 85 C, stored 1: the weak
pull-up against XMN4) to >1000x; a latch whose restoring path cannot beat a few hundred nA of
off-device leakage is not a static latch in any useful sense. The stored-1 side is the limit
(XMN4 near its threshold at 85 C), which is where the static latch fails first in the sweep.
Measured (bench_disturb, 100 us hold, final netlist with 4/2 skew capacitors; pex identical to sch
at every corner):

| corner | static latch holds up to / first fails at dv (sch and pex) | dynamic latch holds up to / fails at dv |
|---|---|---|
| tt_m40_1v62 | 0.55 / 0.60 | 0.30 / 0.35 |
| ss_m40_1v62 | 0.60 / 0.65 | 0.35 / 0.40 |
| ff_m40_1v62 | 0.55 / 0.60 | 0.30 / 0.35 |
| sf_m40_1v62 | 0.55 / 0.60 | 0.30 / 0.35 |
| fs_m40_1v62 | 0.60 / 0.65 | 0.35 / 0.40 |
| tt_85_1v62 | 0.55 / 0.60 | 0.15 / 0.20 |
| ss_85_1v62 | 0.55 / 0.60 | 0.20 / 0.25 |
| ff_85_1v62 | 0.50 / 0.55 | 0.15 / 0.20 |
| sf_85_1v62 | 0.50 / 0.55 | 0.15 / 0.20 |
| fs_85_1v62 | 0.55 / 0.60 | 0.20 / 0.25 |
| tt_27_1v80 | 0.60 / 0.65 | 0.25 / 0.30 |

The bench uses 0.45 V: 0.05 V inside the static latch's worst hold limit (ff/sf 85 C, first failure
at 0.55 V) and 0.05 V above the dynamic latch's worst failure point (ss/fs -40 C, 0.40 V). The
suite case `disturb-margin` re-measures both ends (static at tt_27, ff_85, sf_85; dynamic at tt_27,
fs_m40) and fails if the bench's dv leaves that window. The detection does not rest on the
simulator's gmin: with `.option gmin=1e-15` (2/2 netlist) the dynamic latch still gave 440-880
errors (fs/ss -40, tt 27, ff 85) and the static one 0 (ss -40, ff/sf 85), but the pattern bench
then takes ~25 s per corner instead of ~2 s, so it keeps the default gmin.

## Measured (ngspice 45, libs.tech/combined; final netlist, 4/2 skew capacitors)
latch_pattern, 0.45 V disturb, 100 us hold:

| netlist | corners | errors |
|---|---|---|
| latch.spice (sch) | LATCHSET (tt ss ff sf fs at -40 and 85 C, 1.62 V) + tt_27_1v80 | 0 at every corner |
| extracted layout (pex, C-only) | same 11 corners | 0 at every corner |
| latch_nofb.spice (feedback removed) | the five -40 C corners | 440 each |
| latch_nofb.spice | tt/ss/ff/fs 85 C / sf 85 C | 880 / 660 |
| latch_nofb.spice | tt_27_1v80 | 660 |

(880 = 44 writes x 2 reads x 5 bits x Q/QB; 440 = one direction of the bit lost.)
Earlier settings on the 2/2 netlist: static 0 errors at 0.4 V (LATCHSET + tt_27_1v80 +
ff/fs/sf_85_1v98 sch; LATCHSET + tt_27 pex) and at 0.45 V (LATCHSET + tt_27, sch and pex).

latch_idd and holding current (nA, 00000 / 11111 / 10101, gmin 1e-15; DATA except tt_27_1v80):

| corner | sch | pex |
|---|---|---|
| tt_27_1v80 (**latch_idd**, limit 0.5) | 0.0112 / 0.0057 / 0.0079 -> **0.0112** | 0.0092 / 0.0046 / 0.0064 -> **0.0092** |
| tt_m40_1v62 | 0.0046 / 0.0029 / 0.0038 | 0.0013 / -0.0014 / -0.0001 |
| ss_m40_1v62 | 0.0041 / 0.0026 / 0.0032 | 0.0006 / -0.0025 / -0.0014 |
| ff_m40_1v62 | 0.0042 / 0.0024 / 0.0033 | 0.0012 / 0.0005 / 0.0000 |
| sf_m40_1v62 | 0.0002 / -0.0012 / -0.0008 | 0.0013 / -0.0017 / -0.0005 |
| fs_m40_1v62 | 0.0044 / 0.0019 / 0.0030 | 0.0020 / 0.0015 / 0.0009 |
| tt_85_1v62 | 0.0236 / 0.0242 / 0.0240 | 0.0352 / 0.0352 / 0.0351 |
| ss_85_1v62 | 0.0156 / 0.0153 / 0.0154 | 0.0287 / 0.0265 / 0.0273 |
| ff_85_1v62 | 0.0380 / 0.0400 / 0.0392 | 0.0481 / 0.0505 / 0.0495 |
| sf_85_1v62 | 0.0636 / 0.0624 / 0.0629 | 0.0762 / 0.0738 / 0.0747 |
| fs_85_1v62 | 0.0098 / 0.0103 / 0.0101 | 0.0232 / 0.0225 / 0.0229 |
| tt_85_1v80 | 0.0313 / 0.0281 / 0.0295 | 0.0419 / 0.0389 / 0.0400 |
| ff_85_1v98 | 0.0639 / 0.0547 / 0.0584 | 0.0738 / 0.0654 / 0.0688 |
| fs_85_1v98 | 0.0355 / 0.0224 / 0.0276 | 0.0455 / 0.0344 / 0.0389 |
| sf_85_1v98 | 0.0938 / 0.0788 / 0.0841 | 0.1034 / 0.0890 / 0.0949 |
| tt-ll_85_1v98 | 0.0507 / 0.0375 / 0.0425 | 0.0603 / 0.0486 / 0.0534 |

The -40 C values (a few pA, some negative) are at the resolution of the 100 us average, not
leakage. Before gmin was set, the same bench read 0.069 nA at tt_27_1v80 (and 0.056 nA at every
-40 C corner): ~0.06 nA of that was the default gmin (1 pS per junction), not the circuit
(tt_27_1v80, 2/2 netlist: 0.0117 nA at gmin 1e-14, 0.0112 at 1e-15, 0.0111 at 1e-16).
idd_code_held = 1 at every corner above.

Power-up (DATA powerup_errors, 40 outputs; WE low, D high or low, VDD ramps 1 us and 1 ms):

| netlist | corners | wrong outputs |
|---|---|---|
| 4/2, sch and pex | LATCHSET; tt/ss/ff/sf/fs/tt-ll/tt-hh at 27 C 1.80 V; tt/ff/fs 27 C 1.98 V; tt_27_1v62; tt_m40_1v98; tt_m40_1v80; tt_85_1v80; ff_85_1v98 (25 corners) | 0 at every corner, both views |
| 2/2 (before), sch | the same kind of set | 0 |
| 2/2 (before), pex | tt_27_1v80 / tt-ll / tt-hh 27 C 1.80 V / ff_27_1v80 / fs_27_1v80 / tt_27_1v98 / ff_27_1v98 / fs_27_1v98 | 14 / 14 / 14 / 10 / 10 / 20 / 10 / 10 (1 us ramp; the other corners 0) |

How the 2/2 failure was isolated (tt_27_1v80, 1 us ramp): the schematic with layout-like junction
areas (ad/as/pd/ps on every device) gave 0 errors; the extracted netlist without its top-level
routing capacitances gave 20, without every extracted capacitance 0. So sub-fF device-level
extracted capacitances (poly to substrate/nwell, S/D to substrate) tipped a skew with no margin;
a WE-buffer skew (pfet cap WEB->VDD, nfet cap WEI->VSS, 2/2 each) did not help (tt/ff/fs 27 C still
10-14, ff_85_1v62 4); doubling the X->VSS and QBI->VDD capacitors did. Margin of the 4/2 version
beyond these corners (mismatch, other ramp times) not measured.

## Layout
    magic -dnull -noconsole -rcfile kit/magicrc blocks/latch/layout_latch.tcl   # -> build/latch/
    LATCH_OUTDIR=DIR magic ... blocks/latch/layout_latch.tcl                      # -> DIR
    tclsh flow/signoff/signoff.tcl build/latch latch_bank -steps drc,kdrc,lvs,pex
Reads latch.spice, flattens it, one nf=1 gencell per device; pfet row on top (nwell, bk::guardring
nwell VDD), nfet row below, a metal1 track channel between (left-edge packing: 6 tracks for 38
nets), metal2 stubs from each terminal via1 to its track or to the VDD/VSS ring; bk::guardring psub
VSS around all. Pins in the schematic's port order. 101.16 x 18.05 um = 1826 um2 with the 4/2
skew capacitors (101.16 x 14.05 = 1421 um2 with 2/2: the 4 um devices make both rows taller; port
tracks 2.5 um longer at the right end for the top-level router; the area budget gives 1000 um2 to
latch bank + decoder: over).
Sign-off measured (suite run of the 4/2 version): Magic drc(full) 0, KLayout sky130A_mr
feol/beol/offgrid 0 items, netgen LVS unique match (no property errors), PEX C-only 337 caps.
`LATCH_SPICE=FILE` draws another netlist (used for the skew experiments; nothing committed uses it).

## Tests and planted faults
`make test SUITES=latch` (tests/suites/latch.tcl, 12 cases: layout generate/drc/kdrc/lvs/pex,
pattern sch and pex on the short set, pattern-catches-dynamic-latch (latch_nofb at tt_27, ss_m40,
fs_m40, must be > 0), disturb-margin, idd, powerup-zero (sch, 7 corners), powerup-zero-pex (8
corners incl. the three 27 C corners where the 2/2 layout failed)). Jobs = $NPROC (default 3).
Time of the final suite, NPROC=2, no taskset, on the machine shared with other helpers (load
19-23 on 8 cores): 2 min 48 s wall, 3 min 48 s user CPU. Earlier versions under similar load:
1 min 19 s, 1 min 42 s, 3 min 24 s, 4 min 12 s (the spread is the load). Single-job ngspice time
per deck: pattern 1.7-2.6 s per corner, power-up 0.7-0.9 s, idd 0.5 s, disturb sweep ~3 s. The
old 100 ms-hold suite was 664 s of CI. A `taskset -c 0,1` run could not be measured honestly:
other helpers' jobs were pinned to the same two cores (21 min wall for the same suite).
Planted faults (tests/faults/latch*.fault, run by flow/faults.tcl and the faults suite; the two
together 66 s wall under that load, of which the layout base and LVS ~10 s, the rest 6 pattern runs):
- `latch_layout_missized`: XB0/XMN1 (nfet 0.42/2, device 5 left to right of the flat layout, `.` =
  the top cell) redrawn W 0.84 in the layout only -> LVS "Property errors" (netgen: w 0.84 vs 0.42,
  B0/MN1). Caught.
- `latch_sch_nofb`: `delete {XM[NP]3} latch_bit` -> latch_pattern FAIL at tt_27_1v80 (660),
  ss_m40_1v62 (440), ff_85_1v62 (880). Caught.
