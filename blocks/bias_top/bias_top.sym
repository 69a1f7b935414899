v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -74 -180 74 -180 74 180 -74 180 -74 -180 {}
L 4 -94 -160 -74 -160 {}
B 5 -96.5 -162.5 -91.5 -157.5 {name=VDD dir=inout}
T {VDD} -69 -166 0 0 0.2 0.2 {}
L 4 -94 -140 -74 -140 {}
B 5 -96.5 -142.5 -91.5 -137.5 {name=VSS dir=inout}
T {VSS} -69 -146 0 0 0.2 0.2 {}
L 4 -94 -120 -74 -120 {}
B 5 -96.5 -122.5 -91.5 -117.5 {name=D0 dir=in}
T {D0} -69 -126 0 0 0.2 0.2 {}
L 4 -94 -100 -74 -100 {}
B 5 -96.5 -102.5 -91.5 -97.5 {name=D1 dir=in}
T {D1} -69 -106 0 0 0.2 0.2 {}
L 4 -94 -80 -74 -80 {}
B 5 -96.5 -82.5 -91.5 -77.5 {name=D2 dir=in}
T {D2} -69 -86 0 0 0.2 0.2 {}
L 4 -94 -60 -74 -60 {}
B 5 -96.5 -62.5 -91.5 -57.5 {name=D3 dir=in}
T {D3} -69 -66 0 0 0.2 0.2 {}
L 4 -94 -40 -74 -40 {}
B 5 -96.5 -42.5 -91.5 -37.5 {name=D4 dir=in}
T {D4} -69 -46 0 0 0.2 0.2 {}
L 4 -94 -20 -74 -20 {}
B 5 -96.5 -22.5 -91.5 -17.5 {name=WE dir=in}
T {WE} -69 -26 0 0 0.2 0.2 {}
L 4 74 -160 94 -160 {}
B 5 91.5 -162.5 96.5 -157.5 {name=A0 dir=out}
T {A0} 69 -166 0 1 0.2 0.2 {}
L 4 74 -140 94 -140 {}
B 5 91.5 -142.5 96.5 -137.5 {name=A1 dir=out}
T {A1} 69 -146 0 1 0.2 0.2 {}
L 4 74 -120 94 -120 {}
B 5 91.5 -122.5 96.5 -117.5 {name=A2 dir=out}
T {A2} 69 -126 0 1 0.2 0.2 {}
L 4 74 -100 94 -100 {}
B 5 91.5 -102.5 96.5 -97.5 {name=A3 dir=out}
T {A3} 69 -106 0 1 0.2 0.2 {}
L 4 74 -80 94 -80 {}
B 5 91.5 -82.5 96.5 -77.5 {name=A4 dir=out}
T {A4} 69 -86 0 1 0.2 0.2 {}
L 4 74 -60 94 -60 {}
B 5 91.5 -62.5 96.5 -57.5 {name=A5 dir=out}
T {A5} 69 -66 0 1 0.2 0.2 {}
L 4 74 -40 94 -40 {}
B 5 91.5 -42.5 96.5 -37.5 {name=A6 dir=out}
T {A6} 69 -46 0 1 0.2 0.2 {}
L 4 74 -20 94 -20 {}
B 5 91.5 -22.5 96.5 -17.5 {name=A7 dir=out}
T {A7} 69 -26 0 1 0.2 0.2 {}
L 4 74 0 94 0 {}
B 5 91.5 -2.5 96.5 2.5 {name=B0 dir=out}
T {B0} 69 -6 0 1 0.2 0.2 {}
L 4 74 20 94 20 {}
B 5 91.5 17.5 96.5 22.5 {name=B1 dir=out}
T {B1} 69 14 0 1 0.2 0.2 {}
L 4 74 40 94 40 {}
B 5 91.5 37.5 96.5 42.5 {name=B2 dir=out}
T {B2} 69 34 0 1 0.2 0.2 {}
L 4 74 60 94 60 {}
B 5 91.5 57.5 96.5 62.5 {name=B3 dir=out}
T {B3} 69 54 0 1 0.2 0.2 {}
L 4 74 80 94 80 {}
B 5 91.5 77.5 96.5 82.5 {name=B4 dir=out}
T {B4} 69 74 0 1 0.2 0.2 {}
L 4 74 100 94 100 {}
B 5 91.5 97.5 96.5 102.5 {name=B5 dir=out}
T {B5} 69 94 0 1 0.2 0.2 {}
L 4 74 120 94 120 {}
B 5 91.5 117.5 96.5 122.5 {name=B6 dir=out}
T {B6} 69 114 0 1 0.2 0.2 {}
L 4 74 140 94 140 {}
B 5 91.5 137.5 96.5 142.5 {name=B7 dir=out}
T {B7} 69 134 0 1 0.2 0.2 {}
T {@symname} -69 185 0 0 0.3 0.3 {}
T {@name} -69 -200 0 0 0.2 0.2 {}
