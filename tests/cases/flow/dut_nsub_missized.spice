* The demo device mis-sized (L 4 -> 0.15 um): the spec checker must flag demo_isub.
.subckt demo_nsub d g s
XM1 d g s s sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
.ends
