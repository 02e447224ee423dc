* mode pins for the power-up transient that gives an .op its starting point: as static_mode.sp,
* but fast is held for the first millisecond so that the DC loop gets near its point. fast falls
* in 5 ns, as from a logic driver: a slow edge holds the level shifter's latch in contention and
* stalls the time step
een   ens   0 vddd 0 {mode_en}
epre  pres  0 vddd 0 {mode_pre}
vfastctl fastctl 0 pwl(0 1 1m 1 1.000005m {mode_fast})
bfast fasts 0 v = v(vddd)*v(fastctl)
ren   ens   en   1k
rpre  pres  pre  1k
rfast fasts fast 1k
cok   ok    0    20f
