# Records of the long review runs

Some of the design review's cases need runs that are too long for CI or that force a condition
no sign-off bench sets. Each is a make target that runs `signoff sim records/vitrim.toml` through
`records/run.sh`, which keeps every run's log, table and times in `build/records/CASE/`. The
configuration includes `signoff/vitrim.toml` and adds the benches below; it lives outside
`signoff/`, so CI does not run it. Every figure here comes from the extracted netlist of the
drawn core (tcore) with the schematic netlists of the other leaf cells, through the hand-written
top level, on the design of commit 9689305 (A1's offset on 3e6c5c5, whose A1 is the same), with no
mismatch samples unless a sample count is given. Times are wall and CPU seconds on this machine,
with ngspice on one thread a run; `JOBS` sets the parallel runs of one target's sample runs.

| target | runs | wall (s) | CPU (s) |
|---|---|---|---|
| `make dr1` | a1_offset at tt and ss_cold over 300 samples, settle_offset at five offsets at tt and ss_cold, dc over 20 samples at ss_cold, settle over 10 samples at ss_cold and at ff_hot | 2603 | 5135 |
| `make dr2` | function at ss_cold with 0.9 nA of DC | 264 | 264 |
| `make dr3` | shift at tt, ss_cold and ff_hot (R2's wells on vref, extracted integ, commit db2f980) | 1624 | 1622 |
| `make dr11` | recovery and recovery_fast at tt and ss_cold, recovery_fast_2ms at ss_cold | 2627 | 2610 |
| `make w3` | offset_n3_dc, offset_n4_dc, offset_n3_settle and offset_n4_settle at ss_cold (the circuit of commit 7fe0dcf) | 269 | 450 |
| `make trim-corners` | trim over 20 samples, its six temperature and supply runs and the nominal, at ss_cold and at ff_hot, one corner at a time on two cores (commit af9dbba) | 1507 | 2958 |
| `make model-records` | model at tt, then the model's linearity sweep and noise table (commit 9896299) | 41 | 41 |

## DR1: A1's offset forced to ±3σ in the wake

A1's own offset comes from `benches/blocks/ota_in_offset.sp`, which runs A1 as a unity follower
(0.5 µA bias stand-in) and prints its output against its input. Over 300 samples σ(Vos1) is
0.162 mV at tt and 0.159 mV at ss_cold, about 8 % above the 0.15 mV budget, so the measured 3σ is
0.49 mV against the budget's 0.45 mV. Without mismatch the offset is −0.086 mV at tt (systematic).
These are the 700/3.6 pair's figures, and the table below was run with it. A1 as drawn now has an
800/5 pair in its own well on its tail (design review W1): the same bench over 300 samples on the
schematic netlists gives σ(Vos1) = 0.137 mV at tt and 0.135 mV at ss_cold (systematic −0.080 mV at
tt), inside the budget, so the ±0.45 and ±0.49 mV runs below bound it; they were not rerun.

The offset is forced without a source inside the macro. `benches/records/settle_offset.sp` is the
settle bench with one `alter` before the run, which sets `delvto` of A1's device under the
non-inverting input (`xa1.xm2`) to `dvt1`. The kit's PSP instance takes the parameter. The follower
deck applies the same alter and reads an offset move of 1.018 mV per mV of `delvto` (every
sample alike), and in the wake run iin settles 0.458 mV above its nominal level for
`dvt1` = 0.45 mV, so the bench forces what it asks. Both the budget's 0.45 mV and the measured
0.49 mV were run, in both signs.

Command: `make dr1` (`signoff sim records/vitrim.toml settle_offset --corner C --samples 0 -j 2
--at dvt1=0,0.45m,-0.45m,0.49m,-0.49m`). Row: settling within 10 mV by 2 ms, as the settle row.

| corner | dvt1 (mV) | iin − vref at 3 ms (mV) | settling (ms) | \|vout − vref\| at 3 ms (mV) | result |
|---|---|---|---|---|---|
| tt | 0 | −0.086 | 0.639 | 0.05 | met |
| tt | +0.45 | +0.372 | 0.709 | 0.02 | met |
| tt | −0.45 | −0.544 | 0.763 | 0.13 | met |
| tt | +0.49 | +0.413 | 0.716 | 0.03 | met |
| tt | −0.49 | −0.585 | 0.766 | 0.13 | met |
| ss_cold | 0 | −0.073 | 0.653 | 0.40 | met |
| ss_cold | +0.45 | +0.386 | 0.850 | 0.29 | met |
| ss_cold | −0.45 | −0.531 | 0.902 | 0.51 | met |
| ss_cold | +0.49 | +0.426 | 0.860 | 0.28 | met |
| ss_cold | −0.49 | −0.572 | 0.907 | 0.52 | met |

The worst case settles at 0.91 ms (ss_cold, −0.49 mV), so the wake holds with A1's offset at its
measured 3σ.

The same target runs the sign-off mismatch rows of dc and settle at ss_cold, and those of settle
at ff_hot, where CI runs dc_rejection_mismatch and settle_mismatch at tt (`--samples 20` and
`--samples 10`, every block's mismatch drawn). The settle runs also take the leakage rows
(±0.9 nA from power-up) over the same samples.

| bench, corner | samples | row's figure, worst | spread | result | wall / CPU (s) |
|---|---|---|---|---|---|
| dc, ss_cold | 20 | 0.109 mV move for ±0.9 nA (limit 20) | vout − vref at 0 nA −2.76 to +1.54 mV (σ 1.01 mV); vx − vref −0.024 to +0.018 V (σ 0.012 V) | met | 311 / 595 |
| settle, ss_cold | 10 | 0.925 ms without leakage, 1.636 ms with +0.9 nA (limit 2) | 0.614 to 0.925 ms; 1.154 to 1.636 ms with +0.9 nA | met | 947 / 1785 |
| settle, ff_hot | 10 | 0.659 ms without leakage, 1.237 ms with +0.9 nA (limit 2) | 0.377 to 0.659 ms; 1.205 to 1.237 ms with +0.9 nA | met | 852 / 1631 |

## DR2: full leakage under the tone at ss_cold

The function bench takes its DC leakage from the parameter `idc` (0.5 nA by default, which the
sign-off rows use). Command: `make dr2` (`signoff sim records/vitrim.toml function --corner ss_cold
--samples 0 -j 2 --at idc=0.9n`): the wake, then 0.8 nApp at 200 Hz on 0.9 nA of DC.

| figure | ss_cold, 0.9 nA DC | ss_cold, 0.5 nA DC (crossings run) |
|---|---|---|
| transimpedance (GΩ) | 1.087 (every-corner row met) | 1.087 |
| THD (%) | 0.098 | see docs/crossings.md |
| vx − vref over the measured period (V) | −0.139 to −0.360 | −0.029 to −0.250 (dc bench, 0 to 0.9 nA) |

vx swings ±0.11 V about −0.25 V, well inside the ±0.6 V that A2 drives at 3.0 V, and the THD
shows no clipping. The run takes 264 s of wall and CPU time. signoff exits with 1 because it also
judges the typical-corner function row at ss_cold; that row holds at tt alone.

## DR3: DC shift under the tone, loop settled

`benches/records/shift.sp`, run by `python3 -m vitrim.records shift`, starts from the macro's
operating point with 0.5 nA of DC (the power-up run and Newton iteration of `vitrim.opstart`),
with en held and no wake. The 0.8 nApp tone at 200 Hz starts at 20 ms from zero and runs for
160 ms, ten time constants of the 10 Hz loop. The shift is vout's mean over the last 50 ms (ten
whole periods) against its mean over the 15 ms before the tone. The design review asks for at
most 5 mV at every corner; the bench's row in `records/vitrim.toml` holds it to ±5 mV.
Command: `make dr3` (`signoff sim records/vitrim.toml shift --corner C --samples 0 -j 2`).

| corner | shift, 130–180 ms (mV) | shift, 80–130 ms (mV) | vout − vref before the tone (mV) | transimpedance (GΩ) | THD (%) | result |
|---|---|---|---|---|---|---|
| tt | −0.827 | −0.681 | +0.076 | 0.995 | 0.086 | met |
| ss_cold | −1.252 | −0.877 | +0.051 | 1.090 | 0.091 | met |
| ff_hot | −0.826 | −0.790 | +0.072 | 0.901 | 0.082 | met |

These runs are on the design with R2's wells on vref (design review V3) and the drawn integrator's
extracted netlist (commit db2f980). The settled shift is at most 1.25 mV at every corner, against
5 mV. With the wells on the stages' middle nodes (commit 9689305, schematic integ) it read −0.059,
−0.020 and −0.091 mV, with THD of 0.032, 0.035 and 0.028 %. The common well on vref keeps the
stage odd to first order (the pair and its replica D share the bulk, so the bulk term cancels
between them), but each stage's bias now moves with its nodes' distance from vref: against a fixed
bulk D's gate follows its source n times over (EKV), so the mirror K that sinks D's current, and the
followers, see drain voltages that follow the signal; the stage's current I0 then depends a little
on its common mode, which differs from stage to stage along the chain (the cause as read from the
circuit; no run separates the parts). The
function bench's dc_shift_mv (12.2 mV at tt) is still the 10 Hz loop settling from the wake. Each
run takes 530 to 555 s.

## DR11: recovery from 2 nA back to 0

`benches/records/recovery.sp`, run by `python3 -m vitrim.records recovery FAST [TFAST]`, starts
from the operating point with 2 nA of DC (the dc bench at 2 nA, through `vitrim.opstart`) at the
10 Hz code. The leakage falls to 0 in 10 µs at 5 ms; with FAST = 1 the chip's fast pin is raised
for TFAST (1 ms unless given) at the same moment, with 5 ns edges. The recovery time runs from the
step until |vout − vref| stays within 10 mV. Command: `make dr11` (`signoff sim
records/vitrim.toml recovery|recovery_fast|recovery_fast_2ms --corner C --samples 0 -j 2`).

| corner | fast at the step | recovery (ms) | vout − vref at +1 ms (mV) | at +10 ms (mV) | at +50 ms (mV) | vx − vref at 2 nA (V) |
|---|---|---|---|---|---|---|
| tt | none | 93.9 | +1451 | +1547 | +174 | −0.503 |
| tt | 1 ms | 9.5 | −10.3 | +9.6 | +0.7 | −0.503 |
| ss_cold | none | 126.3 | +1177 | +1267 | +492 | −0.551 |
| ss_cold | 1 ms | 59.4 | +1177 | +130 | +16.3 | −0.551 |
| ss_cold | 2 ms | 2.2 | +1177 | +5.4 | +0.7 | −0.551 |

At 2 nA the loop holds vout within 0.1 mV of vref with vx at −0.50 to −0.55 V. When the leakage
stops, vout runs to the rail and the pseudo-resistor slews C2 back. Without fast the recovery
takes 94 ms at tt and 126 ms at ss_cold. A 1 ms fast window recovers tt in 9.5 ms, but at ss_cold
vout is still at the rail when the window closes, and the 10 Hz loop then takes 59 ms. A 2 ms
window recovers ss_cold in 2.2 ms. Each run takes 510 to 550 s.


## W3: A3's and A4's input offsets

Design review W3 asked what a same-sign offset of A3 or A4 costs, since the pair rows' ends sat
on one device next to the well's edge (the rows now end on both devices, with dummies:
docs/layout.md). `make w3` runs the dc bench and the wake with ±0.9 nA of leakage (the settle
deck) at ss_cold with 1 mV in series with A3's inverting input or with A4's. The source belongs to
the run, not to the design: `python3 -m vitrim.records offset n3|n4 dc|settle` reads the top
level with tcore's n3_inn (n4_inn) port moved to its own net and joins it to n3 (n4) through a
1 mV source, v(n3_inn) = v(n3) + 1 mV (the way the stability bench breaks those loops), then runs
the bench's own deck through that top level. The circuit is that of commit 7fe0dcf (the new pair
rows, the well under MRb1 not yet drawn; see docs/failures.md for why), extracted core, no
mismatch samples. Rows in records/vitrim.toml hold the locked rows' limits.

