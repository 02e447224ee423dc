# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.
Block figures come from block benches at the named corner, schematic netlists.

## A1 (ota_in)

**Offset 2.5 times its budget.** The first sizing (input pair 700/2, NMOS mirror 34/6) gave
σ(Vos) = 0.38 mV. The mirror ran at half the input pair's gm, so its mismatch dominated. The
mirror is now 10/40 in strong inversion, whose share falls as 1/L, and the input devices are
2520 µm² each. The estimate is now 0.148 mV at tt.

**Unity-gain crossing stuck near 8.5 MHz.** The output pole (gm6 of 100 µS into about 1.2 pF)
and the input pair's drain capacitance sat too low. More gm6 and an Rz above 1/gm6 (a left-half
plane zero) moved it. The long mirror's pole-zero pair then caps the crossing near 10 MHz,
which was accepted because A1 never runs near unity gain (see the datasheet's note on GBW).

**Systematic offset of -120 to -180 µV.** With M6 at 60/3, o1 sat at 0.68 V while d1 sat at
1.16 V, so the pair's and the mirror's drain voltages differed. M6 at 20/3 raises o1, and the
offset is now -80 to -110 µV.

## A3 and A4 (ota_gm)

**A0 fell to 54 dB at ff_hot.** With M6 in weak inversion, o1 sat near 0.58 V, below the
saturation voltage that the W/L = 0.01 mirror needs, so M4 went into triode. A strong-inversion
M6 (4/10) puts o1 near 1 V, and A0 at ff_hot is 78 dB.

**A4 phase margin of 41°.** The n4 pole (417 kΩ with the pair's gate capacitance) and a mirror
pole near 86 kHz were both inside the loop. The tail went down to 0.5 µA, Cc up to 5.5 pF, the
mirror to 1/100, the input pair smaller with its bulk on its source, and Rz to 205 kΩ for a
leading zero. The margin is now 58° at ff_hot and 65° at tt.

## Bias

**ok_h asserted during the start-up overshoot.** The injector was too strong (14 times
overshoot) and the detector had a single threshold. The detector is now a 0.9/1.1 window and
the injector has a long channel.

**Detector tripped at 99 % instead of 90 %.** Its widths were taken from the weak-inversion
ratio ln(K_d)/ln(K), but the core runs in moderate inversion. They were then chosen from a DC
sweep of the trip current.

## Level shifters

**2.5 nA from vddd at ff_hot.** A thin-oxide input inverter leaked. It was removed. The second
pull-down now has its gate on vddd and its source on `a`, so no vddd-side inverter is needed.

**10 µA at ff_hot with vddd absent.** With only a capacitive preset, xb floated to 0.7 V and
both halves conducted. A small keeper (0.3/2) now holds xb low.

## Benches

**A loop-gain probe left a coupling capacitor outside the loop.** After a rename, a
case-sensitive edit left the 2 fF out-to-iin coupling outside the probe, and the margin read
about 1° high with no error. The edit is now case-insensitive, and Cf has its own pin (cf) so
that the top-level probe at A1's input breaks every path of the loop.

**"Timestep too small" in the precharge kick bench.** The transient ran with very tight
tolerances. It now runs at reltol 1e-5 and takes leakage from a separate .op.
