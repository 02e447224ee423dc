v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -120 60 120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=t0 dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=t1 dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=t2 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t3 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t4 dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=tz0_h dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=tz1_h dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=tz2_h dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=tz3_h dir=in}
B 5 77.5 57.5 82.5 62.5 {name=vdd dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
T {t0} -55 -106 0 0 0.15 0.15 {}
T {t1} -55 -86 0 0 0.15 0.15 {}
T {t2} -55 -66 0 0 0.15 0.15 {}
T {t3} -55 -46 0 0 0.15 0.15 {}
T {t4} -55 -26 0 0 0.15 0.15 {}
T {tz0_h} 55 -106 0 1 0.15 0.15 {}
T {tz1_h} 55 -86 0 1 0.15 0.15 {}
T {tz2_h} 55 -66 0 1 0.15 0.15 {}
T {tz3_h} 55 -46 0 1 0.15 0.15 {}
T {vdd} 55 54 0 1 0.15 0.15 {}
T {vss} 55 74 0 1 0.15 0.15 {}
T {@symname} -30 10 0 0 0.2 0.2 {}
T {@name} -30 125 0 0 0.2 0.2 {}
