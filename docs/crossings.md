# Crossings

The sign-off corners pair slow devices with cold and the low supply (ss_cold) and fast devices
with hot and the high supply (ff_hot), with the passives following the transistors. The
specification's ranges allow other combinations, so before the corners count as closed we run
each block's shortest bench once at the crossings of those ranges. These runs are too long for
CI and are not in `signoff/`. Every figure below is from the extracted netlist of the drawn core
(tcore) with the schematic netlists of the other leaf cells, through the hand-written top level,
with no mismatch samples (`--samples 0`).

## Command

```
make crossings
```

`crossings/run.sh` runs `signoff sim crossings/vitrim.toml BENCH --corner NAME --samples 0 -j JOBS
--out build/signoff/crossings-NAME-BENCH` for each bench at each crossing, one bench at a time, and
keeps each run's table, log, exit code and times in `build/crossings/NAME/BENCH`.
`python3 -m vitrim.crossings build/crossings` then lays the tables side by side; it takes each
figure and its status from signoff's own table and judges nothing itself. `CORNERS`, `BENCHES` and
`TRIM_CORNERS` narrow a run, and `JOBS` (2) sets the parallel runs of one bench. `crossings/vitrim.toml` includes `signoff/vitrim.toml`, so the benches,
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

Each cell holds the worst figure of the run and signoff's status for the row (the temperature,
supply or leakage of the worst point where the row sweeps them). The table was written by
`python3 -m vitrim.crossings build/crossings ss_cold ss_cold_3v6 ff_hot_3v0 ss_bcs ff_wcs` from
the runs of 2026-12-23 on the design of commit 9689305 (the runs of startup and a1_gain on
commit 3e6c5c5, whose bias and A1 are the same).

| row | limit | unit | ss_cold | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| A1 open-loop DC gain, block bench | at least 100 | dB | 122.53 met | 123.74 met | 117 met | 122.5 met | 118.04 met |
| Upper -3 dB edge with the Randles source | at least 1000 | Hz | 1707.8 met | 1712.9 met | 2412.2 met | 2438.8 met | 1686.1 met |
| Low cutoff at the lowest DAC code (code 0, the always-on unit) | at most 1 | Hz | 0.4591 met | 0.49083 met | 0.7506 met | 0.73833 met | 0.52152 met |
| Low cutoff at the full DAC code | at least 100 | Hz | 129.27 met | 137.08 met | 210.84 met | 214.96 met | 135.17 met |
| Low cutoff reaches 0.7 Hz | at most 0.7 | Hz | 0.4591 met | 0.49083 met | 0.7506 missed | 0.73833 missed | 0.52152 met |
| Output move for a DC input of +0.9 nA or -0.9 nA | at most 20 | mV | 0.016155 met | 0.070611 met | 0.023478 met | 0.030393 met | 0.086101 met |
| Whole-circuit transient: transimpedance at the default trim, typical corner | at least 0.95, at most 1.05 | GOhm | 1.0873 (typical-corner row, not judged here) | 1.0864 (typical-corner row, not judged here) | 0.89742 (typical-corner row, not judged here) | 0.88743 (typical-corner row, not judged here) | 1.0988 (typical-corner row, not judged here) |
| Whole-circuit transient: transimpedance at the default trim, every corner | at least 0.8, at most 1.25 | GOhm | 1.0873 met | 1.0864 met | 0.89742 met | 0.88743 met | 1.0988 met |
| From enable to within 10 mV of mid-rail, at the 10 Hz cutoff code | at most 2 | ms | 0.65274 met | 0.69483 met | 0.59279 met | 0.54233 met | 0.76167 met |
| Settling from enable to within 10 mV of mid-rail with +/-0.9 nA of DC electrode leakage | at most 2 | ms | 1.2259 met (idc=0.9n) | 1.3257 met (idc=0.9n) | 1.2245 met (idc=0.9n) | 1.2124 met (idc=0.9n) | 1.3714 met (idc=0.9n) |
| \|vout - vref\| 2 ms after enable with +/-0.9 nA of DC electrode leakage | at most 10 | mV | 2.2458 met (idc=0.9n) | 2.0784 met (idc=0.9n) | 1.3039 met (idc=-0.9n) | 0.46545 met (idc=-0.9n) | 1.8721 met (idc=0.9n) |
| Beta-multiplier bias within 10 % of its final current after supply ramp and enable | at most 50 | us | 7.0313 met | 6.3056 met | 6.3783 met | 7.141 met | 5.7092 met |
| TIA loop phase margin, Randles source | at least 45 | deg | 62.488 met | 63.39 met | 58.431 met | 57.738 met | 63.848 met |
| TIA loop phase margin with fast-settle held | at least 45 | deg | 59.979 met | 61.071 met | 54.799 met | 53.995 met | 61.599 met |
| Integrator amplifier loop phase margin | at least 45 | deg | 65.507 met | 66.074 met | 61.041 met | 60.548 met | 66.487 met |
| First transconductor stage amplifier loop phase margin | at least 45 | deg | 87.456 met | 88.436 met | 80.192 met | 79.899 met | 88.67 met |
| Second transconductor stage amplifier loop phase margin | at least 45 | deg | 67.254 met | 67.43 met | 58.333 met | 58.461 met | 67.295 met |
| Output buffer loop phase margin, 10 pF load | at least 45 | deg | 70.456 met | 70.811 met | 61.64 met | 59.94 met | 72.539 met |
| TIA loop phase margin with pre held and the electrode open (2 pF of pad at iin) | at least 45 | deg | 58.197 met | 61.468 met | 54.301 met | 52.061 met | 62.623 met |
| Supply current, enabled, typical corner | at most 100 | uA | 33.099 (typical-corner row, not judged here) | 35.457 (typical-corner row, not judged here) | 67.599 (typical-corner row, not judged here) | 49.342 (typical-corner row, not judged here) | 44.392 (typical-corner row, not judged here) |
| Power-down current at 70 C | at most 50 | nA | 0.46959 met (temp=70) | 0.55151 met (temp=70) | 1.9054 met (temp=70) | 0.44904 met (temp=70) | 3.226 met (temp=70) |
| Transimpedance error from 1 GOhm after the production trim at 27 C, over 0-70 C and 3.0-3.6 V | at most 5 | % | not run | not run | not run | 1.5094 met (temp=70 vdd=3.0) | 0.8219 met (temp=70 vdd=3.0) |
| Pre-trim transimpedance at the default code, every corner (reported) | no limit | GOhm | not run | not run | not run | 0.89641 measured | 1.0934 measured |

