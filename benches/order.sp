vitrim order: vddd first, then vdd late, with en requested before vdd is up
* vddd ramps in 20 us from 0; the controller gets en_req at 50 us, while vdd is still at zero;
* vdd (and vref) ramp from 200 us to 220 us. The macro must power up cleanly once vdd is there,
* and the controller must count pre and fast only after ok, which must wait for vdd:
* pre_after_vdd_us is pre's rising edge less the end of the vdd ramp, ok_after_vdd_us the same
* for ok, and t_settle_ms runs from the end of the vdd ramp to the last exit from 10 mV.
.param tzcode=8 fccode=17 twake=50u
vdd_src  vdd_s  0 pwl(0 0 200u 0 220u {vdd})
rdd      vdd_s  vdd 0.5
cdd      vdd    0 10n
vddd_src vddd_s 0 pwl(0 0 20u {vddd})
rddd     vddd_s vddd 1
cddd     vddd   0 1n
vref_src vref_s 0 pwl(0 0 200u 0 220u {vdd/2})
rref     vref_s vref 100
cref     vref   0 100p
cload    vout   0 10p
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/wake.sp
rfast fast_o fast 1k
.model wake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vitrim_wake.vvp"]
.include benches/include/dut.sp
isig vref iin dc 0

.tran 1u 3m 0 4u uic
.control
save v(vout) v(vref) v(pre) v(ok) v(en)
run
let err = abs(v(vout) - v(vref))
meas tran err_end find err at=3m
meas tran t_last when err=10m cross=last
meas tran t_ok when v(ok)=0.6 rise=1
meas tran t_pre when v(pre)=0.6 rise=1
if err_end < 10m
  let t_settle_ms = (t_last - 220u)*1000
else
  let t_settle_ms = 1000
end
let pre_after_vdd_us = (t_pre - 220u)*1e6
let ok_after_vdd_us = (t_ok - 220u)*1e6
print t_settle_ms pre_after_vdd_us ok_after_vdd_us
.endc
.end
