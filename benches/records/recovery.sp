vitrim recovery: DC input stepped from idc back to 0 at the 10 Hz code
* Run by vitrim.records from the operating point with idc present (the dc bench at idc). The
* leakage falls to 0 in 10 us at tstep; with fastpulse = 1 the chip raises fast for tfast at the
* same moment. t_recover_ms runs from the step until vout stays within 10 mV of vref.
.param tzcode=8 fccode=17 mode_en=1 mode_pre=0 fastpulse=0 tfast=1m idc=2n tstep=5m
.csparam tstep={tstep}
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/records/fast_step.sp
.include benches/include/dut.sp
isig vref iin dc {idc} pwl(0 {idc} {tstep} {idc} {tstep+10u} 0)

.control
save v(vout) v(vref) v(xdut.vx) v(fast)
tran 2u 400m 0 20u
let err = abs(v(vout) - v(vref))
let vxd = v(xdut.vx) - v(vref)
let out = v(vout) - v(vref)
meas tran err_before find err at=4.9m
meas tran err_end find err at=400m
meas tran out_max max out from=5m to=400m
meas tran vx_before find vxd at=4.9m
* vout 1 ms (the end of a 1 ms fast window), 10 ms and 50 ms after the step
let t1 = tstep + 1m
let t10 = tstep + 10m
let t50 = tstep + 50m
meas tran err_1 find out at=$&t1
meas tran err_10 find out at=$&t10
meas tran err_50 find out at=$&t50
meas tran vx_max max vxd from=5m to=400m
* recovered means inside 10 mV from the last crossing on; outside at the end is no recovery,
* printed as 1000 ms, past the run's end
meas tran t_last when err=10m cross=last
if err_end < 10m
  let t_recover_ms = (t_last - 5m)*1000
else
  let t_recover_ms = 1000
end
let err_before_mv = err_before*1000
let err_end_mv = err_end*1000
let out_peak_v = out_max
let vx_before_v = vx_before
let vx_peak_v = vx_max
let out_1ms_mv = err_1*1000
let out_10ms_mv = err_10*1000
let out_50ms_mv = err_50*1000
print t_recover_ms err_before_mv err_end_mv out_peak_v out_1ms_mv out_10ms_mv out_50ms_mv vx_before_v vx_peak_v
.endc
.end
