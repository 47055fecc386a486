v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
T {ECCII-} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -100 0 0 0.25 0.25 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=y dir=inout}
L 4 -80 -40 -60 -40 {}
T {y} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=x dir=inout}
L 4 -80 0 -60 0 {}
T {x} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=z dir=inout}
L 4 60 0 80 0 {}
T {z} 30 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ia dir=inout}
L 4 -80 40 -60 40 {}
T {ia} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib dir=inout}
L 4 -80 60 -60 60 {}
T {ib} -55 54 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -96 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 4 84 0 0 0.2 0.2 {}
