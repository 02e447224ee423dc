# Crossings

The sign-off corners pair slow devices with cold and the low supply (ss_cold) and fast devices
with hot and the high supply (ff_hot), with the passives following the transistors. The
specification's ranges allow other combinations, so before the corners count as closed we run
each block's shortest bench once at the crossings of those ranges. These runs are too long for
CI and are not in `signoff/`. Every figure below is from the schematic netlists of the leaf cells
through the hand-written top level, with no mismatch samples (`--samples 0`).

## Command

```
make crossings
```

`crossings/run.sh` runs `signoff sim crossings/vitrim.toml BENCH --corner NAME --samples 0 -j 2
--out build/signoff/crossings-NAME-BENCH` for each bench at each crossing, one run at a time, and
keeps each run's table, log, exit code and times in `build/crossings/NAME/BENCH`.
`python3 -m vitrim.crossings build/crossings` then lays the tables side by side; it takes each
figure and its status from signoff's own table and judges nothing itself. `CORNERS`, `BENCHES` and
`TRIM_CORNERS` narrow a run. `crossings/vitrim.toml` includes `signoff/vitrim.toml`, so the benches,
cells and locked rows are the sign-off ones, and adds the crossing corners.

The benches are startup, a1_gain, stb, ac, dc, cutoff, trim, settle, supply and function. The
trim bench runs only at ss_bcs and ff_wcs. Its row already sweeps 0 to 70 °C and 3.0 to 3.6 V at
each sign-off corner, so only a new pairing of process and passives can tell it something new.

## Corners

| corner | MOS | rppd, cmim | vdd (V) | vddd (V) | temp (°C) | why there |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 3.0 | 1.08 | 0 | the sign-off corner, run again so that the table has both supplies from one design |
| ss_cold_3v6 | ss | wcs | 3.6 | 1.08 | 0 | slow and cold at the high supply; the up-shifters see the lowest logic level against the highest vdd |
| ff_hot_3v0 | ff | bcs | 3.0 | 1.08 | 70 | fast and hot at the low supply: the leakiest devices with the least headroom, and A1's gain at its lowest |
| ss_bcs | ss | bcs | 3.0 | 1.08 | 0 | slow devices with their least headroom against small resistors and capacitors; the PTAT bias over a low rppd runs more current, and small Miller, Cf and C2 capacitors push every loop's crossover up against the slowest poles |
| ff_wcs | ff | wcs | 3.6 | 1.32 | 70 | fast devices against large resistors and capacitors; the largest C2, fed from a bias over a high rppd, makes the slowest DC loop in wake, the largest Cf and Req give the lowest upper edge, and leakage into power-down is largest hot at both high supplies |

## Results

Each cell holds the worst figure of the run and signoff's status for the row (the temperature and
supply of the worst point where the row sweeps them). The table was written by
`python3 -m vitrim.crossings build/crossings ss_cold ss_cold_3v6 ff_hot_3v0 ss_bcs ff_wcs` from
the runs of 2026-12-23, on the design of commit 8afe3a4.

| row | limit | unit | ss_cold | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| A1 open-loop DC gain, block bench | at least 100 | dB | 122.53 met | 123.74 met | 117 met | 122.5 met | 118.04 met |
| Upper -3 dB edge with the Randles source | at least 1000 | Hz | 1713.1 met | 1718.9 met | 2417.6 met | 2444.2 met | 1692 met |
| Low cutoff at the lowest DAC code (code 0, the always-on unit) | at most 1 | Hz | 0.40107 met | 0.4353 met | 0.6728 met | 0.64568 met | 0.47343 met |
| Low cutoff at the full DAC code | at least 100 | Hz | 110.4 met | 118.22 met | 184.05 met | 182.76 met | 119.15 met |
| Low cutoff reaches 0.7 Hz | at most 0.7 | Hz | 0.40107 met | 0.4353 met | 0.6728 met | 0.64568 met | 0.47343 met |
| Output move for a DC input of +0.9 nA or -0.9 nA | at most 20 | mV | 0.1091 met | 0.10585 met | 0.063485 met | 0.12491 met | 0.04063 met |
| Whole-circuit transient: transimpedance at the default trim, typical corner | at least 0.95, at most 1.05 | GOhm | 1.0871 (typical-corner row, not judged here) | 1.0848 (typical-corner row, not judged here) | 0.89869 (typical-corner row, not judged here) | 0.88873 (typical-corner row, not judged here) | 1.0968 (typical-corner row, not judged here) |
| Whole-circuit transient: transimpedance at the default trim, every corner | at least 0.8, at most 1.25 | GOhm | 1.0871 met | 1.0848 met | 0.89869 met | 0.88873 met | 1.0968 met |
| From enable to within 10 mV of mid-rail, at the 10 Hz cutoff code | at most 2 | ms | 0.12763 met | 0.12763 met | 0.66013 met | 0.12195 met | 0.80356 met |
| Beta-multiplier bias within 10 % of its final current after supply ramp and enable | at most 50 | us | 7.0313 met | 6.3056 met | 6.3783 met | 7.141 met | 5.7092 met |
| TIA loop phase margin, Randles source | at least 45 | deg | 62.382 met | 63.285 met | 58.3 met | 57.608 met | 63.743 met |
| TIA loop phase margin with fast-settle held | at least 45 | deg | 59.836 met | 60.934 met | 54.61 met | 53.807 met | 61.457 met |
| Integrator amplifier loop phase margin | at least 45 | deg | 65.534 met | 66.1 met | 61.08 met | 60.586 met | 66.513 met |
| First transconductor stage amplifier loop phase margin | at least 45 | deg | 88.472 met | 89.433 met | 80.635 met | 80.554 met | 89.461 met |
| Second transconductor stage amplifier loop phase margin | at least 45 | deg | 68.376 met | 68.557 met | 59.036 met | 59.333 met | 68.222 met |
| Output buffer loop phase margin, 10 pF load | at least 45 | deg | 70.486 met | 70.842 met | 61.67 met | 59.97 met | 72.57 met |
| Supply current, enabled, typical corner | at most 100 | uA | 33.108 (typical-corner row, not judged here) | 35.466 (typical-corner row, not judged here) | 68.717 (typical-corner row, not judged here) | 55.413 (typical-corner row, not judged here) | 45.434 (typical-corner row, not judged here) |
| Power-down current at 70 C | at most 50 | nA | 0.24109 met (temp=70) | 0.27724 met (temp=70) | 1.7708 met (temp=70) | 0.24159 met (temp=70) | 3.027 met (temp=70) |
| Transimpedance error from 1 GOhm after the production trim at 27 C, over 0-70 C and 3.0-3.6 V | at most 5 | % | not run | not run | not run | 1.4396 met (temp=70 vdd=3.0) | 0.762 met (temp=70 vdd=3.0) |
| Pre-trim transimpedance at the default code, every corner (reported) | no limit | GOhm | not run | not run | not run | 0.89585 measured | 1.0926 measured |

