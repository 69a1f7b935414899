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
- power-up skew: MOS capacitors X->VSS (XMC1, nfet 4/6) and QBI->VDD (XMC2, pfet 4/6), weak I2 pull-up.

Truth table / timing: WE = 1: transparent, Q follows D (the feedback is off, so no write fight).
WE = 0: holds; D is ignored. D must be stable from before WE rises until after it falls (the bench
uses a 100 ns WE pulse, D set 18 ns before, changed 50 ns after WE falls; a 10 ns pulse still
writes at every LATCHSET corner on the schematic, 5 ns does not except at tt_27_1v80). Holding draws
leakage only.

## Power-up
With WE low the bank comes up holding 0 (Q = 0, QB = 1) for VDD ramps from 1 ns to 100 ms, D high or
low, at all 135 corners, on the schematic and the extracted layout (Measured). What sets the state:
- fast ramps: the MOS capacitors hold X near VSS and pull QBI up with VDD until the devices turn on;
- slow ramps: the pfets of this kit conduct only above ~0.6 V (1/0.6 at |Vgs| = 0.6 V, |Vds| = 0.4 V:
  pfet 0.7 pA at ss -40 C to 16 nA at ff 85 C, nfet 37 nA to 1.3 uA), so every node sits near 0
  until then and the latch decides when the pfets turn on, with WEB still low (the write gate open to
  D) and D leaking into X when it is high. The decision then rests on the capacitor currents C dV/dt
  against that leakage: 4/2 capacitors were enough for 1 ms but not for 10 ms (D high, extracted
  layout, sf 85 C); 4/6 pass at 100 ms.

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
- `bench_disturb.spice`: the margin of that disturb. Code 10101 written, D complemented and driven
  dv beyond the rail, 100 us hold, dv swept 0..0.8 V in 0.05 V steps; DATA disturb_ok_v (largest
  passing dv) and disturb_fail_v (first failing dv).
- `bench_idd.spice`: three banks holding 00000 / 11111 / 10101, supply current averaged over
  0.9-1 ms, `.option gmin=1e-15`; MEAS latch_idd (max, nA) at tt_27_1v80 only (the row is defined
  there; other corners print DATA, which flow/corners.tcl collects into the .data.tsv).
- `bench_powerup.spice` (written by `gen_bench_powerup.tcl ?RAMP_S ...?`, now 1 us, 1 ms, 10 ms): one
  bank per ramp with D tied to the ramping VDD and one with D at 0, WE low (6 banks, 60 outputs); each
  ramp is 100 PWL segments, so ngspice has a breakpoint every 1 % of the ramp and never steps across
  the supply at which the latch decides (400 segments give the same result). DATA powerup_errors and
  powerup_err_<ramp><h|l> per bank.

## Disturb: why a static latch must pass and a dynamic one cannot
A dynamic latch (feedback broken, `tests/cases/latch/latch_nofb.spice`: XMP3/XMN3 removed) keeps its
bit only as charge on X (tens of fF with X low, ~0.2 pF with X high, the 4/6 MOS capacitor in
inversion). The only thing that disturbs X while WE is low is leakage, mainly through the off write
gate XMN4/XMP4 whose far side is D. With D at the rails that leakage is pA (a 100 ms hold per write
would be needed to see it). Driving D dv beyond the rail opposite the stored bit gives the off gate
device a gate-source voltage of dv in the conducting direction (XMN4: gate WEI = 0, source D = -dv;
XMP4: gate WEB = VDD, source D = VDD + dv), so its current grows roughly by exp(dv / (n kT/q))
(n ~ 1.5: ~2e4 at 85 C, 1e5 at 27 C, 3e6 at -40 C for 0.45 V). A floating X then moves by volts
within the hold: 221 nA (tt 27 C) on 0.2 pF is ~1 V/us.
A static latch holds X through the clocked feedback inverter I2, which is on with the full supply
on its gates and sources a restoring current that a leak must exceed to move X. DC operating point,
1.62 V, devices alone, X held 0.3 V from its rail, dv = 0.45 V, `.option gmin=1e-15`:

