* Latch bank disturb margin (blocks/latch/README.md, "Disturb"): how far beyond the rail D may sit
* during a 100 us hold before a stored bit flips. Code 10101 written (WE pulse 100 ns), then D is
* complemented and driven dv beyond the rail opposite each stored bit (VSS-dv for a 1, VDD+dv for
* a 0), as in bench_pattern.spice. dv swept 0..0.80 V in 0.05 V steps (alterparam + reset),
* DATA errors_at_dv_K = errors at dv = 0.05*K V;
* DATA disturb_ok_v = the largest dv of the sweep with all 10 outputs within 20 % of their rails
* at the end of the hold (every dv up to it passing), DATA disturb_fail_v = the first failing dv
* (0 when none fails). bench_pattern uses dv = 0.45 V.
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v62 fs_85_1v62 sf_85_1v62
* dut: blocks/latch/latch.spice
* dut_pex: build/latch/latch_bank_pex.spice
{{MODELS}}
{{DUT}}
.temp {{TEMP}}
.param vdd={{VDD}} dv=0.3
VDD vdd 0 {vdd}
VWE we 0 PWL(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
* stored 1 on bits 0 2 4: D high while written, then -dv; stored 0 on bits 1 3: then vdd+dv
VD0 d0 0 PWL(0 0 2n 0 3n {vdd} 170n {vdd} 171n {-dv})
VD1 d1 0 PWL(0 0 170n 0 171n {vdd+dv})
VD2 d2 0 PWL(0 0 2n 0 3n {vdd} 170n {vdd} 171n {-dv})
VD3 d3 0 PWL(0 0 170n 0 171n {vdd+dv})
VD4 d4 0 PWL(0 0 2n 0 3n {vdd} 170n {vdd} 171n {-dv})
X1 d0 d1 d2 d3 d4 we q0 q1 q2 q3 q4 qb0 qb1 qb2 qb3 qb4 vdd 0 latch_bank
.control
let vd = {{VDD}}
let okv = 0
let failv = 0
let k = 0
while k < 17
  let dvk = 0.05*k
  alterparam dv = $&dvk
  reset
  tran 1n 100u 0 2u
  let e = 0
  let b = 0
  while b < 5
    let bb = b
    meas tran vq find v(q$&bb) at=99u
    meas tran vqb find v(qb$&bb) at=99u
    let one = 1 - (b - 2*floor(b/2))
    if one > 0.5
      if vq < 0.8*vd
        let e = e + 1
      end
      if vqb > 0.2*vd
        let e = e + 1
      end
    else
      if vq > 0.2*vd
        let e = e + 1
      end
      if vqb < 0.8*vd
        let e = e + 1
      end
    end
    let b = b + 1
  end
  echo DATA errors_at_dv_$&k $&e
  if e > 0
    if failv = 0
      let failv = dvk
    end
  else
    if failv = 0
      let okv = dvk
    end
  end
  destroy all
  let k = k + 1
end
echo DATA disturb_ok_v $&okv
echo DATA disturb_fail_v $&failv
.endc
.end
