model_divider: the divider's segments and the trim switches' on-resistance at five common modes
* Plain deck; vitrim.model adds the models and the cell netlists (divider, trim_sw). In each copy one
* node is driven 10 mV above the common mode cm = vref + Vcm and its neighbours are held at it by
* 0 V sources, whose currents read one segment each; Vcm steps over -0.4 ... +0.4 V, which gives the
* rppd's voltage coefficient as the segments see it in the macro (bodies on vss).

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Ven en_h 0 {vdd}

Vcm cm vref 0
Vdr dr cm 10m
*     iin  v4   n4   v3   n3   vx   t1   t2   t3   t4   vo   va   vref vss
XdA   cm   cm   cm   cm   cm   hA1  cm   cm   hA2  dr   cm   cm   cm   0 divider
XdB   cm   cm   cm   cm   cm   cm   hB2  dr   hB1  cm   cm   cm   cm   0 divider
XdC   cm   cm   cm   hC2  dr   cm   hC1  cm   cm   cm   cm   cm   cm   0 divider
XdD   cm   hD2  dr   hD1  cm   cm   cm   cm   cm   cm   cm   cm   cm   0 divider
XdE   dr   hE1  cm   cm   cm   cm   cm   cm   cm   cm   cm   cm   cm   0 divider
XdF   cm   cm   cm   cm   cm   cm   cm   cm   cm   cm   hF1  dr   hF2  0 divider
* Ra0 (vx-t4), trim segments 8s, 4s, 2s, s, Rb2, MRb2, Rb1, MRb1, 3R, R
VA1 hA1 cm 0
VA2 hA2 cm 0
VB1 hB1 cm 0
VB2 hB2 cm 0
VC1 hC1 cm 0
VC2 hC2 cm 0
VD1 hD1 cm 0
VD2 hD2 cm 0
VE1 hE1 cm 0
VF1 hF1 cm 0
VF2 hF2 cm 0
* trim switches on (gates at vdd): switch 0 (t0-t1), 1 (t1-t2), 2 (t2-t3), 3 (t3-t4)
*     t0   t1   t2   t3   t4   tz0_h tz1_h tz2_h tz3_h
XsA   hS0  dr   hS1  cm   cm   vdd   vdd   vdd   vdd   vdd 0 trim_sw
XsB   cm   cm   hS2  dr   hS3  vdd   vdd   vdd   vdd   vdd 0 trim_sw
VS0 hS0 cm 0
VS1 hS1 cm 0
VS2 hS2 cm 0
VS3 hS3 cm 0

.control
set wr_vecnames
set wr_singlescale
option numdgt=8
dc Vcm -0.4 0.4 0.2
wrdata divider.txt i(VA1) i(VA2) i(VB1) i(VB2) i(VC1) i(VC2) i(VD1) i(VD2) i(VE1) i(VF1) i(VF2) i(VS0) i(VS1) i(VS2) i(VS3)
.endc
.end
