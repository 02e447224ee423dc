ota_in (A1) open-loop gain: A0 and gain-bandwidth product, DC servo, bias stand-in 1 uA
* The sign-off tool inserts the models, .temp, .param vdd and the cell netlists; this deck only uses {vdd}.
* A0: open-loop gain at 1 Hz (the dominant pole is near 20 Hz). gbw_mhz: |A(f)| * f at 100 kHz, in the
* -20 dB/decade region; this is the w_GBW of the upper-edge formula (Cf = sqrt(2) wn C_in / w_GBW).
* The unity-gain frequency is printed too (ugf_mhz): A1 runs at noise gain >= 20 and is not unity-gain
* compensated, so ugf sits below the product (mirror pole-zero doublet near 1 MHz).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref ref 0 {vdd/2}
* bias block stand-in: 1 uA (two of its 0.5 uA outputs) sunk from A1's ib pin (the block has its diode PMOS there)
Ib ib 0 1u
* Cf (the cf pin) goes to ref: in the macro it returns to the virtual ground at iin, so here it is a load
X1 vdd 0 ref inn out ib en ref ota_in
* DC servo: 1 MH from out to inn holds the operating point (pole well below 1 Hz), 1 F brings the AC drive to inn
Lf out inn 1e6
Ci inn ac 1
Vac ac ref dc 0 ac 1
* load: the buffer's input and the precharge switches (estimate)
Cl out 0 0.5p
.control
ac dec 40 0.1 1e9
let g = db(v(out)/v(inn))
* sentinels: a failed measurement leaves these values, which fail the limits
let m_a0 = -999
let m_g100k = -999
let m_ugf = -1e6
meas ac m_a0 find g at=1
meas ac m_g100k find g at=1e5
meas ac m_ugf when g=0
let a0_db = m_a0
let gbw_mhz = 0.1*10^(m_g100k/20)
let ugf_mhz = m_ugf/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
