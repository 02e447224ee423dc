# vitrim

vitrim is a transimpedance amplifier hard macro for electrochemical impedance spectroscopy
(EIS) biosensor chips on IHP SG13G2. It turns the sub-nA AC current of one working electrode,
from 1 Hz to 1 kHz, into a voltage at a trimmed 1 GΩ, rejects up to ±0.9 nA of DC electrode
leakage and wakes from power-down within 2 ms. The gigaohm is not a resistor: an active
two-stage transconductor in the feedback path (two op-amps and a small rppd divider) makes it
as a 625 kΩ resistor times two matched ratios of 20 and an attenuation of 4, so the gain rests on
matching rather than on a giant resistor. The analog core uses sg13_hv devices only and runs from
3.0 to 3.6 V over 0 to 70 °C.

## Block diagram

```
                        +------------[Cf 114 fF]-------------+
                        +--[precharge 1M || 2.3p, while pre]-+
  Randles cell          |    +----+                          |    +--------+
  vref-[1k]-+-[10M]-+   +----|-   |                          |    |        |
            +-[1nF]-+--iin---|  A1|----------------------- vo ---| buffer |--+-- vout (10 pF)
                       vref--|+   |                               +--------+  |
                             +----+                                           |
  attenuator    vout -[3R]- va -[R]- vref                       (k = 1/4) <---+
  integrator    A2: (+) va, (-) y, out vx;  C2 10 pF y--vx;  R2 y--vref (pseudo-resistor)
  transconductor
     vx -[Ra, tz trim]- n3 -[Rb2]- v3 -[20 Rb2]- n4 -[Rb1]- v4 -[20 Rb1]- iin
     A3: (-) n3, (+) vref, out v3          A4: (-) n4, (+) vref, out v4
  bias (beta multiplier, start-up, ok) -> A1 A2 A3 A4 buffer DAC;  DAC(fc, fast) -> R2
  level shifters vddd -> vdd: en pre fast tz[3:0] fc[7:0];  vdd -> vddd: ok
```

In the passband vout − vref = −I_in·Req with Req = M1·M2·Ra/k = 20 · 20 · 625 kΩ · 4 = 1 GΩ.
A3 holds n3 at vref, so Ra's current flows on through Rb2 and sets v3; a twentieth of it
passes through MRb2 (20 Rb2) into n4, where A4 does the same with Rb1 and MRb1. The current fed
back into iin is then Ra's current divided by 400. The integrator follows the attenuated output,
so vx carries a quarter of the signal and of the leakage. Below f_L = 1/(2π·R2·C2) the integrator takes over and nulls any DC at vout. The
design basis is "CMOS Transimpedance Amplifier for Biosensor Signal Acquisition" (Ibrahim,
University of Waterloo, 2014), sections 3.2 (feedback transconductor), 3.3 (low-frequency
suppression) and 4.3 (amplifiers).

## Results

Every figure below comes from one `signoff run signoff/vitrim.toml` in a clean clone (the CI run)
on the schematic netlists of the leaf cells through the hand-written top level (no layout is extracted yet), with the wake
controller running in ngspice's d_cosim where the bench names it. Corners: tt (3.3 V, 27 °C),
ss_cold (ss, wcs passives, 3.0 V, 0 °C), ff_hot (ff, bcs passives, 3.6 V, 70 °C).

| row | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| transimpedance at the default code (GΩ) | function | 0.991 | 1.087 | 0.898 | 0.95–1.05 at tt, 0.80–1.25 | met |
| transimpedance error after trim, 0–70 °C, 3.0–3.6 V (%) | trim | ≤ 0.98 | ≤ 0.95 | ≤ 1.31 | ≤ 5 | met |
| same, 20 mismatch samples at tt (%) | trim | ≤ 0.93 | | | ≤ 5 | met (yield 20 of 20) |
| pre-trim transimpedance at 27 °C, 3.3 V (GΩ) | trim | 0.995 | 1.094 | 0.895 | reported | σ/mean 0.27 % over 20 samples |
| upper −3 dB edge (Hz) | ac | 2043 | 1713 | 2447 | ≥ 1000 | met on the schematic; extracted core pending |
| output move for ±0.9 nA DC (mV) | dc | 0.029 | 0.109 | 0.069 | ≤ 20 | met; ≤ 0.14 over 20 samples |
| low cutoff at code 0 (Hz) | cutoff | 0.52 | 0.40 | 0.73 | ≤ 1 (stretch 0.7) | met; the stretch row misses at ff_hot |
| low cutoff at code 255 (Hz) | cutoff | 145 | 110 | 194 | ≥ 100 | met |
| settling from enable to 10 mV, 10 Hz code (ms) | settle | 0.64 | 0.13 | 0.66 | ≤ 2 | met; ≤ 0.90 over 10 samples |
| settling after a late vdd, vddd first (ms) | order | 0.59 | 0.08 | 0.62 | ≤ 2 (own row) | met; pre starts 58 µs after vdd |
| input noise, 1 Hz–1 kHz, .noise estimate (pA rms) | noise | 3.52 | 3.45 | 3.68 | ≤ 30 | met on the schematic; extracted core pending |
| supply current, enabled (µA) | supply | 41.3 | | | ≤ 100 at tt | met |
| power-down current at 70 °C (nA) | supply | 0.53 | 0.24 | 2.99 | ≤ 50 | met |
| TIA loop phase margin (°) | stb | 60.8 | 62.4 | 59.1 | ≥ 45 | met |
| TIA loop with fast held (°) | stb | 57.8 | 59.8 | 55.6 | ≥ 45 | met |
| integrator amplifier loop (°) | stb | 63.8 | 65.5 | 61.4 | ≥ 45 | met |
| transconductor stages A3, A4 (°) | stb | 85.4, 64.2 | 88.5, 68.4 | 81.3, 59.1 | ≥ 45 | met |
| output buffer, 10 pF (°) | stb | 66.6 | 70.5 | 61.8 | ≥ 45 | met |
| bias start-up, ramp or en edge (µs) | startup | 6.4 | 7.0 | 5.8 | ≤ 50 | met |
| A1 open-loop gain (dB) | a1_gain | 121.8 | 122.5 | 118.0 | ≥ 100 | met |
| model agreement, linearity; logic bench, reset, flow | — | | | | | not built yet |

