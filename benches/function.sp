vitrim function: wake, then 0.8 nApp at 200 Hz on 0.5 nA DC through the Randles source
* Default codes (tz = 8, fc = 17 for a 10 Hz cutoff). The run starts at power-up (uic) and
* en_req rises at 50 us. The tone starts at 4 ms, after the wake sequence, from zero (a sine, so
* the input has no step), and is measured over one period from 9 ms. dc_shift_mv is the change of
* vout's mean from the 0.5 ms before the tone to the window; the 10 Hz loop has not settled in
* either, so it bounds the DC shift only loosely.
.param tzcode=8 fccode=17 twake=50u idc=0.5n
.include benches/include/supplies_ramp.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/wake.sp
rfast fast_o fast 1k
.model wake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vitrim_wake.vvp"]
.include benches/include/dut.sp

* signal: idc of DC leakage and 0.4 nA peak at 200 Hz, a Norton source across the cell
isig vref iin dc 0 sin({idc} 0.4n 200 4m)

.tran 1u 14m 0 4u uic
.control
set wr_singlescale
save v(vout) v(vref) v(xdut.vx) v(iin) v(pre) v(fast) v(en)
run
let out = v(vout) - v(vref)
let phase = 2*pi*200*(time - 4m)
let cs = out*sin(phase)
let cc = out*cos(phase)
let c2s = out*sin(2*phase)
let c2c = out*cos(2*phase)
let c3s = out*sin(3*phase)
let c3c = out*cos(3*phase)
meas tran s1 integ cs from=9m to=14m
meas tran k1 integ cc from=9m to=14m
meas tran s2 integ c2s from=9m to=14m
meas tran k2 integ c2c from=9m to=14m
meas tran s3 integ c3s from=9m to=14m
meas tran k3 integ c3c from=9m to=14m
meas tran mean_tone integ out from=9m to=14m
meas tran mean_rest integ out from=3.5m to=4m
let vxd = v(xdut.vx) - v(vref)
meas tran vx_max max vxd from=9m to=14m
meas tran vx_min min vxd from=9m to=14m
* fourier coefficients over one 5 ms period: a = (2/T) * integral
let h1 = 2/5m*sqrt(s1^2 + k1^2)
let h2 = 2/5m*sqrt(s2^2 + k2^2)
let h3 = 2/5m*sqrt(s3^2 + k3^2)
let tz_gohm = h1/0.4n/1e9
let thd_pct = 100*sqrt(h2^2 + h3^2)/h1
let dc_shift_mv = 1000*(mean_tone/5m - mean_rest/0.5m)
let vx_hi_v = vx_max
let vx_lo_v = vx_min
print tz_gohm thd_pct dc_shift_mv vx_hi_v vx_lo_v
.endc
.end
