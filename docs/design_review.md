# Design review

The plan was reviewed before design work by reading it against the specification: concrete cases
were worked through it by hand (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run) and its budgets were recomputed. A second
reading of the plan later added two cases (R1 and R2 below). Each case is kept here with its
severity, the fix or the reason for none, and the run that shows it fixed. A third reading, of
the built design, added V1 to V5. "Open" means that the run is not met or not built yet; such
items are in `signoff/pending`. The figures of the sign-off rows are in the README's results
table, those of the long runs outside CI in docs/records.md and docs/crossings.md.

## First review

| Case | Failing case | Severity | Fix | Shown by |
|---|---|---|---|---|
| DR1 | A1's offset reaches the output through the electrode's 10 MΩ DC path as well as through Req, so the offset sum had 100·Vos1 where 200·Vos1 belongs. | major | σ(Vos1) ≤ 0.15 mV and σ(Vos3), σ(Vos4) ≤ 0.2 mV, about 0.12 V at vout at 3σ. | dc_rejection_mismatch, settle_mismatch (samples at tt) and dc_rejection_mismatch_corners (10 samples at ss_cold and ff_hot) in CI; `make dr1`: A1's offset over 300 samples, the wake with it forced to ±3σ, dc over 20 and settle over 10 samples at ss_cold and ff_hot (docs/records.md): all met; settling at most 0.91 ms with A1's offset at ±3σ, 1.64 ms over 10 samples at ss_cold with +0.9 nA. A1's own σ(Vos1) of 0.162 mV is 8 % above the plan's budget (docs/failures.md). |
| DR2 | vx carried the untrimmed leakage, the signal and the offsets, about 1.6 V against ±1.1 V. | major | A2 follows vout through a 1/4 rppd attenuator and Ra shrinks by 4, so vx carries a quarter of all three. | function bench prints vx's excursion and THD at every corner (0.5 nA DC); `make dr2`: function at ss_cold with 0.9 nA of DC (docs/records.md): vx −0.139 to −0.360 V about vref, THD 0.098 %. |
| DR3 | A one-polarity pseudo-resistor rectifies the output signal and shifts vout's DC. | major | R2 sees a quarter of the signal, and each of its four stages is two back-to-back PMOS whose gates follow their own middle node (an odd I-V curve). | `make dr3`: vout's DC shift between 0 and 0.8 nApp with the 10 Hz loop settled, at tt, ss_cold and ff_hot (docs/records.md): below 0.1 mV at every corner against the review's 5 mV. |
| DR4 | At 80 dB, C_dl/A0 acts as 100 fF of extra feedback capacitance and halves the upper edge. | major | A0(A1) ≥ 100 dB at every corner; Cf sized with C_dl/A0 and the wire coupling included. | a1_gain bench (a1_open_loop_gain row, every corner) and the upper_edge row. |
| DR5 | At wake A1 moves iin by its offset, and C_dl needs that charge through a 1 GΩ feedback. | major | pre switches 1 MΩ ∥ 4.6 pF across A1 for 7 clock cycles; the off switch on the iin side leaks under 1 pA. Since V2 and V4, 1 MΩ ∥ 2.3 pF for 3 cycles. | settle bench from power-up into power-down, with no .ic on iin; the stb bench prints the margin with pre held and the Randles source (69° to 76°) and, as a row, with the electrode open (V4). |
| DR6 | A 600 Hz fast cutoff could not finish acquiring the offset error in 0.8 ms. | major | A higher fast cutoff, with stability_tia_fast as its guard. (R1 below moved it again.) | settle, settle_mismatch and stability_tia_fast rows. |
| DR7 | With vddd absent a cross-coupled shifter can power up enabled, and with vdd late the controller counts before the analog is alive. | major | Shifters preset low on a vdd ramp; the controller counts only after ok. | supply bench prints ipd_novddd_na (vdd ramp with vddd at 0); the order bench (vddd first, en requested, vdd late) holds pre until vdd is up and settles in time (order_pre_after_vdd and order_settle rows). |
| DR8 | The divider's node capacitance adds a pole inside A3's and A4's loops. | minor | A3/A4 crossover near 100-300 kHz; the kit's rppd models carry their own capacitance. | stability_gm1 and stability_gm2 rows on the extracted core at every corner. |
| DR9 | The cutoff row read "lowest non-zero code", which the plan did not measure. | minor | Code 0 (the always-on unit) is the lowest setting; f_L ≈ 0.55 Hz·(code + 1). | cutoff bench prints f_L at codes 0 and 255 on the transistors; the model bench gives the law between them (f_L ∝ 1 + code, datasheet). |
| DR10 | The controller's leakage in power-down was in no budget, and d_cosim draws no current. | minor | The controller sits in the chip's always-on domain; its leakage is a figure of the flow (FILL_CELLS without decaps). | bench flow (CI run of commit 9896299): 25.1 nW from the fast Liberty alone, 47.6 nW from the slow one at 125 °C (the kit's fast Liberty is at −40 °C, so the slow one bounds it). |
| DR11 | Recovery from a DC input beyond range is slew-limited, seconds at code 0. | minor | The datasheet states it; fast may be asserted again. | `make dr11`: 2 nA of DC stepped back to 0, without fast and with fast for 1 ms and 2 ms (docs/records.md): 94 ms at tt and 126 ms at ss_cold without fast; 1 ms of fast recovers tt in 9.5 ms but ss_cold only in 59 ms, 2 ms of fast in 2.2 ms. The controller does not yet raise fast on recovery. |
| DR12 | A settled transient per DC input would not fit the CI time. | minor | dc uses .op, whose log is checked. | dc bench: every .op must converge by Newton iteration alone, or the run fails. |

## Second review

| Case | Failing case | Severity | Fix | Shown by |
|---|---|---|---|---|
| R1 | With fast mode the wake response is third order: s³ + √2·ωn·s² + ωn²·s + ωL·ωn². With the upper edge at 2.0 kHz (ac bench, tt) and the fast cutoff at 1.05 kHz, the slow pair has a damping of about 0.32 and a time constant near 0.34 ms, so about a tenth of the offset-induced error is left when fast ends. | major | The fast cutoff was set near 0.3 of the upper edge (600 Hz, the DAC's fast device Mpf 32 µm instead of 56 µm), which raises the damping to about 0.58. D5 later replaced this: fast mode halves the transimpedance and the fast current is 1.75 µA. | settle, settle_mismatch and stability_tia_fast rows. With the DAC's fast device back at 56 µm (1.05 kHz) the settle bench at tt missed in the nominal run and in all 10 samples, vout still 29 to 63 mV off at 3 ms; at 600 Hz the same netlists settled in 0.97 to 1.29 ms, and with the integrator fixes of D3 in 0.12 to 0.90 ms. |
| R2 | The drawn core held only the rppd divider, so the extracted ac and noise benches would contain no extracted transistor and no coupling between the amplifiers and n3, n4, v4 or iin. | major | The core is to be drawn with A3, A4 and the trim switches beside the divider as one block, whose extraction the ac and noise benches use. | the core is drawn (docs/layout.md); the ac, noise and stb benches simulate its extraction at every corner. |

## Third review

| Case | Failing case | Severity | Fix | Shown by |
|---|---|---|---|---|
| V1 | The cutoff at code 255 had 10 % margin at ss_cold, and one 1/4 µm device set every code's current: σ(f_L) of 5.6 % over 20 samples put the 3σ part at 92 Hz against 100 Hz. | major | Every ratio of the DAC is built from identical 2/8 µm units: Mp1 and Mu of nine units each (three in parallel, three in series), the binary branches of 2^i units. Mn0 has 29 units, which raises the unit current to 0.54 nA, so code 255 rises at ss_cold while code 0 stays below 1 Hz at ff_hot. | cutoff_low_end_mismatch and cutoff_high_end_mismatch rows, 20 samples at ss_cold and ff_hot, in the run of the README's results table: code 255 117 to 151 Hz at ss_cold, code 0 0.76 to 0.91 Hz at ff_hot. The rest of the spread is now R2's own (its follower pair). |
| V2 | From enable with ±0.9 nA of leakage, pre holds C2 shorted and fast has 0.79 ms to remove I_dc·1 GΩ: 11 to 12 mV off at 3 ms at ff_hot, 32 mV at ss_cold. | major | pre lasts 3 cycles (92 µs; the precharge settles in about 50 µs) and fast 52 cycles from the start of pre, so fast runs 1.5 ms after pre and builds vx for the leakage. ready stays at 66 cycles. | settle_leak rows at every corner with both signs, and 10 samples at the worst corner and sign, in the run of the README's results table (after D5): 0.69 to 0.86 ms at the three corners, at most 0.91 ms over the samples at ss_cold with +0.9 nA, at most 1.6 mV left 2 ms after enable. |
| V3 | R2's stage wells leak into y at 70 °C and the MOS models carry no well diode; at code 0 (R2 ≈ 22 GΩ) 0.1 to 0.3 pA a stage gives tens of mV at vout. | major | Every p+ diffusion of R2's stages (Ma, Mb, D, Mz, Mcm) sits in one well on vref, where every node of R2 sits at DC, so no junction on y or R2's inner nodes is biased; three earlier attempts with well diodes are in docs/failures.md. | settled_offset row (dc bench at 70 °C, codes 0 and 17, every corner), in the run of the README's results table: −0.34 to 0.87 mV against ±2 mV; tests/test_bodies.py reads every well of the drawn integ from its extraction. |
| V4 | With the electrode open and pre held, the precharge capacitor brings A1 near unity noise gain (about 38° by hand). | major | A damping branch from iin to vref while pre is held (a transmission gate, about 8 kΩ of rppd and 4 × 5 pF of cmim), and the precharge capacitor halved to 2.3 pF. A series resistor on the iin side traded this loop against the pre-held loop with the Randles source. | stability_tia_pre_open row at every corner: 49.1°, 47.7° and 48.8° in the run of the README's results table, with A1 at 1 µA since D5 (58.3°, 58.2° and 56.5° at 0.5 µA; first measured 6.8° at tt, well below the hand estimate). |
| V5 | With A3 and A4 inside the drawn block, the stb bench could not break their loops. | minor | A3's and A4's inverting inputs are pins of tcore (n3_inn, n4_inn), joined to n3 and n4 in the top level. | stability_gm1 and stability_gm2 rows, broken at those pins on the extracted core at every corner. |

## Found in design

| Case | Failing case | Severity | Fix | Shown by |
|---|---|---|---|---|
| D1 | With pre low, the precharge R ∥ C between two open switches had no DC path. | major | A clamp holds it at vref while pre is low. | every small-signal bench (the macro's .op did not converge without it). |
| D2 | A2's inverting-input device, with its well at vdd, put about 2.3 pF on y; vx then read 1.235·va and the transimpedance was 19 % low. | major | The input pair's wells sit on their common source. A 2 pF cmim on A2's inp holds the attenuator tap, which the wells' capacitance to the tail had coupled to it (the integrator loop's margin had fallen to 33°). | function_typical and stability_integrator rows. |
| D3 | C2 kept about 130 mV from the wake transient while pre held va at vref, and drove 0.5 nA into iin when pre ended; fast mode ended on its overshoot and 7 mV remained at 3 ms. The fast-to-normal step of I_ctl put another 4 mV on vout through the pseudo-resistor's gates. | major | C2 is shorted while pre is held (pre_hb, a new port of integ); a 60 fF cmim from y to the keeper diode nref gives back the charge that the gates inject at the end of fast mode. | settle row at every corner. |
| D4 | With vdd absent the ok down-shifter read its own first stage as 0 and gave ok = 1, so the controller counted before the analog supply was up, the second half of DR7. | major | Both stages of lvlshift_dn invert on vddd; the first takes ok_h on its hv gates. | order_pre_after_vdd row. |
| D5 | Fast held 1 ms from enable, ±0.9 nA: 19.5 mV off at 2 ms (ff_hot); the fast loop rang. | major | While fast, Rg halves the transimpedance; A1 runs at twice its GBW; fast current 1.75 µA. | settle_leak_fast_1ms row. |
