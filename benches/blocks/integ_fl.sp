integ_fl: the drawn integrator's low cutoff f_L = g2/(2 pi C2) at fc code 17, from integ's own pins
* Plain deck; the sign-off tool inserts the models, .temp, .param vdd and integ (extracted under
* signoff/integ.toml). integ alone, as the macro runs it: en_h high, C2's reset off (pre_hb high).
* I_ctl comes as the DAC makes it at code 17: a mirror of the kit's 2u/8u units in weak inversion,
* the DAC's 29-unit diode at its 15.6 nA and 18 units out (the always-on unit, 1 and 16), whose
* output resistance is the real one at ictl. y carries A2's input pair (300u/6u each, 3 uA tail,
* drains at 1 V) as its load. y and vx are held at vref by the measuring sources; g2 = 1/R2 is the
* real part of y's admittance at 1 Hz with vx still, C2 the current into y per volt on vx with y
* still, both through the ammeter at integ's y pin. A run whose I_ctl is outside 5-20 nA (a failed
* operating point or a broken mirror) prints fl_hz = -1.
.option itl1=2000

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Ven en_h 0 {vdd}
Vpre pre_hb 0 {vdd}

* the DAC-like sink
Iref vdd nd 15.6n
Xmd nd nd 0 0 sg13_hv_nmos w=58u l=8u ng=29
Xmo ictlm nd 0 0 sg13_hv_nmos w=36u l=8u ng=18
Vic ictl ictlm 0

* A2's input pair on y (inn) and vref (inp)
Itail vdd tail 3u
Xl1 fd vref tail tail sg13_hv_pmos w=300u l=6u ng=30
Xl2 fd y tail tail sg13_hv_pmos w=300u l=6u ng=30
Vfd fd 0 1.0

XI y vx vref ictl en_h vdd 0 pre_hb integ
Vy ys 0 dc {vdd/2} ac 1
Vym ys y 0
Vvx vx 0 dc {vdd/2} ac 0

.control
op
let ictl_na = 1e9*i(Vic)
print ictl_na
set ictl = "$&ictl_na"
ac lin 1 1 1
let g2 = real(i(Vym))
set g2v = "$&g2"
alter @Vy[acmag] = 0
alter @Vvx[acmag] = 1
ac lin 1 1 1
let g2 = $g2v
let c2 = -imag(i(Vym))/(2*pi)
let c2_pf = c2*1e12
let r2_gohm = 1e-9/g2
let fl_hz = g2/(2*pi*c2)
if ($ictl lt 5) | ($ictl gt 20)
  let fl_hz = -1
end
print c2_pf r2_gohm fl_hz
.endc
.end
