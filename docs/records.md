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
| `make dr3` | shift at tt, ss_cold and ff_hot | 1375 | 1351 |
| `make dr11` | recovery and recovery_fast at tt and ss_cold, recovery_fast_2ms at ss_cold | 2627 | 2610 |

## DR1: A1's offset forced to ±3σ in the wake

A1's own offset comes from `benches/blocks/ota_in_offset.sp`, which runs A1 as a unity follower
(0.5 µA bias stand-in) and prints its output against its input. Over 300 samples σ(Vos1) is
0.162 mV at tt and 0.159 mV at ss_cold, about 8 % above the 0.15 mV budget, so the measured 3σ is
0.49 mV against the budget's 0.45 mV. Without mismatch the offset is −0.086 mV at tt (systematic).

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
| tt | −0.059 | +0.116 | +0.067 | 0.994 | 0.032 | met |
| ss_cold | −0.020 | +0.388 | +0.062 | 1.089 | 0.035 | met |
| ff_hot | −0.091 | −0.039 | −0.462 | 0.901 | 0.028 | met |

The settled shift is below 0.1 mV at every corner. The function bench's dc_shift_mv of 10 to
14 mV is the 10 Hz loop still settling from the wake, not rectification by R2. Each run takes
430 to 480 s.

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
