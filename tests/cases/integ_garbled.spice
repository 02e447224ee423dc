* Test input for vitrim.bodies: an extracted netlist cut short, its last device line without
* its body terminal and no .ends.
.subckt integ y vx vref ictl en_h vdd vss pre_hb
X3 y g1 m1 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X4 a1 g1 m1 sg13_hv_pmos ad=0.76p pd=4.38u
