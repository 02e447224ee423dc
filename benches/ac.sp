vitrim ac: upper -3 dB edge of the transimpedance, and the rejection of ripple on vdd, vref and vss
* Default codes (tz = 8, fc = 17), enabled, precharge and fast off, Randles source at iin.
* One operating point serves every analysis here (vitrim.small_signal ac): the signal sweep, then
* 10 mV of ac on one source at a time with the signal off (vdd_src, vref_src, and vss_src, the
* macro's ground and substrate pin against the bench's ground), then a 10 mV step on vdd with
* 1 us edges in a transient from the same point. Each ripple sweep writes the input-referred
* current |vout - vref| / 1 GOhm in pA per 10 mV (ripple_SOURCE.txt), which the Python reads.
.param tzcode=8 fccode=17 mode_en=1 mode_pre=0 mode_fast=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc 0 ac 1n

.control
save v(vout) v(vref)
set wr_singlescale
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

* ripple: 10 mV of ac on one source, the signal's own ac at 0; 1 V across 1 GOhm is 1000 pA
alter @isig[acmag] = 0
alter @vdd_src[acmag] = 10m
ac dec 20 1 10k
let pa = 1000*mag(v(vout) - v(vref))
wrdata ripple_vdd.txt pa
alter @vdd_src[acmag] = 0
alter @vref_src[acmag] = 10m
ac dec 20 1 10k
let pa = 1000*mag(v(vout) - v(vref))
wrdata ripple_vref.txt pa
alter @vref_src[acmag] = 0
alter @vss_src[acmag] = 10m
ac dec 20 1 10k
let pa = 1000*mag(v(vout) - v(vref))
wrdata ripple_vss.txt pa
alter @vss_src[acmag] = 0

* a 10 mV step on vdd at 20 us, 1 us edges, while the macro runs from the same point
let v0 = @vdd_src[dc]
let v1 = v0 + 10m
alter @vdd_src[pulse] = [ $&v0 $&v1 20u 1u 1u 1 2 ]
tran 0.2u 1m 0 5u
let d = 1000*(v(vout) - v(vref))
let dev = abs(d - d[0])
let vdd_step_mv = vecmax(dev)
print vdd_step_mv
wrdata step_vdd.txt d
.endc
.end
