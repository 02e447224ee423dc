Design review
=============

The plan was reviewed before design work by reading it against the specification: concrete cases
were worked through it by hand (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run) and its budgets were recomputed. A second
reading of the plan later added two cases (R1 and R2 below). Each case is kept here with its
severity, the fix or the reason for none, and the test or run that covers it. "Open" means the
covering run is not met or not built yet; such items are in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A1's offset reaches the output through the electrode's 10 MΩ DC path as well as through
       Req, so the offset sum had 100·Vos1 where 200·Vos1 belongs.
     - major
     - σ(Vos1) ≤ 0.15 mV and σ(Vos3), σ(Vos4) ≤ 0.2 mV, about 0.12 V at vout at 3σ.
     - dc_rejection_mismatch and settle_mismatch (tt samples); ss_cold samples and a forced ±3σ
       case are open.
   * - DR2
     - vx carried the untrimmed leakage, the signal and the offsets, about 1.6 V against ±1.1 V.
     - major
     - A2 follows vout through a 1/4 rppd attenuator and Ra shrinks by 4, so vx carries a quarter
       of all three.
     - function bench prints vx's excursion and THD at every corner (0.5 nA DC); the 0.9 nA case
       is open.
   * - DR3
     - A one-polarity pseudo-resistor rectifies the output signal and shifts vout's DC.
     - major
     - R2 sees a quarter of the signal, and each of its four stages is two back-to-back PMOS whose
       gates follow their own middle node (an odd I-V curve).
     - function bench prints dc_shift_mv, which bounds the shift only loosely because the 10 Hz
       loop does not settle within the run; a settled measurement is open.
   * - DR4
     - At 80 dB, C_dl/A0 acts as 100 fF of extra feedback capacitance and halves the upper edge.
     - major
     - A0(A1) ≥ 100 dB at every corner; Cf sized with C_dl/A0 and the wire coupling included.
     - a1_gain bench (a1_open_loop_gain row, every corner) and the upper_edge row.
   * - DR5
     - At wake A1 moves iin by its offset, and C_dl needs that charge through a 1 GΩ feedback.
     - major
     - pre switches 1 MΩ ∥ 4.6 pF across A1 for 7 clock cycles; the off switch on the iin side
       leaks under 1 pA.
     - settle bench from power-up into power-down, with no .ic on iin; the stb bench prints the
       margin with pre held (107° to 121°).
   * - DR6
     - A 600 Hz fast cutoff could not finish acquiring the offset error in 0.8 ms.
     - major
     - A higher fast cutoff, with stability_tia_fast as its guard. (R1 below moved it again.)
     - settle, settle_mismatch and stability_tia_fast rows.
   * - DR7
     - With vddd absent a cross-coupled shifter can power up enabled, and with vdd late the
       controller counts before the analog is alive.
     - major
     - Shifters preset low on a vdd ramp; the controller counts only after ok.
     - supply bench prints ipd_novddd_na (vdd ramp with vddd at 0); the order bench (vddd first,
       en requested, vdd late) holds pre until vdd is up and settles in time (order_pre_after_vdd
       and order_settle rows).
   * - DR8
     - The divider's node capacitance adds a pole inside A3's and A4's loops.
     - minor
     - A3/A4 crossover near 100-300 kHz; the kit's rppd models carry their own capacitance.
     - stability_gm1 and stability_gm2 rows (schematic now, extracted later).
   * - DR9
     - The cutoff row read "lowest non-zero code", which the plan did not measure.
     - minor
     - Code 0 (the always-on unit) is the lowest setting; f_L ≈ 0.55 Hz·(code + 1).
     - cutoff bench prints f_L at codes 0, 1 and 255.
   * - DR10
     - The controller's leakage in power-down was in no budget, and d_cosim draws no current.
     - minor
     - The controller sits in the chip's always-on domain; its leakage is a figure of the flow.
     - open (the flow is not built yet).
   * - DR11
     - Recovery from a DC input beyond range is slew-limited, seconds at code 0.
     - minor
     - The datasheet states it; fast may be asserted again.
     - open (a make target outside CI).
   * - DR12
     - A settled transient per DC input would not fit the CI time.
     - minor
     - dc uses .op, whose log is checked.
     - dc bench: every .op must converge by Newton iteration alone, or the run fails.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With fast mode the wake response is third order: s³ + √2·ωn·s² + ωn²·s + ωL·ωn². With the
       upper edge at 2.0 kHz (ac bench, tt) and the fast cutoff at 1.05 kHz, the slow pair has a
       damping of about 0.32 and a time constant near 0.34 ms, so about a tenth of the
       offset-induced error is left when fast ends.
     - major
     - The fast cutoff was set near 0.3 of the upper edge (600 Hz, the DAC's fast device Mpf
       32 µm instead of 56 µm), which raises the damping to about 0.58.
     - settle, settle_mismatch and stability_tia_fast rows. With the DAC's fast device back at
       56 µm (1.05 kHz) the settle bench at tt missed in the nominal run and in all 10 samples,
       vout still 29 to 63 mV off at 3 ms; at 600 Hz the same netlists settled in 0.97 to 1.29 ms,
       and with the integrator fixes of D3 in 0.12 to 0.90 ms.
   * - R2
     - The drawn core held only the rppd divider, so the extracted ac and noise benches would
       contain no extracted transistor and no coupling between the amplifiers and n3, n4, v4 or iin.
     - major
     - The core is to be drawn with A3, A4 and the trim switches beside the divider as one block,
       whose extraction the ac and noise benches use.
     - open (no layout yet).

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With pre low, the precharge R ∥ C between two open switches had no DC path.
     - major
     - A clamp holds it at vref while pre is low.
     - every small-signal bench (the macro's .op did not converge without it).
   * - D2
     - A2's inverting-input device, with its well at vdd, put about 2.3 pF on y; vx then read
       1.235·va and the transimpedance was 19 % low.
     - major
     - The input pair's wells sit on their common source. A 2 pF cmim on A2's inp holds the
       attenuator tap, which the wells' capacitance to the tail had coupled to it (the
       integrator loop's margin had fallen to 33°).
     - function_typical and stability_integrator rows.
   * - D3
     - C2 kept about 130 mV from the wake transient while pre held va at vref, and drove
       0.5 nA into iin when pre ended; fast mode ended on its overshoot and 7 mV remained at 3 ms.
       The fast-to-normal step of I_ctl put another 4 mV on vout through the pseudo-resistor's
       gates.
     - major
     - C2 is shorted while pre is held (pre_hb, a new port of integ); a 60 fF cmim from y to the
       keeper diode nref gives back the charge that the gates inject at the end of fast mode.
     - settle row at every corner.
   * - D4
     - With vdd absent the ok down-shifter read its own first stage as 0 and gave ok = 1, so the
       controller counted before the analog supply was up, the second half of DR7.
     - major
     - Both stages of lvlshift_dn invert on vddd; the first takes ok_h on its hv gates.
     - order_pre_after_vdd row.
