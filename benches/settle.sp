vitrim settle: wake from a long power-down at the 10 Hz cutoff code
* The run starts at power-up (uic: every node at zero, supplies ramping in 20 us) with en low,
* so iin comes to rest at vref through the cell with no .ic. en_req rises at 50 us.
* err_2ms_mv is |vout - vref| 2 ms after en_req (2.05 ms), the settling row's own limit read directly.
* tfast = 0: vitrim_wake drives fast (52 cycles from the start of pre). tfast > 0: the chip's
* controller as the specification describes it holds fast for tfast from en's rise (ten, the
* first clock edge after en_req: 3 us + 2 periods + half the 100 ns edge), through 1 kOhm with
* 10 ns edges; vitrim_wake still drives en and pre, and its own fast output is left unloaded
* but for 20 fF. fast_lag_us checks that ten is en's edge.
.param tzcode=8 fccode=17 twake=50u idc=0 tfast=0 ten=64.085u
.include benches/include/supplies_ramp.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/wake.sp
.model wake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vitrim_wake.vvp"]
.include benches/include/dut.sp
* idc: DC electrode leakage through the cell, present from power-up
isig vref iin dc {idc}
.if (tfast == 0)
rfast fast_o fast 1k
.else
cfast_o fast_o 0 20f
vfast fasts 0 pwl(0 0 {ten} 0 {ten+10n} {vddd} {ten+tfast} {vddd} {ten+tfast+10n} 0)
rfast fasts fast 1k
.endif
* tfast as a node voltage (ms), so that the control block can read it
vtfast tfast_ms 0 dc {tfast*1000}

.tran 1u 3m 0 4u uic
.control
save v(vout) v(vref) v(iin) v(pre) v(fast) v(ok) v(en) v(xdut.vx) v(tfast_ms)
run
let err = abs(v(vout) - v(vref))
meas tran err_end find err at=3m
meas tran err_2ms find err at=2.05m
meas tran t_last when err=10m cross=last
meas tran t_ok when v(ok)=0.6 rise=1
meas tran t_pre when v(pre)=0.6 fall=1
meas tran t_fast when v(fast)=0.6 fall=1
meas tran t_en when v(en)=0.6 rise=1
meas tran t_fast_on when v(fast)=0.6 rise=1
* settled means inside 10 mV from the last crossing on; still outside at the end is no settling
if err_end < 10m
  let t_settle_ms = (t_last - 50u)*1000
else
  let t_settle_ms = 1000
end
let t_ok_us = (t_ok - 50u)*1e6
let t_pre_end_ms = (t_pre - 50u)*1000
let t_fast_end_ms = (t_fast - 50u)*1000
let err_2ms_mv = err_2ms*1000
* with tfast > 0 fast must rise with en (both through 1 kOhm and 20 fF, so within a few ns); a fast that starts
* elsewhere is not the case this deck claims, and its figures are voided
let fast_lag_us = (t_fast_on - t_en)*1e6
if v(tfast_ms)[0] > 0 and abs(fast_lag_us) > 0.1
  echo fast does not rise with en: the figures below are voided
  let t_settle_ms = 1000
  let err_2ms_mv = 1000
end
print t_settle_ms err_2ms_mv t_ok_us t_pre_end_ms t_fast_end_ms fast_lag_us
* the wake transient for the datasheet's plot (make datasheet)
set wr_singlescale
set wr_vecnames
let vout_mv = (v(vout) - v(vref))*1000
wrdata wake.txt vout_mv v(pre) v(fast) v(ok)
.endc
.end
