bias_start: bias start-up on a supply ramp and on an en_h edge
* Two copies of the bias cell on one supply, which ramps 0 -> {vdd} in 10 us (after 1 us)
* through 10 ohm. Copy 1 has en_h tied to vdd through 1 kOhm (the supply-ramp case); copy 2
* gets an en_h edge at 100 us (10 ns), from power-down with the supply up. Each copy's six
* outputs sink from diode-connected sg13_hv_pmos loads as in the consumers, and ib_a1's current
* is measured by a 0 V source.
* t_ramp_us and t_en_us: time from the ramp start (from the en_h edge) until ib_a1 stays within
* 10 % of its final value (last crossing of 0.9 and of 1.1 times final); the post script takes the
* larger as t_bias_us.
* ib_ua: final ib_a1 current of copy 1. A current that never reaches the band reads from the
* 9999 us start value, so it fails the row.
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd} 300u {vdd})
Rsup vsup vdd 10
Ren vdd en 1k
Cen en 0 10f
Ven2 en2s 0 PWL(0 0 100u 0 100.01u {vdd})
Ren2 en2s en2 1k
Cen2 en2 0 10f
Xb vdd 0 en ok ib1 ib2 ib3 ib4 ib5 ib6 bias
XL1 l1 l1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Vm1 l1 ib1 0
XL2 ib2 ib2 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL3 ib3 ib3 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL4 ib4 ib4 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL5 ib5 ib5 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XL6 ib6 ib6 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Xc vdd 0 en2 ok2 jb1 jb2 jb3 jb4 jb5 jb6 bias
XK1 k1 k1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Vm2 k1 jb1 0
XK2 jb2 jb2 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XK3 jb3 jb3 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XK4 jb4 jb4 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XK5 jb5 jb5 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XK6 jb6 jb6 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
.control
save i(Vm1) i(Vm2) v(ok) v(ok2)
tran 20n 300u
let ia = i(Vm1)
let ic = i(Vm2)
meas tran ifa avg ia from=260u to=300u
meas tran ifc avg ic from=260u to=300u
let loa = 0.9*ifa
let hia = 1.1*ifa
let loc = 0.9*ifc
let hic = 1.1*ifc
let tloa = 9999e-6
let thia = 0
let tloc = 9999e-6
let thic = 0
meas tran tloa when ia=loa cross=LAST
meas tran tloc when ic=loc cross=LAST
meas tran imxa max ia
meas tran imxc max ic
if imxa > hia
  meas tran thia when ia=hia cross=LAST
end
if imxc > hic
  meas tran thic when ic=hic cross=LAST
end
let ta = tloa
if thia > tloa
  let ta = thia
end
let tc = tloc
if thic > tloc
  let tc = thic
end
let t_ramp_us = (ta - 1u)*1e6
let t_en_us = (tc - 100u)*1e6
let ib_ua = ifa*1e6
echo "t_ramp_us = $&t_ramp_us"
echo "t_en_us = $&t_en_us"
echo "ib_ua = $&ib_ua"
.endc
.end
