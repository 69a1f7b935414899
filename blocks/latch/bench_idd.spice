* Latch bank static supply current while holding a code (spec latch_idd, tt 27 C 1.80 V).
* Three copies of the bank, each with its own supply, write 00000, 11111 and 10101 (WE pulse),
* then hold with WE low and D at the written code; the supply current is averaged over the last
* 100 us of a 1 ms hold. latch_idd = the largest of the three (nA). MEAS only at tt_27_1v80,
* DATA at every corner (tclsh flow/corners.tcl -bench blocks/latch/bench_idd.spice -set CORNERS).
* short: tt_27_1v80
* dut: blocks/latch/latch.spice
* dut_pex: build/latch/latch_bank_pex.spice
{{MODELS}}
{{DUT}}
.temp {{TEMP}}
.param vdd={{VDD}}
* gmin 1e-15 (default 1e-12): the default shunts every junction with 1 pS, which at 1.8 V adds
* ~0.06 nA of non-physical supply current to this bank (tt 27 C: 0.069 nA at 1e-12, 0.0112 at 1e-15,
* 0.0111 at 1e-16).
.option gmin=1e-15
VA va 0 {vdd}
VB vb 0 {vdd}
VC vc 0 {vdd}
VH h 0 {vdd}
VWE we 0 PWL(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
X0 0 0 0 0 0 we qa0 qa1 qa2 qa3 qa4 qba0 qba1 qba2 qba3 qba4 va 0 latch_bank
X1 h h h h h we qb0 qb1 qb2 qb3 qb4 qbb0 qbb1 qbb2 qbb3 qbb4 vb 0 latch_bank
X2 h 0 h 0 h we qc0 qc1 qc2 qc3 qc4 qbc0 qbc1 qbc2 qbc3 qbc4 vc 0 latch_bank
.control
tran 1n 1m 0 20u
meas tran ia avg i(VA) from=0.9m to=1m
meas tran ib avg i(VB) from=0.9m to=1m
meas tran ic avg i(VC) from=0.9m to=1m
let na = -ia*1e9
let nb = -ib*1e9
let nc = -ic*1e9
let imax = na
if nb > imax
  let imax = nb
end
if nc > imax
  let imax = nc
end
meas tran vq0 find v(qc0) at=0.999m
meas tran vq1 find v(qc1) at=0.999m
let chk = 0
if vq0 > 0.8*{{VDD}}
  if vq1 < 0.2*{{VDD}}
    let chk = 1
  end
end
echo DATA idd_00000_na $&na
echo DATA idd_11111_na $&nb
echo DATA idd_10101_na $&nc
echo DATA idd_code_held $&chk
echo DATA idd_max_na $&imax
strcmp ntyp {{COND}} tt_27_1v80
if $ntyp = 0
  echo MEAS latch_idd $&imax
end
.endc
.end
