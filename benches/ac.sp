vitrim ac: upper -3 dB edge of the transimpedance with the Randles source
* Default codes (tz = 8, fc = 17), enabled, precharge and fast off.
.param tzcode=8 fccode=17 mode_en=1 mode_pre=0 mode_fast=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc 0 ac 1n

.control
save v(vout) v(vref)
ac dec 40 20 100k
let z = mag(v(vout) - v(vref))/1n
meas ac z_peak max z
meas ac z_100 find z at=100
let zn = z/z_peak
meas ac f_hi when zn=0.70710678 fall=last
let f_hi_hz = f_hi
let z_gohm = z_100/1e9
let peak_db = 20*log10(z_peak/z_100)
print f_hi_hz z_gohm peak_db
.endc
.end
