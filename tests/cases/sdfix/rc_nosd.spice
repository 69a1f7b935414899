* flat R+C test netlist of a four-finger nfet 1/0.15 (flat_nosd.ext): no drain = source device
.subckt t_foreign g d s VSS
X0 d.t1 g.t1 s.t1 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
X1 s.t2 g.t2 d.t2 VSS.t2 sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0 ps=0 w=1 l=0.15
X2 d.t3 g.t3 s.t3 VSS.t3 sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15
X3 s.t4 g.t4 d.t4 VSS.t4 sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15
R0 d.t1 d.t2 0.5
R1 s.t1 s.t2 0.5
.ends
