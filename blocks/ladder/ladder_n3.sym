v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -82 -180 82 -180 82 180 -82 180 -82 -180 {}
L 4 -102 -160 -82 -160 {}
B 5 -104.5 -162.5 -99.5 -157.5 {name=VDD dir=inout}
T {VDD} -77 -166 0 0 0.2 0.2 {}
L 4 -102 -140 -82 -140 {}
B 5 -104.5 -142.5 -99.5 -137.5 {name=VSS dir=inout}
T {VSS} -77 -146 0 0 0.2 0.2 {}
L 4 -102 -120 -82 -120 {}
B 5 -104.5 -122.5 -99.5 -117.5 {name=IIN dir=inout}
T {IIN} -77 -126 0 0 0.2 0.2 {}
L 4 -102 -100 -82 -100 {}
B 5 -104.5 -102.5 -99.5 -97.5 {name=D0 dir=in}
T {D0} -77 -106 0 0 0.2 0.2 {}
L 4 -102 -80 -82 -80 {}
B 5 -104.5 -82.5 -99.5 -77.5 {name=D1 dir=in}
T {D1} -77 -86 0 0 0.2 0.2 {}
L 4 -102 -60 -82 -60 {}
B 5 -104.5 -62.5 -99.5 -57.5 {name=D2 dir=in}
T {D2} -77 -66 0 0 0.2 0.2 {}
L 4 -102 -40 -82 -40 {}
B 5 -104.5 -42.5 -99.5 -37.5 {name=D3 dir=in}
T {D3} -77 -46 0 0 0.2 0.2 {}
L 4 -102 -20 -82 -20 {}
B 5 -104.5 -22.5 -99.5 -17.5 {name=D4 dir=in}
T {D4} -77 -26 0 0 0.2 0.2 {}
L 4 82 -160 102 -160 {}
B 5 99.5 -162.5 104.5 -157.5 {name=A0 dir=out}
T {A0} 77 -166 0 1 0.2 0.2 {}
L 4 82 -140 102 -140 {}
B 5 99.5 -142.5 104.5 -137.5 {name=A1 dir=out}
T {A1} 77 -146 0 1 0.2 0.2 {}
L 4 82 -120 102 -120 {}
B 5 99.5 -122.5 104.5 -117.5 {name=A2 dir=out}
T {A2} 77 -126 0 1 0.2 0.2 {}
L 4 82 -100 102 -100 {}
B 5 99.5 -102.5 104.5 -97.5 {name=A3 dir=out}
T {A3} 77 -106 0 1 0.2 0.2 {}
L 4 82 -80 102 -80 {}
B 5 99.5 -82.5 104.5 -77.5 {name=A4 dir=out}
T {A4} 77 -86 0 1 0.2 0.2 {}
L 4 82 -60 102 -60 {}
B 5 99.5 -62.5 104.5 -57.5 {name=A5 dir=out}
T {A5} 77 -66 0 1 0.2 0.2 {}
L 4 82 -40 102 -40 {}
B 5 99.5 -42.5 104.5 -37.5 {name=A6 dir=out}
T {A6} 77 -46 0 1 0.2 0.2 {}
L 4 82 -20 102 -20 {}
B 5 99.5 -22.5 104.5 -17.5 {name=A7 dir=out}
T {A7} 77 -26 0 1 0.2 0.2 {}
L 4 82 0 102 0 {}
B 5 99.5 -2.5 104.5 2.5 {name=B0 dir=out}
T {B0} 77 -6 0 1 0.2 0.2 {}
L 4 82 20 102 20 {}
B 5 99.5 17.5 104.5 22.5 {name=B1 dir=out}
T {B1} 77 14 0 1 0.2 0.2 {}
L 4 82 40 102 40 {}
B 5 99.5 37.5 104.5 42.5 {name=B2 dir=out}
T {B2} 77 34 0 1 0.2 0.2 {}
L 4 82 60 102 60 {}
B 5 99.5 57.5 104.5 62.5 {name=B3 dir=out}
T {B3} 77 54 0 1 0.2 0.2 {}
L 4 82 80 102 80 {}
B 5 99.5 77.5 104.5 82.5 {name=B4 dir=out}
T {B4} 77 74 0 1 0.2 0.2 {}
L 4 82 100 102 100 {}
B 5 99.5 97.5 104.5 102.5 {name=B5 dir=out}
T {B5} 77 94 0 1 0.2 0.2 {}
L 4 82 120 102 120 {}
B 5 99.5 117.5 104.5 122.5 {name=B6 dir=out}
T {B6} 77 114 0 1 0.2 0.2 {}
L 4 82 140 102 140 {}
B 5 99.5 137.5 104.5 142.5 {name=B7 dir=out}
T {B7} 77 134 0 1 0.2 0.2 {}
T {@symname} -77 185 0 0 0.3 0.3 {}
T {@name} -77 -200 0 0 0.2 0.2 {}
