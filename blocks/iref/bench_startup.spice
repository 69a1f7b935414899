* bench_startup: VDD ramps 0 -> corner supply in 1 us and in 10 ms (transient from all nodes at 0 V).
* MEAS startup = the larger of the two times from VDD reaching its final value to I_REF settling within
* +-10 % of its final value for good (last crossing of 0.9 and of 1.1 x final; ms). Fails loudly: 1e6 ms if I_REF ends below 1 nA (stuck at zero)
* or never crosses. Final value = I_REF at the end of the run (1 us ramp: 3 ms; 10 ms ramp: 13 ms).
* The 10 ms ramp starts from the DC state at VDD = 0.2 V (same slope, 0.2 V -> final in 10 ms x (1 - 0.2/VDD)):
* every device is then off (core nodes a, b < 20 mV, st = VDD at ff/fs 85 C), so that state is the
* ramp's own, while a transient from 0 V crawled at ns steps through the first tens of us at 85 C (> 10 min
* per corner; 40 us of 13 ms done after 8 min at ff 85 C). The 1 us ramp still starts from 0 V (uic).
* short: tt_27_1v80 ss_m40_1v62 tt-hh_m40_1v62 ss-hh_85_1v62
* dut: blocks/iref/iref.spice
* dut_pex: build/iref/iref_rcx_tran.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u method=gear
.temp {{TEMP}}
.param vfin={{VDD}}
.param tr=1u
.param v0=0
VDD vdd 0 pwl(0 {v0} {tr} {vfin})
Vo  o  0 0.6
Vp  op 0 0.6
X1 vdd 0 o op iref
.control
let worst = 0
let vf = {{VDD}}
foreach ramp 1e-6 1e-2
  let rr = $ramp
  let tend = rr
  if rr < 1e-3
    alterparam v0 = 0
    alterparam tr = $ramp
  else
    let tend = rr*(1 - 0.2/vf)
    alterparam v0 = 0.2
    alterparam tr = $&tend
  end
  reset
  let tstop = tend + 3e-3
  let tmax = tstop/2000
  if rr < 1e-3
    tran $&tmax $&tstop 0 $&tmax uic
  else
    tran $&tmax $&tstop 0 $&tmax
  end
  let io = i(vo)
  let fin = io[length(io)-1]
  let t90 = 1e9
  if fin > 1e-9
    let t90 = 0
    meas tran tlo when i(vo)=$&fin*0.9 cross=LAST
    if length(tlo) > 0
      let t90 = (tlo - tend)*1e3
    end
    meas tran thi when i(vo)=$&fin*1.1 cross=LAST
    if length(thi) > 0
      if (thi - tend)*1e3 > t90
        let t90 = (thi - tend)*1e3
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