Printed alongside (same run): the TIA margin with pre held is 115°, 107° and 121°, and with the
input open 75°, 76° and 73° (tt, ss_cold, ff_hot); the function bench's THD at 0.8 nApp is 0.15 %,
0.08 % and 0.16 %, and vx spans −0.027 to −0.229 V about vref at tt with 0.5 nA of DC; the cutoff at
code 1 is 1.03 Hz at tt. The simulation's rppd resistors make thermal noise (the rppd_noise bench
reads 1.000 of √(4kTR) at every corner), so the noise figure counts them. Everything not yet met or
built is listed in `signoff/pending`.

## Pins

| pin | kind | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0–3.6 V, 0 | analog supply; vss is the substrate |
| vddd | supply | 1.08–1.32 V | input side of the level shifters only |
| vref | in | vdd/2 | mid-rail reference, low impedance |
| iin | in | ≈ vref | working electrode, virtual ground |
| vout | out | vref ± 1.1 V | buffered output into 10 pF; high impedance in power-down |
| en | in, vddd | 0/1 | 0 = power-down: bias off, C2 clamped to vref |
| pre | in, vddd | 0/1 | 1 = precharge: 1 MΩ ∥ 2.3 pF across A1, and 8 kΩ + 20 pF from iin to vref |
| fast | in, vddd | 0/1 | 1 = fast settle: f_L ≈ 1 kHz for any code |
| ok | out, vddd | 0/1 | bias good |
| tz[3:0] | in, vddd | static | Ra trim, 1.76 % a step, default 8 |
| fc[7:0] | in, vddd | static | f_L ≈ 0.55 Hz·(code + 1), default 17 (10 Hz) |

The wake controller `vitrim_wake` (rtl/vitrim_wake.sv, 32.768 kHz clock) raises en on
en_req, waits for ok, then holds pre for 3 cycles (92 µs), fast for 52 cycles from the start of pre
(1.59 ms) and raises ready after 66 (2.01 ms).

## Using the repository

Two commands do all the set-up on a fresh machine with the IHP SG13G2 kit under PDK_ROOT: each
builds the xschem netlists and the wake controller from source and makes its own Python virtual
environment from requirements.txt.

```
make typical     # the main job: the whole circuit at the typical corner, wake logic acting
make check       # the tests: unit tests of the measurement code, then signoff run on each configuration
```

CI runs `.ci/run`, which installs the apt packages that a bare machine lacks and then calls
`make check`. A whole `make check` takes about 20 minutes on 8 cores.

The project needs these tools of the machine image: ngspice 45 with d_cosim and Icarus
Verilog support, xschem, Icarus Verilog, and `signoff`, the sign-off command. `signoff run
signoff/vitrim.toml` judges every row of the specification; only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

| path | contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/vitrim.spice | top level, hand-written SPICE |
| rtl/ | wake controller, SystemVerilog |
| benches/ | ngspice decks (benches/include holds the shared bench fixtures) |
| vitrim/ | Python: stability probe, trim, post scripts, measurements |
| signoff/ | sign-off configuration, the locked limits, the open items |
| tests/ | unit tests, test cases and planted faults |
| layout/ | the drawn core: Magic Tcl script and its helpers |
| crossings/, records/ | long runs outside CI: the crossings of the specification's ranges, the review's cases |
| docs/ | design review with the runs that show each case, failures met in design, layout, crossings, records |