Every row is met at every crossing. The stretch row for a 0.7 Hz cutoff at code 0 misses at
ff_hot_3v0 (0.751 Hz) and ss_bcs (0.738 Hz), as at ff_hot in CI, since the DAC's unit current was
raised to keep code 255 above 100 Hz over mismatch (review case V1). Two rows hold at the typical
corner alone (the typical function row and the enabled supply current). signoff sim judges them at
any corner it is given, so their figures are shown unjudged, and the function bench exits with 1
at every crossing only because of the typical row. The closest figures are these:

- The upper edge is lowest at ff_wcs (1686 Hz), below ss_cold's 1708 Hz, because the wcs Cf and
  Req outweigh the fast A1.
- The cutoff at code 255 is lowest at ss_cold (129 Hz, as in CI), then ff_wcs (135 Hz).
- The settling from enable is slowest at ff_wcs, 0.76 ms without leakage and 1.37 ms with
  +0.9 nA, where 1.9 mV is left 2 ms after enable (2.2 mV at ss_cold).
- The trim at ss_bcs picks a code near the end of its range (pre-trim 0.896 GΩ) and leaves 1.51 %.
- The stability margins are lowest at ss_bcs: 52.1° with pre held and the electrode open, 54.0°
  with fast held, 57.7° for the TIA.

## Run times

One ngspice thread a run (`JOBS=1`, each corner's crossings/run.sh in parallel with the others).
The whole set took 4673 s of CPU time, and 1087 s of wall time for the
longest corner; startup and a1_gain ran first in a separate invocation.

| run time, wall / cpu (s) | ss_cold | ss_cold_3v6 | ff_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| a1_gain | 1 / 2 | 1 / 2 | 1 / 2 | 1 / 2 | 1 / 1 |
| ac | 27 / 27 | 28 / 28 | 28 / 28 | 30 / 30 | 25 / 25 |
| cutoff | 68 / 68 | 68 / 68 | 60 / 59 | 65 / 65 | 71 / 71 |
| dc | 33 / 33 | 35 / 35 | 29 / 29 | 29 / 29 | 33 / 33 |
| function | 275 / 255 (exit 1) | 271 / 252 (exit 1) | 271 / 249 (exit 1) | 241 / 238 (exit 1) | 233 / 221 (exit 1) |
| settle | 276 / 275 | 280 / 280 | 263 / 263 | 296 / 290 | 269 / 269 |
| startup | 15 / 16 | 17 / 18 | 15 / 16 | 16 / 16 | 17 / 17 |
| stb | 154 / 154 | 155 / 155 | 144 / 144 | 156 / 155 | 142 / 142 |
| supply | 45 / 45 | 48 / 48 | 50 / 50 | 66 / 49 | 68 / 55 |
| trim | not run | not run | not run | 187 / 187 | 178 / 178 |
| all | 894 / 874 | 904 / 885 | 862 / 840 | 1087 / 1061 | 1037 / 1013 |
