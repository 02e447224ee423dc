vitrim dc: output and vx at one DC electrode leakage (idc) through the Randles source (.op)
* The settled offset (vout - vref at idc = 0, at fc codes 0 and 17 at 70 C) is read from the same
* .op. gmin is lowered to 1e-14 for it: ngspice puts gmin across the junctions of its own diode
* models (1 pS at the default, far above a well's true leakage); the kit's MOS (PSP) and rppd
* (r3_cmc) models compute their junction currents themselves and take no gmin, so their junctions
* leak as the kit models them either way. At code 0 (R2 near 22 GOhm, 45 GOhm at 70 C) the .op
* resolves y only to a few hundred uV, about 1 mV at vout: the linear solver's pivot threshold
* moves it by that much (docs/failures.md); at code 17 to about 0.05 mV.
.param tzcode=8 fccode=17 mode_en=1 mode_pre=0 mode_fast=0 idc=0
.include benches/include/supplies.sp
.include benches/include/randles.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
isig vref iin dc {idc}

.control
option gmin=1e-14
op
let vout_mv = 1000*(v(vout) - v(vref))
let vx_v = v(xdut.vx) - v(vref)
print vout_mv vx_v
.endc
.end
