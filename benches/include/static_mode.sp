* mode pins held by the chip: en, pre and fast from the parameters enable, precharge, fastmode
ven   ens   0 {vddd*enable}
vpre  pres  0 {vddd*precharge}
vfast fasts 0 {vddd*fastmode}
ren   ens   en   1k
rpre  pres  pre  1k
rfast fasts fast 1k
cok   ok    0    20f
