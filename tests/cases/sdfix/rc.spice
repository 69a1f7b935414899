* flat R+C test netlist
.subckt t_rcflat a s x2 VSS
X0 x2.t1 a.t2 s.t3 VSS.t1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=1.16 ps=9.16 w=4 l=16
X2 s.t1 s.t2 s.t4 VSS.t2 sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=0 ps=0 w=4 l=16
R0 s.t1 s.t4 0.5
.ends
