v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 -40 60 {}
L 4 -40 -60 40 0 {}
L 4 -40 60 40 0 {}
L 4 0 -60 0 -30 {}
L 4 20 -60 20 -15 {}
L 4 0 30 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -45 {}
L 4 -20 45 -20 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 17.5 -62.5 22.5 -57.5 {name=ib dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=en_h dir=in}
T {-} -35 -28 0 0 0.2 0.2 {}
T {+} -35 12 0 0 0.2 0.2 {}
T {vdd} 3 -58 0 0 0.15 0.15 {}
T {ib} 23 -58 0 0 0.15 0.15 {}
T {vss} 3 48 0 0 0.15 0.15 {}
T {en_h} -17 48 0 0 0.15 0.15 {}
T {@symname} -10 -8 0 0 0.2 0.2 {}
T {@name} 30 30 0 0 0.2 0.2 {}
