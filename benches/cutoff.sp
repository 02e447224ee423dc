vitrim cutoff: low -3 dB edge at one fc code (fccode), through the Randles source
.param tzcode=8 fccode=0 mode_en=1 mode_pre=0 mode_fast=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc 0 ac 1n

.control
save v(vout) v(vref)
ac dec 40 0.01 20k
let zn = mag(v(vout) - v(vref))
meas ac zpk max zn
let zn = zn/zpk
meas ac f_low when zn=0.70710678 rise=1
let fl_hz = f_low
print fl_hz
.endc
.end
