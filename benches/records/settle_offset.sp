vitrim settle with A1's offset forced: wake from a long power-down, 10 Hz cutoff code
* The settle bench with one change: A1's device under inp (xa1.xm2) gets delvto = dvt1 by alter
* before the run, which forces A1's offset by about dvt1 (ota_in_offset.sp measures the ratio).
* iin_mv is iin against vref at the end, where A1 holds its inputs together, so it moves by the
* forced offset against a run with dvt1 = 0.
.param tzcode=8 fccode=17 twake=50u dvt1=0
.csparam dvt1={dvt1}
.include benches/include/supplies_ramp.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/wake.sp
rfast fast_o fast 1k
.model wake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vitrim_wake.vvp"]
.include benches/include/dut.sp
isig vref iin dc 0

.tran 1u 3m 0 4u uic
.control
save v(vout) v(vref) v(iin) v(pre) v(fast) v(ok) v(xdut.vx)
alter @n.xdut.xa1.xm2.nsg13_hv_pmos[delvto] = $&dvt1
run
let err = abs(v(vout) - v(vref))
let ierr = v(iin) - v(vref)
meas tran err_end find err at=3m
meas tran iin_end find ierr at=3m
meas tran err_peak max err from=1.5m to=3m
meas tran t_last when err=10m cross=last
* settled means inside 10 mV from the last crossing on; still outside at the end is no settling
if err_end < 10m
  let t_settle_ms = (t_last - 50u)*1000
else
  let t_settle_ms = 1000
end
let err_end_mv = err_end*1000
let err_late_mv = err_peak*1000
let iin_mv = iin_end*1000
let dvt1_mv = dvt1*1000
print t_settle_ms err_end_mv err_late_mv iin_mv dvt1_mv
.endc
.end