| ss_cold | no planted offset | 1 mV at n3_inn | 1 mV at n4_inn | limit |
|---|---|---|---|---|
| vout − vref at 0 nA (mV) | 0.083 | 0.078 | 0.092 | |
| vx − vref at 0 nA (mV) | −2.7 | −8.7 | +27.3 | |
| vx at +0.9 / −0.9 nA (V from vref) | −0.249 / +0.244 | −0.255 / +0.238 | −0.219 / +0.274 | |
| output move for ±0.9 nA (mV) | 0.061 | 0.030 | 0.084 | ≤ 20 |
| settling from enable, +0.9 / −0.9 nA (ms) | 1.22 / 1.20 | 1.24 / 1.19 | 1.16 / 1.28 | ≤ 2 |
| \|vout − vref\| 2 ms after enable, +0.9 / −0.9 nA (mV) | 2.25 / 1.20 | 2.31 / 1.13 | 1.92 / 1.53 | ≤ 10 |

The DC loop takes the offset into vx as the core's ratios say: with 1 mV at n3_inn no current may
leave the chain, so Rb2 carries 1 mV / 125 kΩ and Ra the same, and vx moves by 1 mV + 8 nA ×
625 kΩ = 6 mV; with 1 mV at n4_inn Rb1 carries 2 nA, v3 moves by 1 mV + 2 nA × 2.5 MΩ = 6 mV, and vx
by 6 mV × 625/125 = 30 mV, about an eighth of the 0.25 V that 0.9 nA of leakage takes. vout and the
wake barely move. (The columns without an offset: the dc bench on the same circuit; the settle
bench on commit cf83bb5, whose drawn core differs only by the well, which the wake does not feel.)

