v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -120 90 -120 90 120 -90 120 -90 -120 {}
L 4 -110 -100 -90 -100 {}
B 5 -112.5 -102.5 -107.5 -97.5 {name=D0 dir=in}
T {D0} -85 -106 0 0 0.2 0.2 {}
L 4 -110 -80 -90 -80 {}
B 5 -112.5 -82.5 -107.5 -77.5 {name=D1 dir=in}
T {D1} -85 -86 0 0 0.2 0.2 {}
L 4 -110 -60 -90 -60 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=D2 dir=in}
T {D2} -85 -66 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=D3 dir=in}
T {D3} -85 -46 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=D4 dir=in}
T {D4} -85 -26 0 0 0.2 0.2 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=WE dir=in}
T {WE} -85 -6 0 0 0.2 0.2 {}
L 4 90 -100 110 -100 {}
B 5 107.5 -102.5 112.5 -97.5 {name=Q0 dir=out}
T {Q0} 85 -106 0 1 0.2 0.2 {}
L 4 90 -80 110 -80 {}
B 5 107.5 -82.5 112.5 -77.5 {name=Q1 dir=out}
T {Q1} 85 -86 0 1 0.2 0.2 {}
L 4 90 -60 110 -60 {}
B 5 107.5 -62.5 112.5 -57.5 {name=Q2 dir=out}
T {Q2} 85 -66 0 1 0.2 0.2 {}
L 4 90 -40 110 -40 {}
B 5 107.5 -42.5 112.5 -37.5 {name=Q3 dir=out}
T {Q3} 85 -46 0 1 0.2 0.2 {}
L 4 90 -20 110 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=Q4 dir=out}
T {Q4} 85 -26 0 1 0.2 0.2 {}
L 4 90 0 110 0 {}
B 5 107.5 -2.5 112.5 2.5 {name=QB0 dir=out}
T {QB0} 85 -6 0 1 0.2 0.2 {}
L 4 90 20 110 20 {}
B 5 107.5 17.5 112.5 22.5 {name=QB1 dir=out}
T {QB1} 85 14 0 1 0.2 0.2 {}
L 4 90 40 110 40 {}
B 5 107.5 37.5 112.5 42.5 {name=QB2 dir=out}
T {QB2} 85 34 0 1 0.2 0.2 {}
L 4 90 60 110 60 {}
B 5 107.5 57.5 112.5 62.5 {name=QB3 dir=out}
T {QB3} 85 54 0 1 0.2 0.2 {}
L 4 90 80 110 80 {}
B 5 107.5 77.5 112.5 82.5 {name=QB4 dir=out}
T {QB4} 85 74 0 1 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=VDD dir=inout}
T {VDD} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=VSS dir=inout}
T {VSS} -85 34 0 0 0.2 0.2 {}
T {@symname} -85 125 0 0 0.3 0.3 {}
T {@name} -85 -140 0 0 0.2 0.2 {}
