v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XV1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 360 {}
L 4 80 360 -80 360 {}
L 4 -80 360 -80 -20 {}
T {video4 cascade} -70 -45 0 0 0.25 0.25 {}
T {@name} -70 -65 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=out dir=inout}
L 4 -100 20 -80 20 {}
T {out} -75 14 0 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bp1 dir=inout}
L 4 -100 40 -80 40 {}
T {bp1} -75 34 0 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bp2 dir=inout}
L 4 -100 60 -80 60 {}
T {bp2} -75 54 0 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=hp2 dir=inout}
L 4 -100 80 -80 80 {}
T {hp2} -75 74 0 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vcm dir=inout}
L 4 -100 100 -80 100 {}
T {vcm} -75 94 0 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=a11 dir=inout}
L 4 -100 120 -80 120 {}
T {a11} -75 114 0 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=a12 dir=inout}
L 4 -100 140 -80 140 {}
T {a12} -75 134 0 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=a13 dir=inout}
L 4 -100 160 -80 160 {}
T {a13} -75 154 0 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=a14 dir=inout}
L 4 -100 180 -80 180 {}
T {a14} -75 174 0 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=a15 dir=inout}
L 4 -100 200 -80 200 {}
T {a15} -75 194 0 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=a17 dir=inout}
L 4 -100 220 -80 220 {}
T {a17} -75 214 0 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=a18 dir=inout}
L 4 -100 240 -80 240 {}
T {a18} -75 234 0 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=a21 dir=inout}
L 4 -100 260 -80 260 {}
T {a21} -75 254 0 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=a22 dir=inout}
L 4 -100 280 -80 280 {}
T {a22} -75 274 0 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=a23 dir=inout}
L 4 -100 300 -80 300 {}
T {a23} -75 294 0 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=a25 dir=inout}
L 4 -100 320 -80 320 {}
T {a25} -75 314 0 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=a27 dir=inout}
L 4 100 0 80 0 {}
T {a27} 75 -6 0 1 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=a28 dir=inout}
L 4 100 20 80 20 {}
T {a28} 75 14 0 1 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=b11 dir=inout}
L 4 100 40 80 40 {}
T {b11} 75 34 0 1 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=b12 dir=inout}
L 4 100 60 80 60 {}
T {b12} 75 54 0 1 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=b13 dir=inout}
L 4 100 80 80 80 {}
T {b13} 75 74 0 1 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=b14 dir=inout}
L 4 100 100 80 100 {}
T {b14} 75 94 0 1 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=b15 dir=inout}
L 4 100 120 80 120 {}
T {b15} 75 114 0 1 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=b17 dir=inout}
L 4 100 140 80 140 {}
T {b17} 75 134 0 1 0 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=b18 dir=inout}
L 4 100 160 80 160 {}
T {b18} 75 154 0 1 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=b21 dir=inout}
L 4 100 180 80 180 {}
T {b21} 75 174 0 1 0 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=b22 dir=inout}
L 4 100 200 80 200 {}
T {b22} 75 194 0 1 0 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=b23 dir=inout}
L 4 100 220 80 220 {}
T {b23} 75 214 0 1 0 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=b25 dir=inout}
L 4 100 240 80 240 {}
T {b25} 75 234 0 1 0 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=b27 dir=inout}
L 4 100 260 80 260 {}
T {b27} 75 254 0 1 0 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=b28 dir=inout}
L 4 100 280 80 280 {}
T {b28} 75 274 0 1 0 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=vdd dir=inout}
L 4 100 300 80 300 {}
T {vdd} 75 294 0 1 0 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=vss dir=inout}
L 4 100 320 80 320 {}
T {vss} 75 314 0 1 0 0.15 0.15 {}
