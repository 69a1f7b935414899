* Demo device under test: one subthreshold nfet_01v8.
.subckt demo_nsub d g s
XM1 d g s s sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
.ends
