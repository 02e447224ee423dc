vitrim noise: input-referred noise current, 1 Hz to 1 kHz, lowest cutoff code (.noise estimate)
.param tzcode=8 fccode=0 mode_en=1 mode_pre=0 mode_fast=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc 0 ac 1n

.control
noise v(vout, vref) isig dec 50 1 1k
setplot noise2
let in_rms_pa = inoise_total*1e12
let out_rms_uv = onoise_total*1e6
print in_rms_pa out_rms_uv
.endc
.end
