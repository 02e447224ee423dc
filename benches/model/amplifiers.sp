model_amplifiers: A1 to A4 open-loop gain in place, Cf, and the input noise densities
* Plain deck; vitrim.model adds the models and the cell netlists (divider, trim_sw, ota_gm, ota_fc,
* ota_in, buffer, precharge) and sets ib_* to the bias cell's own output currents (deck bias.sp).
* Each inverting input is fed through 1 F while 1 TH from the node that it senses closes the loop at
* DC only. A3 and A4 sit in the transconductor built from the core's own sub-cells (divider, trim
* switches at tz code 8), their sensed nodes n3 and n4 held at AC ground, so each drives the load it
* has in the macro. A2 drives Ra (a divider copy, trim segments in). A1 drives the buffer (10 pF on
* its output) and the precharge cell (off); Cf's current returns through a 0 V source at its cf pin.
* The noise densities are .noise at each output referred to its drive: A1's, A3's and A4's own.
.param ib_a1=1u ib_a2=0.5u ib_a3=0.5u ib_a4=0.5u ib_buf=0.5u

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Ven en_h 0 {vdd}

* transconductor from the core's sub-cells, tz code 8 (tz3 on): vx, vo, va at vref, iin held at vref
XdT iinT v4T n4T v3T n3T vref t1T t2T t3T t4T vref vaT vref 0 divider
XtT n3T t1T t2T t3T t4T 0 0 0 vdd vdd 0 trim_sw
Viin iinT vref 0
XA3 vdd 0 vref a3n v3T ib3 en_h ota_gm
XA4 vdd 0 vref a4n v4T ib4 en_h ota_gm
Ib3 ib3 0 {ib_a3}
Ib4 ib4 0 {ib_a4}
L3 n3T a3n 1e12
L4 n4T a4n 1e12
Cg3 n3T vref 1
Cg4 n4T vref 1
Cd3 a3n d3 1
Cd4 a4n d4 1
V3ac d3 vref dc 0 ac 1
V4ac d4 vref dc 0 ac 1
* A2 into Ra (a divider copy: vx to n3 through Ra0 and the trim segments)
XA2 vdd 0 vref a2n vxF ib2 en_h ota_fc
Ib2 ib2 0 {ib_a2}
XdL vref vref vref vref vref vxF vref vref vref vref vref vref vref 0 divider
L2 vxF a2n 1e12
Cd2 a2n d2 1
V2ac d2 vref dc 0 ac 1
* A1 into the buffer and the precharge cell (off)
XA1 vdd 0 vref a1n vo1 ib1 en_h cf1 ota_in
Ib1 ib1 0 {ib_a1}
Vcf cf1 vref 0
XB vdd 0 vo1 vob ibb en_h vob buffer
Ibb ibb 0 {ib_buf}
Cl vob 0 10p
XP a1n vo1 vref 0 vdd 0 precharge
L1 vo1 a1n 1e12
Cd1 a1n d1 1
V1ac d1 vref dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
option numdgt=8
ac dec 10 0.1 1meg
let a1 = -v(vo1)/v(a1n)
let a2 = -v(vxF)/v(a2n)
let a3 = -v(v3T)/v(a3n)
let a4 = -v(v4T)/v(a4n)
let ycf = i(Vcf)/v(vo1)
wrdata amplifiers.txt a1 a2 a3 a4 ycf
noise v(vo1) V1ac dec 10 0.1 100k
setplot noise1
let en1 = inoise_spectrum
wrdata noise_a1.txt en1
noise v(v3T) V3ac dec 10 0.1 100k
setplot noise3
let en3 = inoise_spectrum
wrdata noise_a3.txt en3
noise v(v4T) V4ac dec 10 0.1 100k
setplot noise5
let en4 = inoise_spectrum
wrdata noise_a4.txt en4
.endc
.end
