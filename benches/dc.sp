vitrim dc: output move for +0.9 nA and -0.9 nA of DC electrode leakage (.op)
* Three operating points. The post script fails the run if ngspice had to fall back to a
* transient operating point for any of them, and takes the larger move as shift_mv.
.param tzcode=8 fccode=17 mode_en=1 mode_pre=0 mode_fast=0 idc=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc {idc}

.control
op
let v0 = v(vout) - v(vref)
let vx0 = v(xdut.vx) - v(vref)
alterparam idc=0.9n
reset
op
let vp = v(vout) - v(vref)
let vxp = v(xdut.vx) - v(vref)
alterparam idc=-0.9n
reset
op
let vn = v(vout) - v(vref)
let vxn = v(xdut.vx) - v(vref)
let shift_pos_mv = 1000*(vp - v0)
let shift_neg_mv = 1000*(vn - v0)
let offset_mv = 1000*v0
let vx_pos_v = vxp
let vx_neg_v = vxn
print shift_pos_mv shift_neg_mv offset_mv vx_pos_v vx_neg_v
.endc
.end
