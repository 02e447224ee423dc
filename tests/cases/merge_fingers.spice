* a test input for layout/merge.py, written for it: fingers of one device in both orientations,
* one already with m=2 and written over two lines, a dummy on one net, a finger of another width
.subckt blk a b c vdd
X0 a b vdd vdd sg13_hv_pmos ad=4.75p pd=25.38u as=8.5p ps=50.68u w=25u l=5u pre_layout=0
X1 vdd b a vdd sg13_hv_pmos ad=8.5p pd=50.68u as=4.75p ps=25.38u w=25u l=5u pre_layout=0
X2 a b vdd vdd sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=5u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=5u pre_layout=0
X4 c b vdd vdd sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=5u pre_layout=0
X5 vdd b a vdd sg13_hv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=5u
+ pre_layout=0 m=2
X6 a c vdd rppd l=10u w=0.5u
C0 a b 1e-15
.ends
