* mode pins for the power-up transient that gives an .op its starting point: as static_mode.sp,
* but pre is held for the first 120 us and fast for the first millisecond, as the wake controller
* holds them, so that iin starts at vref and the DC loop gets near its point. The supply ramp
* leaves the electrode a few mV off vref (the pad's and the input pair's capacitances at iin),
* which A1 alone cannot take back through Cf. pre and fast fall in 5 ns, as from a logic driver:
* a slow edge holds the level shifter's latch in contention and stalls the time step
een   ens   0 vddd 0 {mode_en}
vprectl prectl 0 pwl(0 1 120u 1 120.005u {mode_pre})
bpre  pres  0 v = v(vddd)*v(prectl)
vfastctl fastctl 0 pwl(0 1 1m 1 1.000005m {mode_fast})
bfast fasts 0 v = v(vddd)*v(fastctl)
ren   ens   en   1k
rpre  pres  pre  1k
rfast fasts fast 1k
cok   ok    0    20f
