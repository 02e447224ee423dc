* Test input for vitrim.bodies: part of integ's extracted netlist (Magic's format) with the well
* of Mb2 (X12) on m2, a high-impedance node, where the drawn design has it on vref.
.subckt integ y vx vref ictl en_h vdd vss pre_hb
X0 w1 g1 g1 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X3 y g1 m1 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X4 a1 g1 m1 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X11 a1 g2 m2 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X12 a2 g2 m2 m2 sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X20 a2 g3 m3 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X21 a3 g3 m3 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X30 a3 g4 m4 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X31 vref g4 m4 vref sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X40 h1 h1 vss vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=12u pre_layout=0
X51 y vx cap_cmim l=57.7u w=57.7u
Cw0 a1 en_h 7.636e-17
Cw4 a1 m1 1.57855e-15
.ends
