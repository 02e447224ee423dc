vitrim shift: vout's DC with and without 0.8 nApp at 200 Hz on idc of DC, the 10 Hz loop settled
* Run by vitrim.records from the macro's operating point with the leakage present (no wake). The
* tone starts at 20 ms, from zero, and runs for ten time constants of the 10 Hz loop. vout's mean
* over whole periods at the end (130-180 ms) is taken against its mean before the tone (5-20 ms);
* the same over 80-130 ms shows whether the shift has settled.
.param tzcode=8 fccode=17 mode_en=1 mode_pre=0 mode_fast=0 idc=0.5n ipk=0.4n
.csparam ipk={ipk}
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc {idc} sin({idc} {ipk} 200 20m)

.control
save v(vout) v(vref) v(xdut.vx)
tran 2u 180m 0 10u
let out = v(vout) - v(vref)
let vxd = v(xdut.vx) - v(vref)
let phase = 2*pi*200*(time - 20m)
let cs = out*sin(phase)
let cc = out*cos(phase)
let c2s = out*sin(2*phase)
let c2c = out*cos(2*phase)
let c3s = out*sin(3*phase)
let c3c = out*cos(3*phase)
meas tran mean_rest avg out from=5m to=20m
meas tran mean_mid avg out from=80m to=130m
meas tran mean_tone avg out from=130m to=180m
meas tran s1 integ cs from=130m to=180m
meas tran k1 integ cc from=130m to=180m
meas tran s2 integ c2s from=130m to=180m
meas tran k2 integ c2c from=130m to=180m
meas tran s3 integ c3s from=130m to=180m
meas tran k3 integ c3c from=130m to=180m
meas tran vx_max max vxd from=130m to=180m
meas tran vx_min min vxd from=130m to=180m
* fourier coefficients over 50 ms, ten periods: a = (2/T) * integral
let h1 = 2/50m*sqrt(s1^2 + k1^2)
let h2 = 2/50m*sqrt(s2^2 + k2^2)
let h3 = 2/50m*sqrt(s3^2 + k3^2)
let tz_gohm = h1/ipk/1e9
let thd_pct = 100*sqrt(h2^2 + h3^2)/h1
let rest_mv = 1000*mean_rest
let shift_mv = 1000*(mean_tone - mean_rest)
let shift_mid_mv = 1000*(mean_mid - mean_rest)
let vx_hi_v = vx_max
let vx_lo_v = vx_min
print rest_mv shift_mv shift_mid_mv tz_gohm thd_pct vx_hi_v vx_lo_v
.endc
.end
