* Latch bank power-up bench: the supply ramps from 0 with WE held low; every latch must come up
* holding 0 (Q < 20 % VDD, QB > 80 % VDD). Four copies: ramp 1 us and 1 ms, D tied to the
* (ramping) supply or to ground. No spec figure: DATA powerup_errors (the test requires 0).
*   tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set short   (DATA-only corners are collected)
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v62 fs_85_1v62 sf_m40_1v62 fs_m40_1v62 sf_85_1v62
* dut: blocks/latch/latch.spice
* dut_pex: build/latch/latch_bank_pex.spice
{{MODELS}}
{{DUT}}
.temp {{TEMP}}
.param vdd={{VDD}}
VF vf 0 PWL(0 0 1u {vdd})
VS vs 0 PWL(0 0 1m {vdd})
Xfh vf vf vf vf vf 0 qfh0 qfh1 qfh2 qfh3 qfh4 qbfh0 qbfh1 qbfh2 qbfh3 qbfh4 vf 0 latch_bank
Xfl 0 0 0 0 0 0 qfl0 qfl1 qfl2 qfl3 qfl4 qbfl0 qbfl1 qbfl2 qbfl3 qbfl4 vf 0 latch_bank
Xsh vs vs vs vs vs 0 qsh0 qsh1 qsh2 qsh3 qsh4 qbsh0 qbsh1 qbsh2 qbsh3 qbsh4 vs 0 latch_bank
Xsl 0 0 0 0 0 0 qsl0 qsl1 qsl2 qsl3 qsl4 qbsl0 qbsl1 qbsl2 qbsl3 qbsl4 vs 0 latch_bank
.control
tran 10n 1.2m 0 5u
let nerr = 0
let vd = {{VDD}}
meas tran vq find v(qfh0) at=1.19m
meas tran vqb find v(qbfh0) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfh1) at=1.19m
meas tran vqb find v(qbfh1) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfh2) at=1.19m
meas tran vqb find v(qbfh2) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfh3) at=1.19m
meas tran vqb find v(qbfh3) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfh4) at=1.19m
meas tran vqb find v(qbfh4) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfl0) at=1.19m
meas tran vqb find v(qbfl0) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfl1) at=1.19m
meas tran vqb find v(qbfl1) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfl2) at=1.19m
meas tran vqb find v(qbfl2) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfl3) at=1.19m
meas tran vqb find v(qbfl3) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qfl4) at=1.19m
meas tran vqb find v(qbfl4) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsh0) at=1.19m
meas tran vqb find v(qbsh0) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsh1) at=1.19m
meas tran vqb find v(qbsh1) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsh2) at=1.19m
meas tran vqb find v(qbsh2) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsh3) at=1.19m
meas tran vqb find v(qbsh3) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsh4) at=1.19m
meas tran vqb find v(qbsh4) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsl0) at=1.19m
meas tran vqb find v(qbsl0) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsl1) at=1.19m
meas tran vqb find v(qbsl1) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsl2) at=1.19m
meas tran vqb find v(qbsl2) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsl3) at=1.19m
meas tran vqb find v(qbsl3) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
meas tran vq find v(qsl4) at=1.19m
meas tran vqb find v(qbsl4) at=1.19m
if vq > 0.2*vd
  let nerr = nerr + 1
end
if vqb < 0.8*vd
  let nerr = nerr + 1
end
echo DATA powerup_errors $&nerr
.endc
.end
