* a test input for layout/merge.py, written for it: a MOS line with a word that is no parameter
.subckt blk a b vdd
X0 a b vdd vdd sg13_hv_pmos ad=4.75p pd=25.38u as=8.5p ps=50.68u w=25u l=5u 7
.ends
