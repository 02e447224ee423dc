model_bias: the bias cell's output current at the corner, for the model's block runs
* Plain deck; vitrim.model adds the models and the cell netlists. The bias cell starts on a supply
* ramp (0 -> vdd in 10 us, through 10 Ohm) with en_h tied to vdd; its six outputs sink from
* diode-connected sg13_hv_pmos loads as in the consumers (A1, A2, A3, A4, buffer, DAC), and each
* is read through a 0 V source over the last 10 us of 60 us (start-up takes 6-7 us, startup bench).
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd} 60u {vdd})
Rsup vsup vdd 10
Ren vdd en 1k
Xb vdd 0 en ok ib1 ib2 ib3 ib4 ib5 ib6 bias
XL1 l1 l1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL2 l2 l2 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL3 l3 l3 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL4 l4 l4 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL5 l5 l5 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL6 l6 l6 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Vm1 l1 ib1 0
Vm2 l2 ib2 0
Vm3 l3 ib3 0
Vm4 l4 ib4 0
Vm5 l5 ib5 0
Vm6 l6 ib6 0
.control
save i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6)
tran 20n 60u
meas tran i_a1 avg i(Vm1) from=50u to=60u
meas tran i_a2 avg i(Vm2) from=50u to=60u
meas tran i_a3 avg i(Vm3) from=50u to=60u
meas tran i_a4 avg i(Vm4) from=50u to=60u
meas tran i_buf avg i(Vm5) from=50u to=60u
meas tran i_dac avg i(Vm6) from=50u to=60u
.endc
.end
