* mode pins held by the chip: en, pre and fast from the parameters mode_en, mode_pre, mode_fast
een   ens   0 vddd 0 {mode_en}
epre  pres  0 vddd 0 {mode_pre}
efast fasts 0 vddd 0 {mode_fast}
ren   ens   en   1k
rpre  pres  pre  1k
rfast fasts fast 1k
cok   ok    0    20f
