* Datasheet figure bench: start-up waveform, VDD ramp 0 -> corner supply in 1 us, transient from all
* nodes at 0 V (as blocks/iref/bench_startup.spice, 1 us ramp only), 1 ms shown.
* Writes startup.txt (columns: t/s VDD/V I_REF/nA) into its run directory; DATA ifinal (nA).
* short: tt_27_1v80 ss_m40_1v62
* dut: blocks/iref/iref.spice
* dut_pex: build/iref/iref_rcx.spice
{{MODELS}}
{{DUT}}
.option scale=1.0u method=gear
.temp {{TEMP}}
.param vfin={{VDD}}
VDD vdd 0 pwl(0 0 1u {vfin})
Vo  o  0 0.6
Vp  op 0 0.6
X1 vdd 0 o op iref
.control
tran 0.5u 1m 0 0.5u uic
let inA = i(vo)*1e9
let ifin = inA[length(inA)-1]
wrdata startup.txt v(vdd) inA
echo DATA ifinal $&ifin
.endc
.end
