* mode pins held by the chip (en from mode_en, pre from mode_pre); fast is raised for tfast at
* tstep when fastpulse is 1, with a logic driver's 5 ns edges
een   ens   0 vddd 0 {mode_en}
epre  pres  0 vddd 0 {mode_pre}
vfastctl fastctl 0 pwl(0 0 {tstep} 0 {tstep+5n} {fastpulse} {tstep+tfast} {fastpulse} {tstep+tfast+5n} 0)
bfast fasts 0 v = v(vddd)*v(fastctl)
ren   ens   en   1k
rpre  pres  pre  1k
rfast fasts fast 1k
cok   ok    0    20f
