vitrim dc: output and vx at one DC electrode leakage (idc) through the Randles source (.op)
.param tzcode=8 fccode=17 mode_en=1 mode_pre=0 mode_fast=0 idc=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc {idc}

.control
op
let vout_mv = 1000*(v(vout) - v(vref))
let vx_v = v(xdut.vx) - v(vref)
print vout_mv vx_v
.endc
.end