| corner | I2 pull-up leg (XMP2 1/0.6 + XMP3 0.42/2) | XMN4 leak (D = -0.45 V, X at VDD) | I2 pull-down leg | XMP4 leak (D = VDD + 0.45 V, X at 0) |
|---|---|---|---|---|
| ss -40 C | 1.81 uA | 32 nA | 51.8 uA | 0.0007 nA |
| fs -40 C | 2.99 uA | 25 nA | 50.9 uA | 0.055 nA |
| tt 27 C | 2.26 uA | 221 nA | 44.3 uA | 0.50 nA |
| ff 85 C | 2.79 uA | 735 nA | 41.2 uA | 17.7 nA |
| fs 85 C | 2.88 uA | 228 nA | 29.6 uA | 24.7 nA |
| sf 85 C | 1.65 uA | 853 nA | 42.0 uA | 1.5 nA |

So at 0.45 V the restoring current exceeds the disturb by 1.9x (sf 85 C, stored 1: the weak pull-up
against XMN4) to >1000x; a latch whose restoring path cannot beat a few hundred nA of off-device
leakage is not a static latch in any useful sense. The stored-1 side is the limit (XMN4 near its
threshold at 85 C), which is where the static latch fails first in the sweep. bench_disturb, 100 us
hold (static: sch over LATCHSET from `make latch`, pex the same corners, identical at every corner;
dynamic: latch_nofb, sch):

| corner | static latch holds up to / first fails at dv (sch and pex) | dynamic latch holds up to / fails at dv |
|---|---|---|
| tt_m40_1v62 | 0.55 / 0.60 | 0.35 / 0.40 |
| ss_m40_1v62 | 0.55 / 0.60 | 0.35 / 0.40 |
| ff_m40_1v62 | 0.55 / 0.60 | 0.30 / 0.35 |
| sf_m40_1v62 | 0.50 / 0.55 | 0.30 / 0.35 |
| fs_m40_1v62 | 0.60 / 0.65 | 0.35 / 0.40 |
| tt_85_1v62 | 0.55 / 0.60 | 0.20 / 0.25 |
| ss_85_1v62 | 0.55 / 0.60 | 0.25 / 0.30 |
| ff_85_1v62 | 0.55 / 0.60 | 0.20 / 0.25 |
| sf_85_1v62 | 0.50 / 0.55 | 0.20 / 0.25 |
| fs_85_1v62 | 0.60 / 0.65 | 0.25 / 0.30 |
| tt_27_1v80 | 0.60 / 0.65 | 0.25 / 0.30 |

The bench uses 0.45 V: 0.05 V inside the static latch's worst hold limit (sf at -40 and 85 C, first
failure at 0.55 V) and 0.05 V above the dynamic latch's worst failure point (tt/ss/fs -40 C, 0.40 V).
The suite case `disturb-margin` re-measures both ends (static at tt_27, ff_85, sf_85; dynamic at
tt_27, fs_m40) and fails if the bench's dv leaves that window. The detection does not rest on the
simulator's gmin: with `.option gmin=1e-15` the dynamic latch still gave 440-880 errors and the
static one 0 (measured on the 2/2 netlist, combined library), but the pattern bench then takes
~25 s per corner instead of ~2 s, so it keeps the default gmin.

## Measured (ngspice 45, libs.tech/ngspice, the sign-off library; netlist with 4/6 skew capacitors)
latch_pattern, 0.45 V disturb, 100 us hold (`make latch`, recorded in spec/measured.tsv):

| netlist | corners | errors |
|---|---|---|
| latch.spice (sch) | LATCHSET (tt ss ff sf fs at -40 and 85 C, 1.62 V) + tt_27_1v80 | 0 at every corner |
| extracted layout (pex, C-only) | same 11 corners | 0 at every corner |
| latch_nofb.spice (feedback removed) | the five -40 C corners, tt_27_1v80 | 440 each |
| latch_nofb.spice | tt/ss/sf 85 C / ff/fs 85 C | 660 / 880 |

(880 = 44 writes x 2 reads x 5 bits x Q/QB; 440 = one direction of the bit lost.)

