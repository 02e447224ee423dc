integ_cutoff: low cutoff f_L of the DC-suppression integrator (ota_fc + integ + dac), codes 0, 1, 17, 255 and fast
* Plain deck. The sign-off tool inserts the models, .temp, .param vdd and the cell netlists
* (ota_fc, integ, dac); this deck only instantiates them.
*
* Arrangement (as in the macro): A2 (ota_fc) inp = va, inn = y, out = vx; integ: C2 y-vx, R2 y-vref;
* dac sinks I_ctl from ictl. Ideal 0.5 uA sinks stand in for bias at A2's ib and the DAC's iref.
* va is driven through 750 kOhm (Thevenin resistance of the 3R:R attenuator, R = 1 MOhm); vx is
* loaded with Ra = 625 kOhm to vref.
* The outer (TIA) loop that fixes vx at DC is replaced by two DC-only elements:
*  - Es: va follows vref - 1e-3 (vx - vref); its loop gain through the integrator crosses 1 near
*    1e-3 f_L, so it does not touch the response at f_L;
*  - Ldc = 1e15 H from y to vref fixes y for the operating point; at 0.05 Hz it is 3e14 Ohm against
*    R2 <= 3e10 Ohm.
* f_L is where |(vx - va)/va| = 1, i.e. |1/(s R2 C2)| = 1: f_L = 1/(2 pi R2 C2).
* fl_fast_hz is taken at code 17 (the settle code); fast adds to the code current.
* A failed operating point (y not held at vref, or vx out of range) or no crossing prints -1.
* Newton needs more than the default iterations here (GOhm nodes in the pseudo-resistor): itl1=2000;
* gmin 1e-13 keeps the junction shunts well below the pA currents of R2 at code 0.

.param code=0 fast=0
.option itl1=2000 gmin=1e-13

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Ven en_h 0 {vdd}
Iba2 iba2 0 0.5u
Ibd ibd 0 0.5u
Vf0 fc0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vf1 fc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vf2 fc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vf3 fc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vf4 fc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vf5 fc5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vf6 fc6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vf7 fc7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Vfa fa 0 {vdd*fast}

XA2 vdd 0 va y vx iba2 en_h ota_fc
* pre_hb at vdd: the C2 reset that acts during precharge is off
XI y vx vref ictl en_h vdd 0 vdd integ
XD fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fa ibd ictl vdd 0 dac
Rl vx vref 625k
Es s0 vref vref vx 1e-3
Vac s s0 dc 0 ac 1
Rs s va 750k
Ldc y vref 1e15

.control
* ---- code 0 (always-on unit alone)
alterparam code=0
alterparam fast=0
reset
set okop = 0
op
let ok = (abs(v(y)-v(vref)) lt 1e-6) & (abs(v(vx)-v(vref)) lt 0.3)
set okop = "$&ok"
ac dec 40 0.05 20k
let h = mag((v(vx)-v(va))/v(va))
let f = real(frequency)
let fl = -1
let n = length(h)
let k = 0
while k < n - 1
  if (h[k] ge 1) & (h[k+1] lt 1) & (fl lt 0)
    let t = ln(h[k])/(ln(h[k]) - ln(h[k+1]))
    let fl = f[k]*exp(t*ln(f[k+1]/f[k]))
  end
  let k = k + 1
end
if $okop eq 0
  let fl = -1
end
echo "fl_code0_hz = $&fl"
* ---- code 1
alterparam code=1
alterparam fast=0
reset
set okop = 0
op
let ok = (abs(v(y)-v(vref)) lt 1e-6) & (abs(v(vx)-v(vref)) lt 0.3)
set okop = "$&ok"
ac dec 40 0.05 20k
let h = mag((v(vx)-v(va))/v(va))
let f = real(frequency)
let fl = -1
let n = length(h)
let k = 0
while k < n - 1
  if (h[k] ge 1) & (h[k+1] lt 1) & (fl lt 0)
    let t = ln(h[k])/(ln(h[k]) - ln(h[k+1]))
    let fl = f[k]*exp(t*ln(f[k+1]/f[k]))
  end
  let k = k + 1
end
if $okop eq 0
  let fl = -1
end
echo "fl_code1_hz = $&fl"
* ---- code 17 (about 10 Hz, the settle code)
alterparam code=17
alterparam fast=0
reset
set okop = 0
op
let ok = (abs(v(y)-v(vref)) lt 1e-6) & (abs(v(vx)-v(vref)) lt 0.3)
set okop = "$&ok"
ac dec 40 0.05 20k
let h = mag((v(vx)-v(va))/v(va))
let f = real(frequency)
let fl = -1
let n = length(h)
let k = 0
while k < n - 1
  if (h[k] ge 1) & (h[k+1] lt 1) & (fl lt 0)
    let t = ln(h[k])/(ln(h[k]) - ln(h[k+1]))
    let fl = f[k]*exp(t*ln(f[k+1]/f[k]))
  end
  let k = k + 1
end
if $okop eq 0
  let fl = -1
end
echo "fl_code17_hz = $&fl"
* ---- code 255
alterparam code=255
alterparam fast=0
reset
set okop = 0
op
let ok = (abs(v(y)-v(vref)) lt 1e-6) & (abs(v(vx)-v(vref)) lt 0.3)
set okop = "$&ok"
ac dec 40 0.05 20k
let h = mag((v(vx)-v(va))/v(va))
let f = real(frequency)
let fl = -1
let n = length(h)
let k = 0
while k < n - 1
  if (h[k] ge 1) & (h[k+1] lt 1) & (fl lt 0)
    let t = ln(h[k])/(ln(h[k]) - ln(h[k+1]))
    let fl = f[k]*exp(t*ln(f[k+1]/f[k]))
  end
  let k = k + 1
end
if $okop eq 0
  let fl = -1
end
echo "fl_code255_hz = $&fl"
* ---- fast at the settle code 17
alterparam code=17
alterparam fast=1
reset
set okop = 0
op
let ok = (abs(v(y)-v(vref)) lt 1e-6) & (abs(v(vx)-v(vref)) lt 0.3)
set okop = "$&ok"
ac dec 40 0.05 20k
let h = mag((v(vx)-v(va))/v(va))
let f = real(frequency)
let fl = -1
let n = length(h)
let k = 0
while k < n - 1
  if (h[k] ge 1) & (h[k+1] lt 1) & (fl lt 0)
    let t = ln(h[k])/(ln(h[k]) - ln(h[k+1]))
    let fl = f[k]*exp(t*ln(f[k+1]/f[k]))
  end
  let k = k + 1
end
if $okop eq 0
  let fl = -1
end
echo "fl_fast_hz = $&fl"
.endc
.end
