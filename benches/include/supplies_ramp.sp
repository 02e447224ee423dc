* supplies ramping up from zero in 20 us (the run starts at power-up, with uic),
* mid-rail reference and the output load
vdd_src  vdd_s  0 pwl(0 0 20u {vdd})
rdd      vdd_s  vdd 0.5
cdd      vdd    0 10n
vddd_src vddd_s 0 pwl(0 0 20u {vddd})
rddd     vddd_s vddd 1
cddd     vddd   0 1n
vref_src vref_s 0 pwl(0 0 20u {vdd/2})
* the chip's reference buffer, seen as a 100 Ohm source with its decoupling
rref     vref_s vref 100
cref     vref   0 100p
cload    vout   0 10p