latch_idd and holding current (nA, 00000 / 11111 / 10101, gmin 1e-15; DATA except tt_27_1v80; sch
from `make latch` at tt_27_1v80, the rest and pex by `bench_idd.spice -set ...`, pex not in CI):

| corner | sch | pex |
|---|---|---|
| tt_27_1v80 (**latch_idd**, limit 0.5) | 0.0112 / 0.0053 / 0.0076 -> **0.0112** | 0.0092 / 0.0054 / 0.0069 -> **0.0092** |
| tt_m40_1v62 | 0.0047 / 0.0030 / 0.0040 | 0.0006 / -0.0016 / -0.0004 |
| ss_m40_1v62 | 0.0029 / 0.0021 / 0.0024 | 0.0036 / 0.0042 / 0.0040 |
| ff_m40_1v62 | 0.0027 / 0.0017 / 0.0020 | 0.0016 / -0.0000 / 0.0001 |
| sf_m40_1v62 | -0.0010 / -0.0012 / -0.0015 | 0.0005 / -0.0034 / -0.0020 |
| fs_m40_1v62 | 0.0057 / 0.0029 / 0.0041 | 0.0052 / 0.0036 / 0.0034 |
| tt_85_1v62 | 0.0222 / 0.0232 / 0.0229 | 0.0341 / 0.0346 / 0.0344 |
| ss_85_1v62 | 0.0076 / 0.0101 / 0.0091 | 0.0218 / 0.0225 / 0.0222 |
| ff_85_1v62 | 0.0619 / 0.0517 / 0.0559 | 0.0718 / 0.0622 / 0.0660 |
| sf_85_1v62 | 0.0979 / 0.0749 / 0.0842 | 0.1081 / 0.0854 / 0.0945 |
| fs_85_1v62 | 0.0096 / 0.0086 / 0.0092 | 0.0203 / 0.0216 / 0.0212 |
| tt_85_1v80 | 0.0299 / 0.0271 / 0.0284 | 0.0408 / 0.0382 / 0.0393 |
| ff_85_1v98 | 0.1010 / 0.0716 / 0.0832 | 0.1106 / 0.0824 / 0.0937 |
| fs_85_1v98 | 0.0481 / 0.0301 / 0.0372 | 0.0580 / 0.0410 / 0.0480 |
| sf_85_1v98 | 0.1174 / 0.0854 / 0.0985 | 0.1279 / 0.0962 / 0.1089 |
| tt-ll_85_1v98 | 0.0493 / 0.0357 / 0.0410 | 0.0592 / 0.0485 / 0.0528 |

The -40 C values (a few pA, some negative) are at the resolution of the 100 us average, not
leakage. Without `.option gmin=1e-15` the bench reads 0.069 nA (00000, tt_27_1v80 sch) instead of
0.0112: the default gmin (1 pS per junction), not the circuit. idd_code_held = 1 at every corner
above, both views.

Power-up (bench_powerup: ramps 1 us, 1 ms, 10 ms, D high and low, DATA powerup_errors of 60 outputs):

| netlist | corners | wrong outputs |
|---|---|---|
| 4/6, sch | full set (135) | 0 at every corner |
| 4/6, pex | full set (135) | 0 at every corner |
| 4/2 (before), sch | full set | 0 |
| 4/2 (before), pex | full set | 10 (10 ms, D high) at each of the nine sf 85 C corners (sf, sf-ll, sf-hh x 1.62/1.80/1.98 V), 0 elsewhere |

Margin of the 4/6 design (each row changes one thing against the committed bench):

| change | corners | wrong outputs |
|---|---|---|
| ramp 100 ms (10x slower than the slowest bench ramp), D high and low | full set, sch and pex | 0 |
| ramp 1 ns (1000x faster than the fastest), D high and low | full set, sch and pex | 0 |
| skew capacitors 4/4 (1.5x less), the bench as committed | full set, sch and pex | 0 |
| skew capacitors 4/3 (2x less), 10 ms ramp | check set: tt ss ff sf fs at m40_1v62, 27_1v80, 85_1v98 | sch 0; pex 8 at sf_85_1v98 (10 ms, D high) |
| `.option gmin=1e-15`, ramps 10 ms and 100 ms | check set, sch and pex | 0 |
| 400 PWL segments per ramp instead of 100 | check set, pex | 0 (the 4/2 pex failures at sf 85 C repeat with 400) |

