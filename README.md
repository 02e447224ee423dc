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
  fast gain     vout -[Rg = 4 Ra, while fast]- n3   (transimpedance 500 MOhm while fast)
  bias (beta multiplier, start-up, ok) -> A1 (1 uA) A2 A3 A4 buffer DAC;  DAC(fc, fast) -> R2
  level shifters vddd -> vdd: en pre fast tz[3:0] fc[7:0];  vdd -> vddd: ok
```

In the passband vout − vref = −I_in·Req with Req = M1·M2·Ra/k = 20 · 20 · 625 kΩ · 4 = 1 GΩ.
A3 holds n3 at vref, so Ra's current flows on through Rb2 and sets v3; a twentieth of it
passes through MRb2 (20 Rb2) into n4, where A4 does the same with Rb1 and MRb1. The current fed
back into iin is then Ra's current divided by 400. The integrator follows the attenuated output,
so vx carries a quarter of the signal and of the leakage. Below f_L = 1/(2π·R2·C2) the integrator takes over and nulls any DC at vout.
While fast is held, Rg (4 Ra) joins vout to n3 beside Ra, so the transimpedance is 500 MΩ and
Cf's pole moves up twofold; with A1 at twice the GBW that Cf was sized for, the upper pair then
stays near Butterworth, and the DC loop can run with 3.5 times the former fast current
(1.75 µA from the DAC) and still settle without ringing (docs/failures.md). The
design basis is "CMOS Transimpedance Amplifier for Biosensor Signal Acquisition" (Ibrahim,
University of Waterloo, 2014), sections 3.2 (feedback transconductor), 3.3 (low-frequency
suppression) and 4.3 (amplifiers).

## Results

Every figure below comes from the clean-clone CI run of commit 5a6abc5 (`.ci/run` with an empty
HOME: every configuration in signoff/), unless its line names another run. The macro's benches simulate the extracted
netlists of the three drawn blocks (tcore: divider, A3, A4 and trim switches; ota_in: A1 with Cf;
integ: R2, C2 and their clamps; parallel fingers joined by layout/merge.py) with the schematic
netlists of the other leaf cells through the hand-written top level, with the wake controller
running in ngspice's d_cosim where the bench names it; the block benches (a1_gain, startup,
rppd_noise) run one leaf cell's schematic; the model bench runs the leaf cells and the core's
sub-cells alone from their schematics, and the whole macro beside them. In the netlist column,
"3 drawn" means the macro with tcore, ota_in and integ extracted. Corners: tt (3.3 V, 27 °C),
ss_cold (ss, wcs passives, 3.0 V, 0 °C), ff_hot (ff, bcs passives, 3.6 V, 70 °C). Rows marked
(own) are the project's rows beyond the specification's; a range is the least and greatest over
the row's temperatures, supplies, codes, signs or mismatch samples.

| row | bench | netlist | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| transimpedance at the default code (GΩ) | function | 3 drawn | 0.987 | 1.081 | 0.893 | 0.95–1.05 at tt, 0.80–1.25 | met |
| transimpedance error after trim, 0–70 °C, 3.0–3.6 V (%) | trim | 3 drawn | ≤ 1.51 | ≤ 2.08 | ≤ 0.57 | ≤ 5 | met |
| same, 20 mismatch samples at tt (%) | trim | 3 drawn | ≤ 0.93 | | | ≤ 5 | met; ≤ 1.71 at 0 °C/3.6 V and 70 °C/3.0 V (own) |
| pre-trim transimpedance at 27 °C, 3.3 V (GΩ) | trim | 3 drawn | 0.990 | 1.086 | 0.891 | reported | σ/mean 0.19 % over 20 samples at tt |
| low cutoff's distance from 10 Hz after trim, 0–70 °C, 3.0–3.6 V (%, own) | trim | 3 drawn | ≤ 5.1 | ≤ 2.3 | ≤ 3.1 | ≤ 10 | met; ≤ 5.9 over 20 samples at tt and the two extremes |
| trim yield, both codes in spec over 0–70 °C, 3.0–3.6 V | trim | 3 drawn | 20 of 20 | | | reported | 20 samples at tt |
| upper −3 dB edge (Hz) | ac | 3 drawn | 2020 | 1659 | 2396 | ≥ 1000 | met |
| output move for ±0.9 nA DC (mV) | dc | 3 drawn | 0.053 | 0.101 | 0.116 | ≤ 20 | met; ≤ 0.115 over 20 samples at tt, ≤ 0.107 over 10 at ss_cold and ff_hot (own) |
| settled \|vout − vref\| at 70 °C, codes 0 and 17 (mV, own) | dc | 3 drawn | 0.06–0.36 | −0.34–0.00 | 0.10–0.87 | −2 to 2 | met |
| low cutoff at code 0 (Hz) | cutoff | 3 drawn | 0.61 | 0.49 | 0.82 | ≤ 1 (stretch 0.7) | met; the stretch row misses at ff_hot |
| same, 20 samples at ss_cold and ff_hot (Hz, own) | cutoff | 3 drawn | | 0.45–0.57 | 0.76–0.91 | ≤ 1 | met |
| low cutoff at code 255 (Hz) | cutoff | 3 drawn | 162 | 130 | 206 | ≥ 100 | met |
| same, 20 samples at ss_cold and ff_hot (Hz, own) | cutoff | 3 drawn | | 117–151 | 189–233 | ≥ 100 | met |
| settling from enable to 10 mV, 10 Hz code (ms) | settle | 3 drawn | 0.44 | 0.43 | 0.42 | ≤ 2 | met; ≤ 0.48 over 10 samples at tt |
| same with ±0.9 nA of leakage from power-up (ms, own) | settle | 3 drawn | 0.79–0.80 | 0.69–0.86 | 0.71–0.72 | ≤ 2 | met; ≤ 0.91 over 10 samples at ss_cold, +0.9 nA |
| \|vout − vref\| 2 ms after enable with ±0.9 nA (mV, own) | settle | 3 drawn | 1.56–1.59 | 1.59–1.61 | 1.42 | ≤ 10 | met |
| same, fast held 1 ms from en as the specification's controller does (mV, own) | settle | 3 drawn | 1.00–2.12 | 1.04–2.15 | 1.04–1.50 | ≤ 10 | met |
| settling after a late vdd, vddd first (ms, own) | order | 3 drawn | 0.39 | 0.39 | 0.37 | ≤ 2 | met; pre starts 58 µs after vdd |
| input noise, 1 Hz–1 kHz, .noise estimate (pA rms) | noise | 3 drawn | 3.12 | 3.02 | 3.32 | ≤ 30 | met |
| supply current, enabled (µA) | supply | 3 drawn | 78.1 | | | ≤ 100 at tt | met |
| power-down current at 70 °C (nA) | supply | 3 drawn | 5.58 | 5.26 | 7.51 | ≤ 50 | met |
| input current for 10 mV of vdd ripple, 1 Hz–1 kHz (pA, own) | ac | 3 drawn | 3.33 | 3.04 | 5.46 | ≤ 10 | met |
| same for 10 mV on vref, at 1 kHz (pA, own) | ac | 3 drawn | 133 | 140 | 125 | reported | |
| same for 10 mV on vss, vdd and vref held, at 1 kHz (pA, own) | ac | 3 drawn | 14.7 | 16.2 | 11.9 | reported | |
| vout peak after a 10 mV vdd step, 1 µs edges (mV, own) | ac | 3 drawn | 3.73 | 3.24 | 6.97 | reported | |
| white vref noise whose input share is 3 pA rms (µV/√Hz, own) | ac | 3 drawn | 11.9 | 11.2 | 12.9 | reported | |
| TIA loop phase margin (°) | stb | 3 drawn | 68.8 | 70.5 | 68.3 | ≥ 45 | met |
| TIA loop with fast held (°) | stb | 3 drawn | 53.8 | 56.2 | 52.4 | ≥ 45 | met |
| TIA loop with pre held, electrode open (°, own) | stb | 3 drawn | 49.1 | 47.7 | 48.8 | ≥ 45 | met |
| integrator amplifier loop (°) | stb | 3 drawn | 63.4 | 65.2 | 61.0 | ≥ 45 | met |
| transconductor stages A3, A4 (°) | stb | 3 drawn | 84.5, 63.2 | 87.3, 67.2 | 80.7, 58.3 | ≥ 45 | met |
| output buffer, 10 pF (°) | stb | 3 drawn | 66.7 | 70.5 | 62.0 | ≥ 45 | met |
| bias start-up, ramp or en edge (µs) | startup | schematic | 6.7 | 7.4 | 6.1 | ≤ 50 | met |
| A1 open-loop gain at 1 µA (dB, own) | a1_gain; ota_in.toml | schematic; extracted | 118.8 | 121.5 | 109.9 | ≥ 100 | met |
| rppd noise against √(4kTR) (own) | rppd_noise | schematic | 1.000 | 1.000 | 1.000 | 0.95–1.05 | met |
| core current gain against 1/400 at 250 Hz (%, own) | gain (signoff/tcore.toml) | extracted | −0.011 | −0.009 | −0.018 | ±1 | met |
| integrator's cutoff at code 17, integ alone (Hz, own) | integ.toml | extracted | 10.98 | 10.76 | 11.01 | 7.03–18 | met |
| wake controller against its model (mismatching cycles) | logic | RTL, Icarus | 0 | | | 0 | met |
| wake controller outputs unknown after reset | logic | RTL, Icarus | 0 | | | 0 | met |
| model transimpedance against the transistors at 250 Hz (%) | model | blocks; whole macro | 1.16 | 0.99 | 1.33 | ≤ 3 | met |
| linearity error at 0.8 nApp, on the model (%) | model | blocks | 0.0006 | 0.0011 | 0.0012 | ≤ 1.1 (stretch) | met |
| wake controller flow: violations; setup, hold slack (ns); derate (%) | flow | routed, slow and fast Liberty | 0; 99.62, 0.119; 5 | | | 0; ≥ 0, ≥ 0; ≥ 5 | met |

The same run prints more figures. The function bench's THD at 0.8 nApp is 0.24 % at tt, and vx
spans −0.030 to −0.231 V about vref with 0.5 nA of DC. The TIA's margin with pre held and the
Randles source is 103°, 98° and 108°, and with the input open and pre low 66°, 68° and 64° (tt,
ss_cold, ff_hot). The simulation's rppd resistors make thermal noise, so the noise figure counts
them. Nothing is open in `signoff/pending`. The datasheet, docs/datasheet.md, gathers every row
at each corner with its source, the trim, the wake, the model's curves and the layout.

The design review's long runs outside CI are in docs/records.md (A1's offset forced to ±3σ, the
full leakage under the tone, the settled DC shift, the recovery from 2 nA), the specification's
crossings (slow and cold at both supplies, fast and hot at the low supply, passives against
transistors) in docs/crossings.md. Both were run on earlier commits, which each record names, and
have not been run again since A1 went to 1 µA and fast mode gained Rg. The review's cases and the
run that shows each are in docs/design_review.md, the failures met in design in docs/failures.md.

## Model

vitrim/model.py is the macro as its equations (design basis, sections 3.2, 3.3 and 4.3):
Req = M1·M2·Ra/k, with Ra from the trim segments and the switches' on-resistance, A3's and A4's
finite gains in the transconductor, A2 and R2 in the integrator (f_L = g2/(2π C2), g2 = I_ctl/V_R,
I_ctl = I_u (1 + code)), A1, Cf and the Randles source at iin, the noise of each resistor and
amplifier referred to the input, and the static loop with each rppd segment at its own common mode
for the linearity. Its parameters come from block runs that the bench `model` makes at the same
corner through the sign-off netlists (benches/model): the bias cell's currents; the divider's
segments and the trim switches at five common modes; A1 to A4 in place, each loaded as in the
macro; A1's, A3's and A4's input noise; A1's and A2's static curves; the DAC with the integrator at
codes 0, 17 and 255. The same run simulates the whole macro at 250 Hz. In the run of the results
table the model reads 1.001, 1.092 and 0.910 GΩ against the transistors' 0.990, 1.082 and 0.898 GΩ
(tt, ss_cold, ff_hot): 1.16, 0.99 and 1.33 % apart (model_agreement, ≤ 3 %). Its other figures
beside the transistors' benches: noise 3.09, 2.99, 3.28 pA rms (noise bench 3.12, 3.02, 3.32); f_L
at code 0 0.61, 0.49, 0.80 Hz (cutoff bench 0.61, 0.49, 0.82) and at code 255 160, 128, 203 Hz
(162, 130, 206); upper edge 1864, 1535, 2208 Hz (ac bench 2020, 1659, 2396). Its linearity error
at 0.8 nApp is at most 0.0012 % (model_linearity, stretch ≤ 1.1 %). A model bench run takes about 40 CPU-seconds a
corner. `make model-records` runs the long records on the model at tt (the linearity against the
input's amplitude up to the amplifiers' range, the noise density from 0.1 Hz to 100 kHz with its
parts); docs/records.md keeps them.

## Production trim

vitrim/trim.py sets both codes from two tester measurements at 27 °C and 3.3 V with the default
codes (tz 8, fc 17): |Tz| at 250 Hz, and |Tz| at 10 Hz. The tz code follows from the first by the
law Ra = 548 kΩ + 11 kΩ (15 − tz), since Tz ∝ Ra. The second gives f_L at code 17 through the
first-order lower edge, f_L = 10 Hz · √((Tz₂₅₀/Tz₁₀)² − 1), and the fc code is the one whose f_L,
proportional to 1 + code (the DAC's law), is nearest 10 Hz. The transistors then run at both codes
(from the tester's point, 1 ms on at the new fc code, vitrim.opstart.resume) and are checked at the
run's temperature and supply: |Tz| at 250 Hz, and the low −3 dB edge from the peak of a sweep, as
the cutoff bench finds it. A mismatch sample is checked also at 0 °C with 3.6 V and at 70 °C with
3.0 V, the two corners of the range that bound f_L and Tz at tt, and counts toward the yield only
if every check has Tz within 1 GΩ ± 5 % and f_L within 10 Hz ± 10 %.

The cutoff's tolerance, 10 Hz ± 10 %, is the project's own (rows cutoff_trimmed and
cutoff_trimmed_mismatch): a code step near code 17 is 5.6 %, so the nearest code lands within
2.8 %; the two-point estimate reads 1–2 % below the edge found from the peak; and the trimmed edge
moves by a few per cent over 0–70 °C and 3.0–3.6 V at each corner. In the run of the results
table the worst of the 20 samples at tt reads 5.9 % (sample 18, over its three checks), the
nominal corners at most 5.1, 2.3 and 3.1 % (tt, ss_cold, ff_hot). The trimmed Tz error is at most
1.51, 2.08 and 0.57 % over the range at the corners and 1.71 % over the samples and their two extremes; the yield is 20
of 20. `make trim-corners` runs the same procedure over 20 samples at ss_cold and at ff_hot,
outside CI (docs/records.md, on the DAC of commit af9dbba, before A1 went to 1 µA and fast mode
gained Rg): 20 of 20 at both, worst cutoff error 5.65 % at ss_cold and 5.08 % at ff_hot.

## Layout

Three blocks are drawn in Magic, each by one Tcl script (layout/*.tcl, shared procedures in
layout/draw.tcl), and each passes DRC, LVS and capacitance extraction in its own configuration
(signoff/tcore.toml, ota_in.toml, integ.toml), whose short bench runs on the extraction. The
feedback transconductor (tcore): the rppd divider in one array with its matched units interleaved
about a common centre and dummies at both ends, A3 and A4 with interdigitated input pairs, the
trim switches at the n3 end, and a substrate guard ring; the planted layout fault (a unit of the
attenuator wired into the wrong leg) is caught by LVS. A1 with Cf (ota_in): the input pair
common-centroid in two rows with end dummies in its own n-well on the tail, Cf beside the inn pin.
The integrator (integ): R2's four stages side by side, C2 as two 5 pF cmim, every well of R2 on
vref. Areas in the same run: tcore 105,407 µm², ota_in 50,023 µm², integ 46,980 µm². The other
leaf cells (bias, DAC, buffer, A2, precharge, fastgain, level shifters) are schematics.
docs/layout.md describes the floorplans.

![tcore layout](docs/tcore_layout.png)
![ota_in layout](docs/ota_in_layout.png)
![integ layout](docs/integ_layout.png)

## Pins

| pin | kind | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0–3.6 V, 0 | analog supply; vss is the substrate |
| vddd | supply | 1.08–1.32 V | input side of the level shifters only |
| vref | in | vdd/2 | mid-rail reference, low impedance |
| iin | in | ≈ vref | working electrode, virtual ground |
| vout | out | vref ± 1.1 V | buffered output into 10 pF; high impedance in power-down |
| en | in, vddd | 0/1 | 0 = power-down: bias off, C2 clamped to vref |
| pre | in, vddd | 0/1 | 1 = precharge: 1 MΩ ∥ 2.3 pF across A1, and 8 kΩ + 20 pF from iin to vref. Needed at every wake: high for 3 clock cycles (92 µs) after ok rises, as vitrim_wake raises it; with pre left low the wake can miss 10 mV at 2 ms (below) |
| fast | in, vddd | 0/1 | 1 = fast settle: transimpedance 500 MΩ (Rg) and 1.75 µA more I_ctl; held 1 ms from en it settles ±0.9 nA of leakage (settle_leak_fast_1ms) |
| ok | out, vddd | 0/1 | bias good |
| tz[3:0] | in, vddd | static | Ra trim, 1.76 % a step, default 8 |
| fc[7:0] | in, vddd | static | f_L ≈ 0.6 Hz·(code + 1) at tt, default 17 (10 Hz) |

pre at every wake: after each enable pre shorts C2 and settles iin and vo through the 1 MΩ path
before the DC loop starts. In settle runs of commit 0f5da4f with pre tied low
through 1 kΩ instead of driven by vitrim_wake, fast held 1 ms from en and ±0.9 nA of leakage
(a copy of the CI run's decks, outside CI), vout was 42 and 73 mV from vref 2 ms after enable at
ff_hot (−0.9 and +0.9 nA), failing the settling row, while tt and ss_cold were within 2.1 mV.

The wake controller `vitrim_wake` (rtl/vitrim_wake.sv, 32.768 kHz clock) raises en on
en_req, waits for ok, then holds pre for 3 cycles (92 µs), fast for 52 cycles from the start of pre
(1.59 ms) and raises ready after 66 (2.01 ms).

The controller takes ok only while en is high, through two flops, so pre rises three edges after
en at the earliest. Any edge that sees en_req low or the synchronised ok low ends the sequence and
empties the synchroniser, and the sequence starts again from zero. Ready is never raised early.

The testbench (rtl/tb, `make logic`, the signoff bench logic) runs the controller in Icarus beside
a model of this sequence written in the testbench, at the default timing and at two short ones
(pre, fast and ready at 2, 5 and 9 cycles, and at 1, 2 and 3) where the boundaries crowd together.
It compares en, pre, fast and ready after every clock edge and every reset. The directed part
puts each of reset, en_req low, ok low and ok glitches into every phase, held for 0 to 7 edges,
with ok early, on time or 40 cycles late, and a fixed-seed random part of en_req, ok and resets
follows. Inputs and reset move only between clock edges. A phase or a directed case that is never
reached counts as a failure. The reset test asserts rst_n with en_req and ok unknown, at power-up
and in idle, pre, fast, between fast and ready, and ready, and requires every output to be a known
0 while reset is held and known for 12 edges after the release. In the signoff run of the logic
bench (tt, once, about 2 CPU-seconds) the testbench ran 126,068 cycles and reached ready 283, 364
and 384 times at the three timings with failures = 0, and the reset test made 660 output checks
with unknown_outputs = 0. With the planted fault tests/faults/wake_fast_from_pre_end.patch (fast
counted from the end of pre) applied to a copy, `make logic` gives failures = 2335.

The controller goes through the stock OpenROAD flow of the ihp-sg13g2 platform by one script,
`flow/run.sh` (`make flow`, results in build/flow). It synthesises the RTL, places and routes it
on a 100 × 100 µm die (58 cells, 13 of them flops), runs the platform's KLayout DRC and then times
the routed design with its extracted parasitics. The repair and the timing use the slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty of the standard cells, which bound vddd, with a
5 % derate (`set_timing_derate -early 0.95 -late 1.05` in flow/constraint.sdc). The derate is
measured back from OpenSTA as the ratio of a register path's arrival with and without it. In the run of
the results table the bench `flow` printed 0 violations (0 from the detailed router, 0 antenna
nets, 0 from KLayout), a worst setup slack of 99.62 ns at the slow corner (the 100 ns bound on the
asynchronous ok; clocked paths have about 30.5 µs), a worst hold slack of 0.119 ns at the fast
corner and a derate of 5 %, so the four flow rows are met. KLayout's 15 errors of the global
density and coverage rules are left out of the count, since they hold for the whole chip after
fill. The controller's leakage from the fast Liberty alone is 25.1 nW (47.6 nW from the slow
Liberty at 125 °C; the fast Liberty of the kit is at −40 °C, so the slow one bounds it). It sits in
the chip's always-on domain and is not part of the macro's power-down row. The fill cells have no
decaps. A flow run takes about 1 CPU-minute on 2 cores.

## Using the repository

Two commands do all the set-up on a fresh machine with the IHP SG13G2 kit under PDK_ROOT: each
builds the xschem netlists and the wake controller from source and makes its own Python virtual
environment from requirements.txt.

```
make typical     # the main job: the whole circuit at the typical corner, wake logic acting
make check       # the tests: unit tests of the measurement code, then signoff run on each configuration
```

CI runs `.ci/run`, which installs the apt packages that a bare machine lacks and then calls
`make check`, which runs the four configurations in signoff/ side by side. The CI run of commit
5a6abc5 in a clean clone with an empty HOME (A1, the integrator and the core extracted in every
macro bench, their fingers joined by layout/merge.py) took 19 minutes 44 seconds of wall time and
144 CPU-minutes (8575 s user, 82 s system) on 8 cores, with SIGNOFF PASS on all four; it is the
run that the results table quotes. That is within the project's CI budget of 150 CPU-minutes and
25 minutes, but not on every run: the next clean-clone run, of commit 8950a83 (documents only,
the same figures), took 152 CPU-minutes (9048 s user, 84 s system) and 20 minutes 53 seconds,
and earlier runs of the same benches took more (commit 61b3f29: 185 CPU-minutes and 25 minutes 49
seconds; commit c517393: 209 CPU-minutes and 28 minutes 50 seconds). The CPU budget is unmet. Attempts so far: the configurations
side by side; the drawn blocks' parallel fingers joined (a settle run 87 s instead of 135 s alone;
the whole CI 263 CPU-minutes before, 192 after, at commit f11f717). Where the time goes (run of
commit f11f717): settle 46 CPU-minutes over 29 runs, trim 40 over 41, cutoff 36 over 43, dc 29
over 49, function 15 over 3; the row settle_leak_fast_1ms has since added 6 settle runs. The
earlier run of commit 9896299 (core alone extracted) took 128 CPU-minutes.

Outside CI: `make crossings` and `make records` (the review's long runs), `make trim-corners` (the
trim over mismatch at the extreme corners), `make model-records` (the model's long records), and
`make datasheet`, which writes docs/datasheet.md and its plots from the last `make signoff` run.

The project needs these tools of the machine image: ngspice 45 with d_cosim and Icarus
Verilog support, xschem, Icarus Verilog, OpenROAD-flow-scripts under FLOW_HOME (OpenROAD,
Yosys, KLayout) for the wake controller's flow, and `signoff`, the sign-off command. `signoff run
signoff/vitrim.toml` judges every row of the specification; only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

| path | contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/vitrim.spice | top level, hand-written SPICE |
| rtl/ | wake controller, SystemVerilog |
| flow/ | the wake controller's OpenROAD flow: configuration, constraints, driver script |
| benches/ | ngspice decks (benches/include holds the shared bench fixtures) |
| vitrim/ | Python: the model and its bench, the production trim, stability probe, post scripts, measurements, the flow's report reader, the datasheet generator |
| signoff/ | sign-off configuration, the locked limits, the open items |
| tests/ | unit tests, test cases and planted faults |
| layout/ | the drawn core: Magic Tcl script and its helpers |
| crossings/, records/ | long runs outside CI: the crossings of the specification's ranges, the review's cases |
| docs/ | datasheet (generated, with its plots), design review with the runs that show each case, failures met in design, layout, crossings, records |
