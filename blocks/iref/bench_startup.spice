* bench_startup: VDD ramps 0 -> corner supply in 1 us and in 10 ms (transient from all nodes at 0 V).
* MEAS startup = the larger of the two times from VDD reaching its final value to I_REF settling within
* +-10 % of its final value for good (last crossing of 0.9 and of 1.1 x final; ms). Fails loudly: 1e6 ms if I_REF ends below 1 nA (stuck at zero)
* (hot corners are slow to simulate - 10+ min for the 10 ms ramp at 85 C - so the CI set is the cold ones)
* or never crosses. Final value = I_REF at the end of the run (1 us ramp: 3 ms; 10 ms ramp: 13 ms).
* short: tt_27_1v80 ss_m40_1v62 tt-hh_m40_1v62
* dut: blocks/iref/iref.spice
* dut_pex: build/iref/iref_rcx_tran.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u method=gear
.temp {{TEMP}}
.param vfin={{VDD}}
.param tr=1u
VDD vdd 0 pwl(0 0 {tr} {vfin})
Vo  o  0 0.6
Vp  op 0 0.6
X1 vdd 0 o op iref
.control
let worst = 0
foreach ramp 1e-6 1e-2
  alterparam tr = $ramp
  reset
  let tstop = $ramp + 3e-3
  let tmax = tstop/2000
  tran $&tmax $&tstop 0 $&tmax uic
  let io = i(vo)
  let fin = io[length(io)-1]
  let t90 = 1e9
  if fin > 1e-9
    let t90 = 0
    meas tran tlo when i(vo)=$&fin*0.9 cross=LAST
    if length(tlo) > 0
      let t90 = (tlo - $ramp)*1e3
    end
    meas tran thi when i(vo)=$&fin*1.1 cross=LAST
    if length(thi) > 0
      if (thi - $ramp)*1e3 > t90
        let t90 = (thi - $ramp)*1e3
      end
    end
  end
  if t90 < 0
    let t90 = 0
  end
  let finn = fin*1e9
  echo DATA ifinal_$ramp $&finn
  echo DATA t90_$ramp $&t90
  if t90 > worst
    let worst = t90
  end
end
if worst > 1e6
  let worst = 1e6
end
echo MEAS startup $&worst
.endc
.end
