# Review findings and the runs that show them

Each finding of the plan's design review (doc/design_review.rst) has a bench that shows it
fixed, or waits for a part that is not built yet. Figures are from `signoff run
signoff/vitrim.toml` on the schematic netlists of the leaf cells (no layout is extracted yet),
at the corners named. Open items are also in `signoff/pending`.

| finding | bench and figure | result | status |
|---|---|---|---|
| DR1 offset sum | dc `shift_mv` over 20 mismatch samples at tt; settle `t_settle_ms` over 10 samples at tt | dc ≤ 0.14 mV over 20 samples; settle ≤ 0.90 ms over 10 samples | shown at tt; samples at ss_cold and a settle case with A1's offset forced to ±3σ are pending |
| DR2 vx range | function `vx_hi_v`, `vx_lo_v`, `thd_pct` at every corner, 0.5 nA DC and 0.8 nApp | vx −0.027 to −0.229 V about vref at tt (−0.029 to −0.250 at ss_cold); THD 0.08 to 0.16 % | shown with 0.5 nA; the 0.9 nA case at ss_cold is pending |
| DR3 rectification | function `dc_shift_mv` | 11.1, 11.3 and 14.7 mV (tt, ss_cold, ff_hot), not settled | pending: the 10 Hz loop does not settle within the run, so the figure bounds the shift only loosely; a settled run (a make target) is needed |
| DR4 A1's gain | a1_gain `a0_db` at every corner; ac `f_hi_hz` | A0 121.8, 122.5, 118.0 dB; f_hi 2043, 1713, 2447 Hz | shown |
| DR5 wake precharge | settle from power-up into power-down, no .ic on iin; `t_pre_end_ms`; stb `pm_tia_pre_deg` | pre ends 0.32 ms after enable at tt; settle 0.64 ms at tt; margin with pre held 115°, 107°, 121° | shown |
| DR6 fast window | settle `t_settle_ms`; stb `pm_fast_deg` | settle 0.64, 0.13, 0.66 ms; margin with fast held 57.8°, 59.8°, 55.6° | shown; the fast cutoff was lowered to about 600 Hz by case R1 |
| DR7 supply order | supply `ipd_novddd_na` (vdd ramps with vddd at 0); order `pre_after_vdd_us`, `t_settle_ms` (vddd first, en requested, vdd late) | 0.06 to 3.1 nA (tt at 27 °C to ff_hot at 70 °C); pre starts 58 µs after vdd at every corner, settling 0.59, 0.08, 0.62 ms | shown |
| DR8 divider poles | stb `pm_gm1_deg`, `pm_gm2_deg` with the kit's rppd capacitance | A3 85.4°, 88.5°, 81.3°; A4 64.2°, 68.4°, 59.1° | shown on the schematic; the extracted divider is pending |
| DR9 cutoff codes | cutoff `fl_min_hz` (code 0), `fl_code1_hz`, `fl_max_hz` (code 255) | code 0: 0.52, 0.40, 0.73 Hz; code 1: 1.03, 0.80, 1.40 Hz; code 255: 145, 110, 194 Hz | shown |
| DR10 controller leakage | flow leakage figure | — | pending: the flow is not built |
| DR11 overload recovery | make target stepping 2 nA back to 0 | — | pending: not built |
| DR12 checked .op | dc: every .op by Newton iteration alone, else the run fails | shift 0.029, 0.109, 0.069 mV; no run fell back to a transient | shown |
