# vitrim datasheet

vitrim is a 1 GΩ transimpedance amplifier hard macro on IHP SG13G2 for electrochemical impedance
spectroscopy biosensor chips. It turns the sub-nA AC current of one working electrode, from 1 Hz
to 1 kHz, into a voltage, rejects up to ±0.9 nA of DC electrode leakage, and wakes from power-down
in under 2 ms. The gigaohm is made by an active two-stage transconductor in the feedback path,
Req = M1·M2·Ra/k = 20 · 20 · 625 kΩ · 4, so it rests on matched ratios of one rppd unit rather
than on a giant resistor. The analog core is sg13_hv only, 3.0–3.6 V, 0–70 °C.

Every figure here comes from {{run}}, unless its line names another run. Sources: "transistors"
is the whole macro in ngspice with the three drawn blocks (tcore: divider, A3, A4, trim switches;
ota_in: A1 with Cf; integ: R2 and C2 with their clamps) as their extracted netlists and the other
leaf cells as schematics; "model" is vitrim.model with its
parameters from block runs at the same corner (bench model); "RTL" is the wake controller in
Icarus; "flow" is the stock OpenROAD flow of the wake controller. Corners: tt (3.3 V, 27 °C),
ss_cold (ss, wcs passives, 3.0 V, 0 °C), ff_hot (ff, bcs passives, 3.6 V, 70 °C).

## Pins and modes

| pin | kind | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0–3.6 V, 0 | analog supply; vss is the substrate |
| vddd | supply | 1.08–1.32 V | input side of the level shifters only |
| vref | in | vdd/2 | mid-rail reference, low impedance; its noise budget is under Supply and reference |
| iin | in | ≈ vref | working electrode, virtual ground |
| vout | out | vref ± 1.1 V | buffered output into 10 pF; high impedance in power-down |
| en | in, vddd | 0/1 | 0 = power-down: bias off, C2 clamped to vref |
| pre | in, vddd | 0/1 | 1 = precharge: 1 MΩ ∥ 2.3 pF across A1, and 8 kΩ + 20 pF from iin to vref. Needed at every wake: high for 3 clock cycles (92 µs) after ok rises, as vitrim_wake raises it; with pre left low the wake can miss 10 mV at 2 ms (below) |
| fast | in, vddd | 0/1 | 1 = fast settle: transimpedance 500 MΩ (Rg) and 1.75 µA more I_ctl; held 1 ms from en it settles ±0.9 nA of leakage (settle_leak_fast_1ms) |
| ok | out, vddd | 0/1 | bias good |
| tz[3:0] | in, vddd | static | Ra trim, 1.76 % a step, default 8 |
| fc[7:0] | in, vddd | static | f_L ∝ code + 1 (about 0.6 Hz·(code + 1) at tt), default 17 |

