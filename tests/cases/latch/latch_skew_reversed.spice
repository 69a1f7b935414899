* TEST CASE, not a design: blocks/latch/latch.spice with its power-up skew capacitors swapped
* (X to VDD, QBI to VSS). tests/suites/latch.tcl runs blocks/latch/bench_powerup.spice on it and requires
* wrong outputs: the power-up bench must be able to fail.
* 5-bit static trim latch bank (blocks/latch/README.md). Hand schematic, drawn by us.
* WE high: transparent (storage node X follows D through a transmission gate, the feedback
* inverter is disabled); WE low: holds (clocked feedback inverter closes the loop, gate off).
* Outputs Q = D as written, QB = complement, both buffered.
* Power-up: deliberately skewed loop (forward inverter pull-up strong, feedback inverter
* pull-up weak), so a latch powers up holding 0 (Q=0, QB=1) while WE is low.
* nfet_01v8 / pfet_01v8 only, every L >= 0.6 um (hand analysis: L >= 0.5 um on digital devices).
* Bodies: nfet on VSS, pfet on VDD.

.subckt latch_bit D X QBI Q QB WEI WEB VDD VSS
* forward inverter I1: X -> QBI  (strong pull-up, weak pull-down: power-up skew)
XMP1 QBI X VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6
XMN1 QBI X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
* clocked feedback inverter I2: QBI -> X, enabled while WE low (WEI low, WEB high)
XMP2 PM WEI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6
XMP3 X QBI PM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
XMN3 X QBI NM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.6
XMN2 NM WEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.6
* write transmission gate D -> X, on while WE high
XMN4 X WEI D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.6
XMP4 X WEB D VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6
* power-up skew REVERSED (test case, tests/suites/latch.tcl powerup-bench-catches-reversed-skew): the
* same MOS capacitors as latch.spice, X to VDD (pfet) and QBI to VSS (nfet), so the bank must come up at 1
XMC1 VDD X VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=6
XMC2 VSS QBI VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=6
* output buffers: Q = not QBI, QB = not X
XMP5 Q QBI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6
XMN5 Q QBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6
XMP6 QB X VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6
XMN6 QB X VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6
.ends

.subckt latch_bank D0 D1 D2 D3 D4 WE Q0 Q1 Q2 Q3 Q4 QB0 QB1 QB2 QB3 QB4 VDD VSS
* write-enable buffer: WEB = not WE, WEI = not WEB
XMWP1 WEB WE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6
XMWN1 WEB WE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6
XMWP2 WEI WEB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.6
XMWN2 WEI WEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.6
XB0 D0 X0 QBI0 Q0 QB0 WEI WEB VDD VSS latch_bit
XB1 D1 X1 QBI1 Q1 QB1 WEI WEB VDD VSS latch_bit
XB2 D2 X2 QBI2 Q2 QB2 WEI WEB VDD VSS latch_bit
XB3 D3 X3 QBI3 Q3 QB3 WEI WEB VDD VSS latch_bit
XB4 D4 X4 QBI4 Q4 QB4 WEI WEB VDD VSS latch_bit
.ends
