bias_start: bias start-up on a supply ramp, en_h tied to vdd
* vdd ramps 0 -> {vdd} in 10 us (after 1 us) through 10 ohm; en_h is tied to vdd through 1 kOhm
* (the path without the level shifter). The six outputs sink from diode-connected sg13_hv_pmos
* loads as in the consumers; ib_a1's current is measured by a 0 V source.
* t_bias_us: time from the ramp start until ib_a1 is within 10 % of its final value for good
* (last crossing of 0.9 and of 1.1 times final); ib_ua: final ib_a1 current (average 100-120 us).
* Sentinels: 9998 us if the current never reaches the band; ib_ua -1 if the average failed.
* Models, .temp, .param vdd and the cell netlists are inserted by the sign-off tool.
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd} 200u {vdd})
Rsup vsup vdd 10
Ren vdd en 1k
Cen en 0 10f
Xb vdd 0 en ok ib1 ib2 ib3 ib4 ib5 ib6 bias
XL1 l1 l1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Vm1 l1 ib1 0
XL2 ib2 ib2 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL3 ib3 ib3 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL4 ib4 ib4 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL5 ib5 ib5 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL6 ib6 ib6 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
.control
save i(Vm1) v(ok)
tran 20n 120u
let ib = i(Vm1)
let ifin = -1e-6
meas tran ifin avg ib from=100u to=120u
let lo = 0.9*ifin
let hi = 1.1*ifin
let tlo = 9999e-6
let thi = 0
meas tran tlo when ib=lo cross=LAST
let imx = 0
meas tran imx max ib
if imx > hi
  meas tran thi when ib=hi cross=LAST
end
let tb = tlo
if thi > tlo
  let tb = thi
end
let t_bias_us = (tb - 1u)*1e6
let ib_ua = ifin*1e6
echo "t_bias_us = $&t_bias_us"
echo "ib_ua = $&ib_ua"
.endc
.end