## The production trim over mismatch at ss_cold and ff_hot

`make trim-corners` runs the trim bench (vitrim.trim: the two tester measurements at 27 °C and
3.3 V, both codes from the model's laws, the check on the transistors) at ss_cold and ff_hot over
20 mismatch samples each, beside the six temperature and supply runs of each corner; CI runs the
same at tt (the locked trim_yield row). A sample passes when Tz is within 1 GΩ ± 5 % and the low
−3 dB edge within 10 Hz ± 10 % at its corner and at 0 °C with 3.6 V and 70 °C with 3.0 V. Each
corner runs alone on two cores (`JOBS=2 records/run.sh trim trim CORNER --samples 20`).

Runs on the DAC of commit af9dbba (the unit current from a stage of its own, cascoded; the
drawn core as at commit 5a53b2d), against the first run on commit 9896299:

| corner | DAC | pre-trim Tz (GΩ), σ/mean | fc codes | Tz error after trim, worst (%) | cutoff error after trim, worst (%) | yield |
|---|---|---|---|---|---|---|
| tt (CI run of commit 9896299) | bias current copied | 0.996, 0.23 % | 15–19 | 1.35 | 9.93 | 20 of 20 |
| ss_cold | bias current copied | 1.091–1.100, 0.24 % | 18–24 | 1.60 | 8.94 | 20 of 20 |
| ff_hot | bias current copied | 0.892–0.899, 0.24 % | 11–15 | 1.45 | 12.15 | 17 of 20 |
| tt | own stage | 0.991–1.000, 0.25 % | 15–19 | 1.90 | 5.27 | 20 of 20 |
| ss_cold | own stage | 1.089–1.099, 0.26 % | 19–23 | 1.58 | 5.65 | 20 of 20 |
| ff_hot | own stage | 0.892–0.899, 0.24 % | 12–15 | 1.40 | 5.08 | 20 of 20 |

With the bias current copied, three samples at ff_hot missed the cutoff's tolerance, each at 0 °C
and 3.6 V, with Tz well inside: samples 6, 11 and 17 (codes 14, 13, 13) read 10.79, 10.72 and
10.73 Hz at 70 °C and 3.6 V, 11.02, 11.19 and 11.22 Hz at 0 °C and 3.6 V (10.2, 11.9 and 12.2 %)
and 10.27, 10.20 and 10.21 Hz at 70 °C and 3.0 V. The cutoff followed the supply by about +5 % from
3.0 to 3.6 V and rose another 1 to 4.5 % from 70 °C to 0 °C (a sample's own weak-inversion
mismatch, trimmed at 27 °C, grows as 1/T), on top of a code step of up to 7 % at codes 11–15 and the
two-point estimate's 1–2.5 % below the edge. The supply part came from the bias current
(docs/failures.md, Cutoff DAC): block runs of bias, DAC and integ at ff_hot put +5.5 % of R2's
+7.1 % (code 17, 3.0 to 3.6 V, 27 °C) in the bias cell's current, +0.9 % in the DAC's mirrors and
+0.2 % in integ's.

With the DAC's own stage the nominal ff_hot trim reads 10.08–10.24 Hz over 0–70 °C and 3.0–3.6 V
(9.90–10.65 Hz before), and no sample misses. The worst samples: at ff_hot sample 12 (code 13) reads
10.44, 10.51 and 10.29 Hz (70 °C / 3.6 V, 0 °C / 3.6 V, 70 °C / 3.0 V), sample 17 (code 13) 10.43,
10.49 and 10.27 Hz, sample 7 (code 14) 10.46, 10.32 and 10.33 Hz; at ss_cold sample 14 (code 19)
reads 10.45, 10.57 and 10.30 Hz (0 °C / 3.0 V, 0 °C / 3.6 V, 70 °C / 3.0 V), sample 13 (code 21)
10.46, 10.53 and 10.54 Hz. The supply now moves a sample's cutoff by about 1.5 % over 3.0–3.6 V at
ff_hot (+4.9 % before); what is left of the spread is the code step, the two-point estimate and the
samples' own temperature drift. The rows: cutoff_trimmed_mismatch 5.08 % at ff_hot and 5.65 % at
ss_cold (10 %), transimpedance_trimmed_mismatch_extremes 1.40 % and 1.58 % (5 %), trim_yield 1.0 at
both. The trim bench at tt over 20 samples (the CI rows, `records/run.sh trim trim tt --samples 20`
on the same commit, 704 s wall, 1390 CPU-seconds) reads the same yield, 20 of 20, the cutoff within
5.27 % (9.93 % in the CI run of commit 9896299) and Tz within 1.90 % over the extremes (sample 11 at
70 °C and 3.0 V; 1.35 % in the CI run of commit 9896299); nominal, the trimmed cutoff stays within 0.91 % over 0–70 °C and 3.0–3.6 V (4.1 % before) and
Tz within 0.96 %.

## The model's long records at tt

`make model-records` (model bench at tt, then `python3 -m vitrim.model_run records`): the static
linearity against the input's peak-to-peak amplitude, and the input-referred noise density with
its parts (fc code 0). The static curves of A1 and A2 are swept over vref ± 1.4 V, so larger
inputs are past what the model knows. The noise density above the upper edge (2 kHz) is referred
through a transimpedance that has already fallen and is shown only for the spectrum's shape.

| input (nApp) | output (Vpp) | linearity error (% of swing) |
|---|---|---|
| 0.1 | 0.100 | 0.0001 |
| 0.2 | 0.200 | 0.0002 |
| 0.4 | 0.400 | 0.0003 |
| 0.8 | 0.800 | 0.0005 |
| 1.2 | 1.200 | 0.0008 |
| 1.6 | 1.600 | 0.0011 |
| 2.0 | 2.001 | 0.0016 |
| 2.4 | 2.401 | 0.0023 |
| 2.8 | beyond the static curves (-inf..+1.18 V) | — |
| 3.2 | beyond the static curves (-inf..+1.18 V) | — |

| f (Hz) | total (fA/√Hz) | Randles | MRb1, Rb1 | MRb2, Rb2 | Ra, attenuator | A1 | A3, A4 |
|---|---|---|---|---|---|---|---|
| 0.1 | 594.8 | 40.7 | 41.7 | 4.2 | 2.6 | 474.4 | 353.9 |
| 0.316 | 314.7 | 40.7 | 41.7 | 4.2 | 1.0 | 247.2 | 185.8 |
| 1 | 172.3 | 40.7 | 41.7 | 4.2 | 0.7 | 129.1 | 98.0 |
| 3.16 | 103.7 | 40.7 | 41.7 | 4.2 | 0.6 | 67.9 | 52.2 |
| 10 | 75.0 | 40.7 | 41.7 | 4.2 | 0.6 | 37.3 | 28.6 |
| 31.6 | 66.4 | 40.7 | 41.7 | 4.2 | 0.6 | 26.7 | 16.8 |
| 100 | 68.9 | 40.8 | 41.7 | 4.2 | 0.6 | 34.5 | 11.5 |
| 316 | 87.2 | 41.5 | 41.7 | 4.2 | 0.6 | 63.6 | 9.5 |
| 1e+03 | 158.7 | 48.1 | 41.7 | 4.2 | 0.6 | 145.1 | 8.8 |
| 3.16e+03 | 408.7 | 90.5 | 41.7 | 4.2 | 0.6 | 396.2 | 8.6 |
| 1e+04 | 1217.9 | 258.5 | 41.7 | 4.2 | 0.6 | 1189.4 | 8.6 |
| 3.16e+04 | 3729.2 | 794.4 | 41.7 | 4.2 | 0.6 | 3643.4 | 9.0 |
| 1e+05 | 10213.3 | 2166.2 | 41.7 | 4.2 | 0.5 | 9980.9 | 12.6 |
