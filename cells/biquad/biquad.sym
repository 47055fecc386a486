v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XB1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -20 {}
T {ECCII biquad} -70 -45 0 0 0.25 0.25 {}
T {@name} -70 -65 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=zlp dir=inout}
L 4 -100 20 -80 20 {}
T {zlp} -75 14 0 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=zbp dir=inout}
L 4 -100 40 -80 40 {}
T {zbp} -75 34 0 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=zhp dir=inout}
L 4 -100 60 -80 60 {}
T {zhp} -75 54 0 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=inout}
L 4 -100 80 -80 80 {}
T {vcm} -75 74 0 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ia1 dir=inout}
L 4 -100 100 -80 100 {}
T {ia1} -75 94 0 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ia2 dir=inout}
L 4 -100 120 -80 120 {}
T {ia2} -75 114 0 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ia3 dir=inout}
L 4 -100 140 -80 140 {}
T {ia3} -75 134 0 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ia4 dir=inout}
L 4 -100 160 -80 160 {}
T {ia4} -75 154 0 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ia5 dir=inout}
L 4 -100 180 -80 180 {}
T {ia5} -75 174 0 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ia6 dir=inout}
L 4 -100 200 -80 200 {}
T {ia6} -75 194 0 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ia7 dir=inout}
L 4 -100 220 -80 220 {}
T {ia7} -75 214 0 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ia8 dir=inout}
L 4 100 0 80 0 {}
T {ia8} 75 -6 0 1 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ib1 dir=inout}
L 4 100 20 80 20 {}
T {ib1} 75 14 0 1 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ib2 dir=inout}
L 4 100 40 80 40 {}
T {ib2} 75 34 0 1 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=ib3 dir=inout}
L 4 100 60 80 60 {}
T {ib3} 75 54 0 1 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=ib4 dir=inout}
L 4 100 80 80 80 {}
T {ib4} 75 74 0 1 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=ib5 dir=inout}
L 4 100 100 80 100 {}
T {ib5} 75 94 0 1 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ib6 dir=inout}
L 4 100 120 80 120 {}
T {ib6} 75 114 0 1 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=ib7 dir=inout}
L 4 100 140 80 140 {}
T {ib7} 75 134 0 1 0 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=ib8 dir=inout}
L 4 100 160 80 160 {}
T {ib8} 75 154 0 1 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=vdd dir=inout}
L 4 100 180 80 180 {}
T {vdd} 75 174 0 1 0 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=vss dir=inout}
L 4 100 200 80 200 {}
T {vss} 75 194 0 1 0 0.15 0.15 {}
