v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -160 60 160 {}
L 4 -80 -140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -140 80 -140 {}
L 4 60 -120 80 -120 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 140 80 140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=iin dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=v4 dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=n4 dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=v3 dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=n3 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vx dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=t1 dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=t2 dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=t3 dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=t4 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vo dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=va dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vref dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
T {iin} -55 -146 0 0 0.15 0.15 {}
T {v4} -55 -126 0 0 0.15 0.15 {}
T {n4} -55 -106 0 0 0.15 0.15 {}
T {v3} -55 -86 0 0 0.15 0.15 {}
T {n3} -55 -66 0 0 0.15 0.15 {}
T {vx} -55 -46 0 0 0.15 0.15 {}
T {t1} 55 -146 0 1 0.15 0.15 {}
T {t2} 55 -126 0 1 0.15 0.15 {}
T {t3} 55 -106 0 1 0.15 0.15 {}
T {t4} 55 -86 0 1 0.15 0.15 {}
T {vo} -55 34 0 0 0.15 0.15 {}
T {va} -55 54 0 0 0.15 0.15 {}
T {vref} -55 74 0 0 0.15 0.15 {}
T {vss} 55 134 0 1 0.15 0.15 {}
T {@symname} -30 0 0 0 0.2 0.2 {}
T {@name} -30 165 0 0 0.2 0.2 {}
