vitrim cutoff: low -3 dB edge at fc codes 0, 1 and 255
.param tzcode=8 fccode=0 mode_en=1 mode_pre=0 mode_fast=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc 0 ac 1n

.control
save v(vout) v(vref)
ac dec 40 0.01 2k
let zn = mag(v(vout) - v(vref))
meas ac zpk max zn
let zn = zn/zpk
meas ac f0 when zn=0.70710678 rise=1
alterparam fccode=1
reset
ac dec 40 0.01 2k
let zn = mag(v(vout) - v(vref))
meas ac zpk max zn
let zn = zn/zpk
meas ac f1 when zn=0.70710678 rise=1
alterparam fccode=255
reset
ac dec 40 0.1 20k
let zn = mag(v(vout) - v(vref))
meas ac zpk max zn
let zn = zn/zpk
meas ac f255 when zn=0.70710678 rise=1
let fl_min_hz = f0
let fl_code1_hz = f1
let fl_max_hz = f255
print fl_min_hz fl_code1_hz fl_max_hz
.endc
.end