So the skew has a 1.5x capacitance margin (< 2x) at the 10 ms ramp and works from 1 ns to 100 ms
ramps. The single-segment bench used before (`tran 10n 1.2m 0 5u`) counted 4 wrong outputs on the 4/2
extracted layout at ss_m40_1v62 (1 us, D low, bits 0 and 2): one 206 ns step across the decision;
the same deck with tmax 200 ns or 10 segments gives 0. Under libs.tech/combined (4/2 netlist, that
bench) the figures were: latch_pattern 0 on both views over LATCHSET, latch_idd 0.0112 nA sch /
0.0092 nA pex, power-up 0 wrong outputs at 25 corners on both views.

## Layout
    magic -dnull -noconsole -rcfile kit/magicrc blocks/latch/layout_latch.tcl   # -> build/latch/
    LATCH_OUTDIR=DIR magic ... blocks/latch/layout_latch.tcl                      # -> DIR
    tclsh flow/signoff/signoff.tcl build/latch latch_bank -steps drc,kdrc,lvs,pex
Reads latch.spice, flattens it, one nf=1 gencell per device; pfet row on top (nwell, bk::guardring
nwell VDD), nfet row below, a metal1 track channel between (left-edge packing: 6 tracks for 38
nets), metal2 stubs from each terminal via1 to its track or to the VDD/VSS ring; bk::guardring psub
VSS around all. Pins in the schematic's port order. 121.16 x 18.05 um = 2187 um2 (the 4 um wide skew
capacitors set both row heights, their 6 um length the width; port tracks 2.5 um longer at the right
end for the top-level router; the area budget gives 1000 um2 to latch bank + decoder: over). In
bias_top the bank fits the same place: the top bounding box is unchanged (616.870 x 739.625 um).
Sign-off (latch suite): Magic drc(full) 0, KLayout sky130A_mr feol/beol/offgrid 0 items, netgen LVS
unique match (no property errors), PEX C-only 324 caps.
`LATCH_SPICE=FILE` draws another netlist (for experiments; nothing committed uses it).

## Tests and planted faults
`make test SUITES=latch` (tests/suites/latch.tcl, 16 cases: layout generate/drc/kdrc/lvs/pex,
pattern sch and pex on the short set, pattern-catches-dynamic-latch (latch_nofb at tt_27, ss_m40,
fs_m40, must be > 0), disturb-margin, idd, powerup-zero (sch, 7 corners), powerup-zero-pex (8
corners), powerup-catches-reversed-skew (`tests/cases/latch/latch_skew_reversed.spice`, the skew
capacitors swapped: every bank must come up wrong at tt_27_1v80 and ss_m40_1v62; it does, 10 of 10
outputs in each), powerup-bench-ramps (every ramp of the bench >= 100 segments, slowest >= 10 ms),
powerup-zero-pex-slow (sf_85_1v98, ff_85_1v98, sf_27_1v80)). Jobs = $NPROC (default 3).
Time: `NPROC=3 taskset -c 0-2` on the shared machine: 1 min 26 s wall, 3 min 15 s user CPU; `make
latch` (the suite, then pattern sch+pex, disturb, power-up over LATCHSET, idd) 183 s wall. Single-job
ngspice time per deck: pattern 1.7-2.6 s per corner, power-up ~5 s (sch) / ~6 s (pex), idd 0.5 s,
disturb sweep ~3 s.
Planted faults (tests/faults/latch*.fault, run by flow/faults.tcl and the faults suite; the two
together 12 s wall on 3 jobs):
- `latch_layout_missized`: XB0/XMN1 (nfet 0.42/2, device 5 left to right of the flat layout, `.` =
  the top cell) redrawn W 0.84 in the layout only -> LVS "Property errors" (netgen: w 0.84 vs 0.42,
  B0/MN1). Caught.
- `latch_sch_nofb`: `delete {XM[NP]3} latch_bit` -> latch_pattern FAIL at tt_27_1v80 (440),
  ss_m40_1v62 (440), ff_85_1v62 (880). Caught.
