tcore current gain: i(iin)/i(vx) against 1/(M1*M2) = 1/400 at 250 Hz
* The sign-off tool inserts the models, .temp, .param vdd and the core's netlist (extracted where drawn).
* gain_err_pct: the core's transfer 400*|i(iin)/i(vx)| - 1 in %, which enters the transimpedance directly.
* phase_deg (printed): the phase of i(iin)/i(vx); the path inverts twice, so it sits near 0.
Vdd vdd 0 {vdd}
Ven en_h 0 {vdd}
Vref vref 0 {vdd/2}
* default trim code 8 from the level shifters (tz3 high)
Vtz0 tz0 0 0
Vtz1 tz1 0 0
Vtz2 tz2 0 0
Vtz3 tz3 0 {vdd}
* bias block stand-in: 0.5 uA sunk from each amplifier's ib pin
Ib3 ib_a3 0 0.5u
Ib4 ib_a4 0 0.5u
* vx from A2's output stage: 1 kOhm behind the ac source
Vx vxs vref dc 0 ac 1
Rx vxs vx 1k
* iin held at vref by the bench's ammeter; vout held at vref as the buffer holds it
Viin iin vref 0
Vout vout vref 0
* va loaded by A2's non-inverting input and its 2 pF hold capacitor
Cva va 0 2p
* the top level joins n3_inn to n3 and n4_inn to n4
X1 vdd 0 vref iin vx vout va n3 n3 n4 n4 ib_a3 ib_a4 en_h tz0 tz1 tz2 tz3 tcore
.control
op
ac lin 1 250 250
let g = -i(viin)/i(vx)
* sentinels: a failed step leaves these, which fail the limits
let gain_err_pct = 999
let phase_deg = 999
let gain_err_pct = (400*mag(g) - 1)*100
let phase_deg = 180/pi*cph(g)
echo "gain_err_pct = $&gain_err_pct"
echo "phase_deg = $&phase_deg"
.endc
.end
