Tian probe check: single-pole follower with a bilateral feedback divider
* The loop gain is 1000 * 0.5 * 20/21 = 476.2 with one pole at 1 kHz.
vin inp 0 dc 0
e1 a 0 inp inm 1000
r1 a o1 1k
c1 o1 0 159.155n
e2 ob 0 o1 0 1
ro ob x 1k
vprb x y dc 0 ac {vinj}
iprb 0 x dc 0 ac {iinj}
.param vinj=1 iinj=0
rfb y inm 10k
rg inm 0 10k
.control
set wr_singlescale
ac dec 20 1 1e8
let v1 = v(x)
let i1 = i(vprb)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 1e8
let v2 = v(x)
let i2 = i(vprb)
let t = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tre = real(t)
let tim = imag(t)
let f = real(frequency)
wrdata loop.txt f tre tim
.endc
.end
