* Latch bank power-up bench (written by blocks/latch/gen_bench_powerup.tcl): the supply ramps from 0
* with WE held low; every latch must come up holding 0 (Q < 20 % VDD, QB > 80 % VDD). 6 banks:
* ramps 1 us (f), 1 ms (s), 10 ms (v), each with D tied to the ramping supply (h) or to ground (l).
* Each ramp is 100 PWL segments (a breakpoint every 1 % of the ramp: the step never crosses
* the supply at which the latch decides). No spec figure: DATA powerup_errors (the tests require 0) of
* 60 outputs, and DATA powerup_err_<ramp><h|l> per bank.
*   tclsh flow/corners.tcl -bench blocks/latch/bench_powerup.spice -set short   (DATA-only corners are collected)
* short: tt_27_1v80 ss_m40_1v62 ff_85_1v62 fs_85_1v62 sf_m40_1v62 fs_m40_1v62 sf_85_1v62
* dut: blocks/latch/latch.spice
* dut_pex: build/latch/latch_bank_pex.spice
{{MODELS}}
{{DUT}}
.temp {{TEMP}}
.param vdd={{VDD}}
Vf vf 0 PWL( 0 0 1e-08 {vdd*1/100} 2e-08 {vdd*2/100} 3e-08 {vdd*3/100} 4e-08 {vdd*4/100} 5e-08 {vdd*5/100} 6e-08 {vdd*6/100} 7e-08 {vdd*7/100}
+ 8e-08 {vdd*8/100} 9e-08 {vdd*9/100} 1e-07 {vdd*10/100} 1.1e-07 {vdd*11/100} 1.2e-07 {vdd*12/100} 1.3e-07 {vdd*13/100} 1.4e-07 {vdd*14/100} 1.5e-07 {vdd*15/100}
+ 1.6e-07 {vdd*16/100} 1.7e-07 {vdd*17/100} 1.8e-07 {vdd*18/100} 1.9e-07 {vdd*19/100} 2e-07 {vdd*20/100} 2.1e-07 {vdd*21/100} 2.2e-07 {vdd*22/100} 2.3e-07 {vdd*23/100}
+ 2.4e-07 {vdd*24/100} 2.5e-07 {vdd*25/100} 2.6e-07 {vdd*26/100} 2.7e-07 {vdd*27/100} 2.8e-07 {vdd*28/100} 2.9e-07 {vdd*29/100} 3e-07 {vdd*30/100} 3.1e-07 {vdd*31/100}
+ 3.2e-07 {vdd*32/100} 3.3e-07 {vdd*33/100} 3.4e-07 {vdd*34/100} 3.5e-07 {vdd*35/100} 3.6e-07 {vdd*36/100} 3.7e-07 {vdd*37/100} 3.8e-07 {vdd*38/100} 3.9e-07 {vdd*39/100}
+ 4e-07 {vdd*40/100} 4.1e-07 {vdd*41/100} 4.2e-07 {vdd*42/100} 4.3e-07 {vdd*43/100} 4.4e-07 {vdd*44/100} 4.5e-07 {vdd*45/100} 4.6e-07 {vdd*46/100} 4.7e-07 {vdd*47/100}
+ 4.8e-07 {vdd*48/100} 4.9e-07 {vdd*49/100} 5e-07 {vdd*50/100} 5.1e-07 {vdd*51/100} 5.2e-07 {vdd*52/100} 5.3e-07 {vdd*53/100} 5.4e-07 {vdd*54/100} 5.5e-07 {vdd*55/100}
+ 5.6e-07 {vdd*56/100} 5.7e-07 {vdd*57/100} 5.8e-07 {vdd*58/100} 5.9e-07 {vdd*59/100} 6e-07 {vdd*60/100} 6.1e-07 {vdd*61/100} 6.2e-07 {vdd*62/100} 6.3e-07 {vdd*63/100}
+ 6.4e-07 {vdd*64/100} 6.5e-07 {vdd*65/100} 6.6e-07 {vdd*66/100} 6.7e-07 {vdd*67/100} 6.8e-07 {vdd*68/100} 6.9e-07 {vdd*69/100} 7e-07 {vdd*70/100} 7.1e-07 {vdd*71/100}
+ 7.2e-07 {vdd*72/100} 7.3e-07 {vdd*73/100} 7.4e-07 {vdd*74/100} 7.5e-07 {vdd*75/100} 7.6e-07 {vdd*76/100} 7.7e-07 {vdd*77/100} 7.8e-07 {vdd*78/100} 7.9e-07 {vdd*79/100}
+ 8e-07 {vdd*80/100} 8.1e-07 {vdd*81/100} 8.2e-07 {vdd*82/100} 8.3e-07 {vdd*83/100} 8.4e-07 {vdd*84/100} 8.5e-07 {vdd*85/100} 8.6e-07 {vdd*86/100} 8.7e-07 {vdd*87/100}
+ 8.8e-07 {vdd*88/100} 8.9e-07 {vdd*89/100} 9e-07 {vdd*90/100} 9.1e-07 {vdd*91/100} 9.2e-07 {vdd*92/100} 9.3e-07 {vdd*93/100} 9.4e-07 {vdd*94/100} 9.5e-07 {vdd*95/100}
+ 9.6e-07 {vdd*96/100} 9.7e-07 {vdd*97/100} 9.8e-07 {vdd*98/100} 9.9e-07 {vdd*99/100} 1e-06 {vdd*100/100} )
Xfh vf vf vf vf vf 0 qfh0 qfh1 qfh2 qfh3 qfh4 qbfh0 qbfh1 qbfh2 qbfh3 qbfh4 vf 0 latch_bank
Xfl 0 0 0 0 0 0 qfl0 qfl1 qfl2 qfl3 qfl4 qbfl0 qbfl1 qbfl2 qbfl3 qbfl4 vf 0 latch_bank
Vs vs 0 PWL( 0 0 1e-05 {vdd*1/100} 2e-05 {vdd*2/100} 3e-05 {vdd*3/100} 4e-05 {vdd*4/100} 5e-05 {vdd*5/100} 6e-05 {vdd*6/100} 7e-05 {vdd*7/100}
+ 8e-05 {vdd*8/100} 9e-05 {vdd*9/100} 0.0001 {vdd*10/100} 0.00011 {vdd*11/100} 0.00012 {vdd*12/100} 0.00013 {vdd*13/100} 0.00014 {vdd*14/100} 0.00015 {vdd*15/100}
+ 0.00016 {vdd*16/100} 0.00017 {vdd*17/100} 0.00018 {vdd*18/100} 0.00019 {vdd*19/100} 0.0002 {vdd*20/100} 0.00021 {vdd*21/100} 0.00022 {vdd*22/100} 0.00023 {vdd*23/100}
+ 0.00024 {vdd*24/100} 0.00025 {vdd*25/100} 0.00026 {vdd*26/100} 0.00027 {vdd*27/100} 0.00028 {vdd*28/100} 0.00029 {vdd*29/100} 0.0003 {vdd*30/100} 0.00031 {vdd*31/100}
+ 0.00032 {vdd*32/100} 0.00033 {vdd*33/100} 0.00034 {vdd*34/100} 0.00035 {vdd*35/100} 0.00036 {vdd*36/100} 0.00037 {vdd*37/100} 0.00038 {vdd*38/100} 0.00039 {vdd*39/100}
+ 0.0004 {vdd*40/100} 0.00041 {vdd*41/100} 0.00042 {vdd*42/100} 0.00043 {vdd*43/100} 0.00044 {vdd*44/100} 0.00045 {vdd*45/100} 0.00046 {vdd*46/100} 0.00047 {vdd*47/100}
+ 0.00048 {vdd*48/100} 0.00049 {vdd*49/100} 0.0005 {vdd*50/100} 0.00051 {vdd*51/100} 0.00052 {vdd*52/100} 0.00053 {vdd*53/100} 0.00054 {vdd*54/100} 0.00055 {vdd*55/100}
+ 0.00056 {vdd*56/100} 0.00057 {vdd*57/100} 0.00058 {vdd*58/100} 0.00059 {vdd*59/100} 0.0006 {vdd*60/100} 0.00061 {vdd*61/100} 0.00062 {vdd*62/100} 0.00063 {vdd*63/100}
+ 0.00064 {vdd*64/100} 0.00065 {vdd*65/100} 0.00066 {vdd*66/100} 0.00067 {vdd*67/100} 0.00068 {vdd*68/100} 0.00069 {vdd*69/100} 0.0007 {vdd*70/100} 0.00071 {vdd*71/100}
+ 0.00072 {vdd*72/100} 0.00073 {vdd*73/100} 0.00074 {vdd*74/100} 0.00075 {vdd*75/100} 0.00076 {vdd*76/100} 0.00077 {vdd*77/100} 0.00078 {vdd*78/100} 0.00079 {vdd*79/100}
+ 0.0008 {vdd*80/100} 0.00081 {vdd*81/100} 0.00082 {vdd*82/100} 0.00083 {vdd*83/100} 0.00084 {vdd*84/100} 0.00085 {vdd*85/100} 0.00086 {vdd*86/100} 0.00087 {vdd*87/100}
+ 0.00088 {vdd*88/100} 0.00089 {vdd*89/100} 0.0009 {vdd*90/100} 0.00091 {vdd*91/100} 0.00092 {vdd*92/100} 0.00093 {vdd*93/100} 0.00094 {vdd*94/100} 0.00095 {vdd*95/100}
+ 0.00096 {vdd*96/100} 0.00097 {vdd*97/100} 0.00098 {vdd*98/100} 0.00099 {vdd*99/100} 0.001 {vdd*100/100} )
Xsh vs vs vs vs vs 0 qsh0 qsh1 qsh2 qsh3 qsh4 qbsh0 qbsh1 qbsh2 qbsh3 qbsh4 vs 0 latch_bank
Xsl 0 0 0 0 0 0 qsl0 qsl1 qsl2 qsl3 qsl4 qbsl0 qbsl1 qbsl2 qbsl3 qbsl4 vs 0 latch_bank
Vv vv 0 PWL( 0 0 0.0001 {vdd*1/100} 0.0002 {vdd*2/100} 0.0003 {vdd*3/100} 0.0004 {vdd*4/100} 0.0005 {vdd*5/100} 0.0006 {vdd*6/100} 0.0007 {vdd*7/100}
+ 0.0008 {vdd*8/100} 0.0009 {vdd*9/100} 0.001 {vdd*10/100} 0.0011 {vdd*11/100} 0.0012 {vdd*12/100} 0.0013 {vdd*13/100} 0.0014 {vdd*14/100} 0.0015 {vdd*15/100}
+ 0.0016 {vdd*16/100} 0.0017 {vdd*17/100} 0.0018 {vdd*18/100} 0.0019 {vdd*19/100} 0.002 {vdd*20/100} 0.0021 {vdd*21/100} 0.0022 {vdd*22/100} 0.0023 {vdd*23/100}
+ 0.0024 {vdd*24/100} 0.0025 {vdd*25/100} 0.0026 {vdd*26/100} 0.0027 {vdd*27/100} 0.0028 {vdd*28/100} 0.0029 {vdd*29/100} 0.003 {vdd*30/100} 0.0031 {vdd*31/100}
+ 0.0032 {vdd*32/100} 0.0033 {vdd*33/100} 0.0034 {vdd*34/100} 0.0035 {vdd*35/100} 0.0036 {vdd*36/100} 0.0037 {vdd*37/100} 0.0038 {vdd*38/100} 0.0039 {vdd*39/100}
+ 0.004 {vdd*40/100} 0.0041 {vdd*41/100} 0.0042 {vdd*42/100} 0.0043 {vdd*43/100} 0.0044 {vdd*44/100} 0.0045 {vdd*45/100} 0.0046 {vdd*46/100} 0.0047 {vdd*47/100}
+ 0.0048 {vdd*48/100} 0.0049 {vdd*49/100} 0.005 {vdd*50/100} 0.0051 {vdd*51/100} 0.0052 {vdd*52/100} 0.0053 {vdd*53/100} 0.0054 {vdd*54/100} 0.0055 {vdd*55/100}
+ 0.0056 {vdd*56/100} 0.0057 {vdd*57/100} 0.0058 {vdd*58/100} 0.0059 {vdd*59/100} 0.006 {vdd*60/100} 0.0061 {vdd*61/100} 0.0062 {vdd*62/100} 0.0063 {vdd*63/100}
+ 0.0064 {vdd*64/100} 0.0065 {vdd*65/100} 0.0066 {vdd*66/100} 0.0067 {vdd*67/100} 0.0068 {vdd*68/100} 0.0069 {vdd*69/100} 0.007 {vdd*70/100} 0.0071 {vdd*71/100}
+ 0.0072 {vdd*72/100} 0.0073 {vdd*73/100} 0.0074 {vdd*74/100} 0.0075 {vdd*75/100} 0.0076 {vdd*76/100} 0.0077 {vdd*77/100} 0.0078 {vdd*78/100} 0.0079 {vdd*79/100}
+ 0.008 {vdd*80/100} 0.0081 {vdd*81/100} 0.0082 {vdd*82/100} 0.0083 {vdd*83/100} 0.0084 {vdd*84/100} 0.0085 {vdd*85/100} 0.0086 {vdd*86/100} 0.0087 {vdd*87/100}
+ 0.0088 {vdd*88/100} 0.0089 {vdd*89/100} 0.009 {vdd*90/100} 0.0091 {vdd*91/100} 0.0092 {vdd*92/100} 0.0093 {vdd*93/100} 0.0094 {vdd*94/100} 0.0095 {vdd*95/100}
+ 0.0096 {vdd*96/100} 0.0097 {vdd*97/100} 0.0098 {vdd*98/100} 0.0099 {vdd*99/100} 0.01 {vdd*100/100} )
Xvh vv vv vv vv vv 0 qvh0 qvh1 qvh2 qvh3 qvh4 qbvh0 qbvh1 qbvh2 qbvh3 qbvh4 vv 0 latch_bank
Xvl 0 0 0 0 0 0 qvl0 qvl1 qvl2 qvl3 qvl4 qbvl0 qbvl1 qbvl2 qbvl3 qbvl4 vv 0 latch_bank
.control
tran 10n 0.012 0 0.001
let vd = {{VDD}}
let nerr = 0
let e = 0
meas tran vq find v(qfh0) at=0.0119
meas tran vqb find v(qbfh0) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfh1) at=0.0119
meas tran vqb find v(qbfh1) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfh2) at=0.0119
meas tran vqb find v(qbfh2) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfh3) at=0.0119
meas tran vqb find v(qbfh3) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfh4) at=0.0119
meas tran vqb find v(qbfh4) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
let nerr = nerr + e
echo DATA powerup_err_fh $&e
let e = 0
meas tran vq find v(qfl0) at=0.0119
meas tran vqb find v(qbfl0) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfl1) at=0.0119
meas tran vqb find v(qbfl1) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfl2) at=0.0119
meas tran vqb find v(qbfl2) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfl3) at=0.0119
meas tran vqb find v(qbfl3) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qfl4) at=0.0119
meas tran vqb find v(qbfl4) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
let nerr = nerr + e
echo DATA powerup_err_fl $&e
let e = 0
meas tran vq find v(qsh0) at=0.0119
meas tran vqb find v(qbsh0) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsh1) at=0.0119
meas tran vqb find v(qbsh1) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsh2) at=0.0119
meas tran vqb find v(qbsh2) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsh3) at=0.0119
meas tran vqb find v(qbsh3) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsh4) at=0.0119
meas tran vqb find v(qbsh4) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
let nerr = nerr + e
echo DATA powerup_err_sh $&e
let e = 0
meas tran vq find v(qsl0) at=0.0119
meas tran vqb find v(qbsl0) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsl1) at=0.0119
meas tran vqb find v(qbsl1) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsl2) at=0.0119
meas tran vqb find v(qbsl2) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsl3) at=0.0119
meas tran vqb find v(qbsl3) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qsl4) at=0.0119
meas tran vqb find v(qbsl4) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
let nerr = nerr + e
echo DATA powerup_err_sl $&e
let e = 0
meas tran vq find v(qvh0) at=0.0119
meas tran vqb find v(qbvh0) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvh1) at=0.0119
meas tran vqb find v(qbvh1) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvh2) at=0.0119
meas tran vqb find v(qbvh2) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvh3) at=0.0119
meas tran vqb find v(qbvh3) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvh4) at=0.0119
meas tran vqb find v(qbvh4) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
let nerr = nerr + e
echo DATA powerup_err_vh $&e
let e = 0
meas tran vq find v(qvl0) at=0.0119
meas tran vqb find v(qbvl0) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvl1) at=0.0119
meas tran vqb find v(qbvl1) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvl2) at=0.0119
meas tran vqb find v(qbvl2) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvl3) at=0.0119
meas tran vqb find v(qbvl3) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
meas tran vq find v(qvl4) at=0.0119
meas tran vqb find v(qbvl4) at=0.0119
if vq > 0.2*vd
  let e = e + 1
end
if vqb < 0.8*vd
  let e = e + 1
end
let nerr = nerr + e
echo DATA powerup_err_vl $&e
echo DATA powerup_errors $&nerr
.endc
.end
