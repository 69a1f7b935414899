* A netlist whose subckt has no .ends (tests/suites/flow_harness.tcl, case noideal_unparsable_is_error).
.subckt blk A B
XM1 A B B B sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