Every row is met at every crossing. Two rows hold at the typical corner alone (the typical
function row and the enabled supply current); signoff sim judges them at any corner it is given,
so their figures are shown unjudged, and the function bench exits with 1 at every crossing only
because of the typical row. The closest figures are these:

- The upper edge is lowest at ff_wcs (1692 Hz), below ss_cold's 1713 Hz, because the wcs Cf and
  Req outweigh the fast A1. The extracted core is still to be run.
- The cutoff at code 255 is lowest at ss_cold (110 Hz, as in CI), then ff_wcs (119 Hz) and
  ss_cold_3v6 (118 Hz). Over mismatch ss_cold's 3σ point is below 100 Hz (review case V1), and
  ff_wcs will be near it.
- The settling from enable is slowest at ff_wcs (0.80 ms), against 0.66 ms at ff_hot_3v0.
- The trim at ss_bcs picks tz code 1 (pre-trim 0.896 GΩ), one code from the end of the range.
  Mismatch on the pre-trim value (0.27 % σ at tt) still leaves that code in range, but a slower
  rppd or a larger spread would not.
- The stability margins are lowest at ss_bcs and ff_hot_3v0 (53.8° with fast held, 57.6° for the
  TIA), 9° above the row.

Also printed by the same runs: the TIA margin with pre held is 107° to 117° and with the input
open 74° to 76°; the cutoff at code 1 is 0.80 to 1.31 Hz; the function bench's THD is 0.08 to
0.21 % and vx stays between −0.024 and −0.255 V about vref with 0.5 nA of DC; the enabled supply
current at 70 °C is at most 68.7 µA (ff_hot_3v0), and with vddd absent the power-down current is
at most 3.1 nA (ff_wcs).

## Run times

One ngspice thread a run; supply and trim run their sweep points two at a time (`-j 2`). The
whole set took 3505 s of wall time and 3841 s of CPU time, in three invocations of crossings/run.sh
(the ac and dc benches were added last).

| run time, wall / cpu (s) | ss_cold | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| a1_gain | 1 / 2 | 1 / 1 | 1 / 2 | 1 / 1 | 1 / 1 |
| ac | 25 / 25 | 21 / 22 | 21 / 21 | 22 / 23 | 23 / 23 |
| cutoff | 82 / 83 | 79 / 79 | 69 / 69 | 63 / 63 | 61 / 61 |
| dc | 72 / 73 | 66 / 67 | 58 / 58 | 66 / 67 | 136 / 137 |
| function | 179 / 179 (exit 1) | 213 / 213 (exit 1) | 207 / 207 (exit 1) | 158 / 158 (exit 1) | 178 / 177 (exit 1) |
| settle | 59 / 60 | 63 / 63 | 60 / 60 | 53 / 53 | 56 / 56 |
| startup | 16 / 16 | 16 / 16 | 14 / 14 | 13 / 14 | 12 / 13 |
| stb | 204 / 205 | 217 / 217 | 183 / 184 | 173 / 174 | 161 / 162 |
| supply | 14 / 28 | 19 / 36 | 17 / 33 | 14 / 28 | 16 / 32 |
| trim | not run | not run | not run | 161 / 283 | 160 / 282 |
| all | 653 / 672 | 695 / 715 | 629 / 648 | 724 / 865 | 804 / 946 |
