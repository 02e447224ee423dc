vitrim supply: enabled current at the typical corner, and power-down current
* vdd ramps up with vddd absent (the macro must stay off), vddd comes up at 0.4 ms with en low,
* then en is high from 0.5 ms to 1 ms, then low again. Currents are averages over a window
* of the transient (never from .op, which the run skips with uic), summed over vdd and the
* macro's vddd pins. What the macro draws from vref is added as a magnitude, since vref is a
* supply of the chip too; in power-down only leakage flows there once the 10 pF load has
* charged through the 4 MOhm attenuator (40 us), so the first window starts at 0.3 ms.
* Codes are 0 here, since their drivers must not come up before vddd.
.param tzcode=0 fccode=0 mode_pre=0 mode_fast=0
vdd_src  vdd_s  0 pwl(0 0 10u {vdd})
rdd      vdd_s  vdd 0.5
cdd      vdd    0 10n
vddd_src vddd_s 0 pwl(0 0 400u 0 410u {vddd})
rddd     vddd_s vddd 1
cddd     vddd   0 1n
vref_src vref_s 0 pwl(0 0 10u {vdd/2})
rref     vref_s vref 100
cref     vref   0 100p
cload    vout   0 10p
.include benches/include/randles.sp
.include benches/include/codes.sp
* en's edges are 50 ns, a logic output through its route; with 10 ns edges ngspice stopped at tt
* (time step too small at node vdd, 0.1 us after en rose; docs/failures.md)
ven   ens   0 pwl(0 0 500u 0 500.05u {vddd} 1m {vddd} 1.00005m 0)
vpre  pres  0 0
vfast fasts 0 0
ren   ens   en   1k
rpre  pres  pre  1k
rfast fasts fast 1k
cok   ok    0    20f
.include benches/include/dut.sp
isig vref iin dc 0

.tran 0.5u 1.5m 0 2u uic
.control
save i(vdd_src) i(vddd_src) i(vref_src)
run
let itot = -(i(vdd_src) + i(vddd_src))
let iref = -i(vref_src)
meas tran q_novddd integ itot from=300u to=400u
meas tran q_off integ itot from=450u to=500u
meas tran q_on integ itot from=900u to=1m
meas tran q_after integ itot from=1.4m to=1.5m
meas tran r_novddd integ iref from=300u to=400u
meas tran r_off integ iref from=450u to=500u
meas tran r_after integ iref from=1.4m to=1.5m
let ipd_novddd_na = (q_novddd + abs(r_novddd))/100u*1e9
let ipd_before_na = (q_off + abs(r_off))/50u*1e9
let idd_ua = q_on/100u*1e6
let ipd_after_na = (q_after + abs(r_after))/100u*1e9
let iref_pd_na = r_after/100u*1e9
print idd_ua ipd_before_na ipd_after_na ipd_novddd_na iref_pd_na
.endc
.end
