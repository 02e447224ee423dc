ota_in (A1) input offset as a unity follower, and the offset moved by dvt1 on the inp device
* Bias stand-in 1 uA, as in the gain bench. vos_mv is the follower's output against its input
* (with the mismatch of the run). The device under inp (xm2) then gets delvto = +dvt1 and -dvt1
* by alter, as the settle bench with a forced offset does; move_ratio is the offset moved per
* volt of delvto, which must be near 1 for that bench to force what it asks.
.param dvt1=0.45m
.csparam dvt1={dvt1}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref ref 0 {vdd/2}
Ib ib 0 1u
X1 vdd 0 ref out out ib en ref ota_in
Cl out 0 0.5p
.control
op
let vos_mv = 1000*(v(out) - v(ref))
print vos_mv
alter @n.x1.xm2.nsg13_hv_pmos[delvto] = $&dvt1
op
let vos_pos_mv = 1000*(v(out) - v(ref))
let minus = -dvt1
alter @n.x1.xm2.nsg13_hv_pmos[delvto] = $&minus
op
let vos_neg_mv = 1000*(v(out) - v(ref))
* each op is a plot of its own: op2 holds the +dvt1 point
let vos_pos_mv = op2.vos_pos_mv
let move_ratio = (vos_pos_mv - vos_neg_mv)/(2000*dvt1)
print vos_pos_mv vos_neg_mv move_ratio
.endc
.end
