model_static: A1's and A2's static transfer curves, the output swept over vref +/- 1.4 V
* Plain deck; vitrim.model adds the models and the cell netlists (ota_in, ota_fc) and sets ib_* to the
* bias cell's own output currents. Each amplifier's inputs sit as in the macro:
* - A1's both at vref (iin is a virtual ground): an inverting stage, 10 MOhm in and 10 MOhm back (the
*   size of MRb1, its load in the macro); a1_err = v(inn) - vref against a1_out = vo - vref;
* - A2 follows va, so its inputs move with its output: a unity follower; a2_err = vin - vx.
* Each error against the output gives the amplifier's static gain along its output range and where
* its output stage runs out.
.param ib_a1=1u ib_a2=0.5u

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Ven en_h 0 {vdd}

Vs sw vref 0
Ri1 swn n1s 10meg
Rf1 o1s n1s 10meg
Eneg swn vref vref sw 1
XA1s vdd 0 vref n1s o1s ib1s en_h vref ota_in
Ib1s ib1s 0 {ib_a1}
XA2s vdd 0 sw o2s o2s ib2s en_h ota_fc
Ib2s ib2s 0 {ib_a2}

.control
set wr_vecnames
set wr_singlescale
option numdgt=8
dc Vs -1.4 1.4 0.02
let a1_err = v(n1s) - v(vref)
let a2_err = v(sw) - v(o2s)
let a1_out = v(o1s) - v(vref)
let a2_out = v(o2s) - v(vref)
wrdata static.txt a1_out a1_err a2_out a2_err
.endc
.end