pre at every wake: after each enable pre shorts C2 and settles iin and vo through the 1 MΩ path
before the DC loop starts. In settle runs of commit 0f5da4f with pre tied low
through 1 kΩ instead of driven by vitrim_wake, fast held 1 ms from en and ±0.9 nA of leakage
(a copy of the CI run's decks, outside CI), vout was 42 and 73 mV from vref 2 ms after enable at
ff_hot (−0.9 and +0.9 nA), failing the settling row, while tt and ss_cold were within 2.1 mV.

In the passband vout − vref = −Req·I_in. Below f_L the integrator (A2, C2, the pseudo-resistor R2
set by the DAC) nulls any DC at vout; the upper edge is set by A1's gain-bandwidth with Cf and the
electrode's double layer. While fast is held, Rg (4 Ra) from vout into the transconductor halves
the transimpedance, so the DC loop, with 1.75 µA more I_ctl, settles a step of leakage in under
0.9 ms without ringing; A1 runs at 1 µA all the time, since a change of its bias in operation would
step its offset onto vout.

## Wake

The wake controller (rtl/vitrim_wake.sv, on the chip's 32.768 kHz clock and always-on vddd)
raises en on en_req, waits for the bias-good flag ok through two flops, then holds pre for
3 cycles (92 µs), fast for 52 cycles from the start of pre (1.59 ms), and raises ready after
66 cycles (2.01 ms). Any edge that sees en_req or ok low restarts the sequence.

![wake transient](datasheet_wake.png)

The plot is the settle bench at tt (transistors, fc code 17, the controller in ngspice's d_cosim,
vout clipped at ±60 mV to show the settling): vout is within 10 mV of vref 0.44 ms after enable
(0.43 ms at ss_cold, 0.42 ms at ff_hot; at most 0.48 ms over 10 mismatch samples at tt). With
±0.9 nA of DC electrode leakage flowing from power-up it settles in at most 0.80, 0.86 and 0.72 ms
(tt, ss_cold, ff_hot; at most 0.91 ms over 10 samples at ss_cold with +0.9 nA), and 1.0 to 2.2 mV
remain 2 ms after enable when fast is held only 1 ms from en, as the specification's controller
holds it. With vddd up first and vdd late it settles in 0.37–0.39 ms from the end of the vdd ramp.

## Transimpedance and band

![transimpedance against frequency](datasheet_tz.png)

Solid lines: the transistors' |Tz| at the default codes (tz 8, fc 17) through the Randles source;
dashed: the model at the same corner, its parameters from the block runs of the same bench run.
At 250 Hz the model reads 1.001, 1.092 and 0.910 GΩ against the transistors' 0.990, 1.082 and
0.898 GΩ (tt, ss_cold, ff_hot): 1.16, 0.99 and 1.33 % apart, within the specification's 3 %. The
untrimmed transimpedance in the whole-circuit transient (function bench) is 0.987, 1.081 and
0.893 GΩ. The upper −3 dB edge on the transistors (ac bench) is 2020, 1659 and 2396 Hz; the
model puts it at 1864, 1535 and 2208 Hz, 7–8 % low, since its A1 is the measured gain alone.
The model's linearity error at 0.8 nApp is at most 0.0012 % at every corner: the rppd's voltage
coefficient is a few ppm/V, and A1 and A2 stay on the flat part of their static curves (the
transient function bench reads a THD of 0.24 % at tt, which includes the band edges and the
simulator's own steps).

![low cutoff against code](datasheet_fl.png)

The model's cutoff g2/(2π C2) against the fc code, with I_ctl = I_u (1 + code) from the DAC
block run and R2's conductance per unit of current from the integrator's: f_L ∝ 1 + code. On the
transistors (cutoff bench) code 0 gives 0.61, 0.49 and 0.82 Hz and code 255 gives 162, 130 and
206 Hz (tt, ss_cold, ff_hot); over 20 mismatch samples code 0 stays at or below 0.91 Hz at ff_hot
and code 255 at or above 117 Hz at ss_cold. The model's own edges at codes 0 and 255 are 0.61 and
160 Hz at tt (0.49 and 128 at ss_cold, 0.80 and 203 at ff_hot).

## Noise

![input noise density](datasheet_noise.png)

The model's input-referred noise density at tt, lowest cutoff code, with its parts: the Randles
cell's own (4kT Re Y_s), the transconductor's output resistors MRb1 and Rb1 (41 fA/√Hz, the floor
of the technique), A1's voltage noise against the electrode's admittance (which rises with
frequency through C_dl), and A3 and A4. Integrated from 1 Hz to 1 kHz the model gives 3.09, 2.99
and 3.28 pA rms, and the transistors' .noise estimate (noise bench) 3.12, 3.02 and 3.32 pA rms
(tt, ss_cold, ff_hot), against the specification's 30 pA. The macro is clocked only by its wake
controller, which is idle in operation; ngspice has no periodic noise analysis, so the figure is a
.noise estimate.

## Supply and reference

![supply rejection](datasheet_supply.png)

The ac bench puts 10 mV of ac on one source at a time while the macro runs at the default codes,
with the Randles source at iin and no signal: on vdd with vref held, on vref, and on vss (the
macro's ground and substrate pin) against the chip's ground with vdd and vref held. The curves are
the input-referred current |vout − vref| / 1 GΩ per 10 mV (solid vdd, dashed vref, dotted vss, at
the three corners; the dotted line is the project's 10 pA limit for vdd, the grey band the signal
band). {{supply}}

A1's input pair has its well on its own common source; with the well on vdd its gate-to-well
capacitance put about 3 pF from iin to vdd, and 10 mV of vdd ripple gave about 200 pA at 1 kHz
(design review W1, docs/failures.md). vref and vss act through capacitance at iin: iin follows vref, so every capacitance
from iin to a node that does not (the electrode pad's 2 pF to the chip's ground, the substrate
under the transconductor's output resistor MRb1) draws jωC times the ripple, which the feedback
must supply; a move of vss acts through the same substrate capacitance. Both rise as the frequency
across the band, and vref's noise reaches the input the same way, weighted towards 1 kHz.

## Production trim

A tester measures, at 27 °C and 3.3 V with the default codes (tz 8, fc 17), |Tz| at 250 Hz and
|Tz| at 10 Hz. vitrim.trim then sets the tz code by the law Ra = 548 kΩ + 11 kΩ (15 − tz) (Tz ∝ Ra),
finds f_L at code 17 from the two points by the first-order lower edge,
f_L = 10 Hz · √((Tz₂₅₀/Tz₁₀)² − 1), and sets the fc code whose f_L, proportional to 1 + code, is
nearest 10 Hz. The transistors then run at both codes and are checked at the row's temperature
and supply: |Tz| at 250 Hz against 1 GΩ ± 5 % (the specification's) and the low −3 dB edge
against 10 Hz ± 10 % (the project's tolerance: half a code step near code 17 is 2.8 %, the
two-point estimate reads 1–2 % below the edge found from the peak, and the edge moves about
+4 %/−3 % over 0–70 °C and 3.0–3.6 V at tt).

In the run named above, pre-trim Tz at 27 °C is 0.990, 1.086 and 0.891 GΩ (tt, ss_cold, ff_hot)
with σ/mean 0.19 % over 20 mismatch samples at tt. After trim the Tz error is at most 1.51, 2.08
and 0.57 % over 0, 27, 70 °C and 3.0, 3.6 V, and the cutoff's at most 5.1, 2.3 and 3.1 %. Over the
20 samples at tt, each checked at 27 °C and 3.3 V and at the two corners of the range that bound it
(0 °C with 3.6 V, 70 °C with 3.0 V), the worst Tz error is 1.71 % and the worst cutoff error 5.9 %:
the yield is 20 of 20. Outside CI, `make trim-corners` (docs/records.md, commit af9dbba, before A1
went to 1 µA and fast mode gained Rg) gave 20 of 20 at ss_cold and at ff_hot, worst cutoff error
5.65 % and 5.08 %.

## Wake controller: logic and flow

The controller's self-checking testbench (rtl/tb) runs it in Icarus beside a model of its
sequence written in the testbench, at the default timing and two short ones, with directed and
fixed-seed random en_req, ok and reset: 126,068 cycles, failures = 0. The reset test asserts rst_n
in every phase with unknown inputs: 660 output checks, unknown_outputs = 0. Through the kit's stock
OpenROAD flow (flow/run.sh; slow 1.08 V 125 °C and fast 1.32 V −40 °C Liberty, 5 % derate) it
routes on a 100 × 100 µm die in 58 cells with 0 violations, a worst setup slack of 99.62 ns at the
slow corner (the 100 ns bound on the asynchronous ok), a worst hold slack of 0.119 ns at the fast
corner, and a leakage of 25.1 nW from the fast Liberty (47.6 nW from the slow one at 125 °C). It
lives in the chip's always-on domain, outside the macro's power-down figure.

## Layout

Three blocks are drawn in Magic, each by one Tcl script, and each passes DRC, LVS and extraction in
its own configuration (`signoff run signoff/tcore.toml`, `ota_in.toml`, `integ.toml`). The core
(divider, A3, A4, trim switches) has its matched rppd units interleaved about a common centre,
dummies at both ends and a guard ring: 105,407 µm².

![tcore layout](tcore_layout.png)

A1 with Cf (ota_in): the input pair common-centroid in two rows (ABBAABBA over BAABBAAB) with end
dummies in its own n-well on the tail, the NMOS mirror alike in two columns, Cf beside the inn pin
with inn guarded by vref lines: 50,023 µm².

![ota_in layout](ota_in_layout.png)

The integrator (integ): R2's four stages side by side, C2 as two 5 pF cmim, every well of R2 on
vref: 46,980 µm².

![integ layout](integ_layout.png)

## Every row

Each row of signoff/vitrim.limits.toml (the specification's, locked) and of signoff/vitrim.toml
(the project's own), with its figure at each corner: one value, or the least and greatest over
the row's temperatures, supplies or mismatch samples. Rows judged at one corner leave the others
empty. The source column says what was simulated.

{{rows}}
