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

**Supply ripple reached the input through the pair's well (review case W1).** M1 and M2
(700/3.6, weak inversion) had their wells on vdd, so most of their gate capacitance, about 3 pF,
went from iin to vdd, and at a noise gain near 5000 at 1 kHz that made vdd to vout about 20 V/V.
The ac bench's ripple sweep (10 mV on vdd_src, vref held, Randles source, extracted core, A1
schematic) read 199, 212 and 183 pA input-referred at 1 kHz (tt, ss_cold, ff_hot) against the
project's 10 pA, and a 10 mV step on vdd moved vout by 181 mV at tt. The pair's well now sits on
its common source (tail), as in A2, A3, A4 and the buffer: 1.9, 1.8 and 2.5 pA at 1 kHz with the
700/3.6 pair (2.7, 2.6 and 3.5 pA with the 800/5 pair below), and the step 2.6 mV. The gate-to-well
capacitance then ties iin to the tail, which follows the common mode; both of A1's inputs are
low-impedance nodes (1 nF of double layer at iin, 100 pF at vref), so the pole that A2's 750 kΩ tap
met does not arise: with the final A1 (800/5 pair, Cc 19.2 µm, extracted) stb reads the TIA loop
58.7–62.3° at the three corners, with fast 54.9–59.8°, and the open input with pre held
57.5–59.1°. The vdd ripple left grew with the pair (1.9 to 2.7 pA at tt), so it passes through the
pair's capacitance, from the ripple on the tail.

**The small-signal benches' power-up left A1 railed.** With the well on tail, the supply ramp of
the power-up run left iin 3.2 mV below vref: the pad's 2 pF and the core's capacitance at iin lag
the 1 nF double layer, and the pair's capacitance to the faster-rising vdd no longer made up for
it (with the well on vdd iin had ended 0.6 mV high). A1 cannot move that charge through Cf, so it
saturated, the DC loop took the whole 1 ms of fast mode to pull iin back and ended on an overshoot,
and Newton from the run's last point found a latched operating point (vout at 0.14 V, the upper
edge at 28 Hz), after 13 minutes of iterations. The power-up run now holds pre for its first 120 µs
(benches/include/static_settle.sp), as the wake controller holds it after ok, and iin starts within
0.1 mV of vref. The settle bench, which runs the true wake, read 0.65 ms at tt before and after.

**Offset 0.164 mV against the 0.15 mV budget.** With the well on tail, 300 samples of
benches/blocks/ota_in_offset.sp gave σ(Vos) = 0.164 mV at tt (0.162 with the well on vdd). The
parts, from the kit's mismatch parameters and the follower's sensitivities (1.01 mV per mV of
delvto on M1, 0.165 on M3): the pair's VT 0.127 mV, the mirror's VT 0.082 mV, the pair's length
(the kit draws 3 nm of L per device whatever its size, which on 3.6 µm in weak inversion is
0.054 mV) and the mirror's mobility and width 0.025 mV, 0.162 mV together. The pair is now 800/5
(4000 µm², still weak inversion at W/L = 160): 0.137 mV at tt and 0.135 mV at ss_cold over 300
samples (systematic −0.080 mV at tt). A longer mirror (10/60) would have taken its part to
0.055 mV too, but it halves the mirror pole, which sits near the 1.5 MHz crossover of the open
input with pre held. A1's gain reads 122.3, 123.3 and 118.0 dB; the noise bench 3.52, 3.44 and
3.70 pA rms (tt, ss_cold, ff_hot, schematic).

**The low cutoff rose 3 % with the pair on tail.** With the new pair the cutoff bench read 0.60 and
174 Hz at codes 0 and 255 at tt (0.58 and 167 Hz before), and the trim bench's cutoff error at tt
reached 6.2 % over 0–70 °C and 3.0–3.6 V (4.1 % before), though nothing in the DC loop had changed.
A1's gain-bandwidth had fallen from 23.8 to 21.9 MHz (model bench, A1 in place): in weak inversion
gm1 = I/(n UT), and with the well on the source rather than vdd the slope factor n is larger; the
longer pair took a little more. With less gain-bandwidth the TIA peaks more near its upper edge
(ac bench: 0.24 dB against 0.12 dB at tt), and since the cutoff bench and the trim take the low
edge 3 dB below the peak, the low edge followed the peak up: in the model, the old A1's measured
gain alone, everything else kept, took code 255 from 166.1 back to 161.9 Hz, and Cf's 1 % from the
removed wire estimate 0.7 Hz more. The trimmed cutoff, which over 20 mismatch samples had used
9.93 % of its 10 %, would not have held. Cc is now 19.2 µm square instead of 20 µm, which gives
gm1/Cc back: 23.9, 23.3 and 23.7 MHz (A1's gain bench, extracted). The ac bench then reads a peak
of 0.14 dB and the cutoff bench 0.587 and 167.8 Hz at tt (extracted A1); the settle bench with
+0.9 nA, which had slowed from 1.11 to 1.42 ms at tt as the fast loop rang, reads 1.10 ms.

**The first drawing of A1 failed the kit's latch-up rule.** With the pair's two rows inside one
n-tap ring, the KLayout deck flagged 20 places along the inner edges of the rows (LU.a: p+
diffusion in an n-well more than 20 µm from a well tie), since the ring lay 28 µm from them. A tap
strip on tail now runs along the channel between the rows, under the vref line that guards inn,
and `signoff run signoff/ota_in.toml` passes DRC.

**A1's NMOS mirror broke the kit's substrate-tie rule.** A strip along the top of the mirror's
fifth row lay more than 20 µm (up to 21 µm) from both the substrate ring's top and bottom sides
(LU.b: every part of n+ diffusion outside an n-well within 20 µm of a substrate tie). The kit's
deck, run shape by shape, passed it, since some part of each row comes within 20 µm of a tie. A
substrate-tap strip on vss now runs under the mirror; with it no part of n+ diffusion in the three
drawn blocks is farther than 20 µm from a tie.

## A3 and A4 (ota_gm)

**A0 fell to 54 dB at ff_hot.** With M6 in weak inversion, o1 sat near 0.58 V, below the
saturation voltage that the W/L = 0.01 mirror needs, so M4 went into triode. A strong-inversion
M6 (4/10) puts o1 near 1 V, and A0 at ff_hot is 78 dB.

**A4 phase margin of 41°.** The n4 pole (417 kΩ with the pair's gate capacitance) and a mirror
pole near 86 kHz were both inside the loop. The tail went down to 0.5 µA, Cc up to 5.5 pF, the
mirror to 1/100, the input pair smaller with its bulk on its source, and Rz to 205 kΩ for a
leading zero. The margin is now 58° at ff_hot and 65° at tt.

## A2 (ota_fc) and the integrator

**A single folded-cascode stage could not drive Ra.** A folded cascode alone gives about 33 dB
into 625 kΩ within 12 µA, because gm·Ra ≥ 200 needs gm ≥ 320 µS. A PMOS common-source output
stage was added, so A2 is a two-stage amplifier with a folded-cascode first stage. (An NMOS
output stage was tried first and pushed the folding sinks into triode.)

**Cascode compensation rang near 10 MHz, and a 2.5 µA output stage left 37° of margin.** Cc was
moved to plain Miller compensation with a series Rz, and the output stage went to 4 µA, with the
tail and bias branches cut to stay inside 12 µA.

**Transimpedance 19 % low in the whole circuit.** With the input pair's wells at vdd, the
1800 µm² inverting-input device put about 2.3 pF of gate-to-bulk capacitance on y. Since y
follows va, that capacitance draws jωC·va through C2, and vx = (1 + Cy/C2)·va: the function
bench read 0.816 GΩ at tt (the fourier coefficients of va and vx gave the 1.235 ratio in phase).
The pair's wells now sit on its common source, which bootstraps the gate-bulk capacitance, and
the bench reads 0.99 GΩ. The cost was the local loop's phase margin, which fell from 53° to 33°
(stb bench, tt, schematic); see the next entry.

**Integrator loop margin of 33° with the input wells on the tail.** inp is the attenuator tap,
a 750 kΩ node. On the common source, M1's gate-to-well capacitance (about 3 pF) tied inp to the
tail, so above about 50 kHz inp followed the tail, M1 lost its share of the signal and the
transconductance from y fell away: a pole near 100 kHz in a loop that crosses at several
hundred kHz. A block deck (A2, integ, dac, Ra as rppd, the 3R:R attenuator as rppd) gave 33.5°
at 345 kHz, as the whole circuit did. A 2 pF cmim from inp to vss (Cin, in ota_fc) now holds
the tap; 1 to 5 pF all give more than 56° at every corner, and 2 pF gives the most. The stb
bench reads 63.8° at 579 kHz at tt. Its pole with the tap, near 100 kHz, is far above the band.

**Wake settled at 1.26 ms with 7.3 mV left at 3 ms.** The kick did not come at the end of fast
mode. During the wake transient, before pre, y swung by ±0.7 V and C2 picked up 130 mV. pre holds
vout, and so va, at vref, so the integrator had no input and kept that charge. When pre ended,
the 130 mV on vx drove 0.52 nA into iin and pushed vout to −0.48 V. The 600 Hz fast mode had
0.8 ms left to recover and ended on its overshoot (+22 mV), which the 10 Hz loop then left at
7 mV. A 1/1 PMOS in integ (Mrst, gate on pre_hb, a new port) now shorts C2 while pre is held,
so A2 follows va and fast mode starts from an empty C2. The settle bench at tt reads 0.63 ms.

**Fast-to-normal step put 4 mV on vout.** With the pre kick gone, the end of fast mode was the
largest error left. When I_ctl falls by about 60 times, each gate g rises against its middle node
by ΔVsg(D) ≈ n·UT·ln 60. The chain's inner nodes rose by 75–100 mV and about 11 fC drained into
y (1.1 mV on C2, 4.3 mV at vout, 4.1 mV at 3 ms). A 60 fF cmim (Ck) from y to nref, the keeper's
NMOS diode, gives the charge back: nref falls by its own log step (0.18 V) at the same moment.
Both steps scale as n·UT·ln(I_fast/I_ctl). err_end is now 0.2 mV at tt and ss_cold and 0.4 mV at
ff_hot. Ck adds 0.6 % of C2 on y, which the tz trim absorbs.

**Level-shifter currents in the pseudo-resistor did not match.** A global NMOS current copy ran
at 3.4 V of drain voltage, so the two devices of each stage's level shift carried unequal
currents, and f_L at code 0 read 75 % high at ff_hot. Each stage now has its own local mirror.

**A stage of R2 could latch.** With a stage's middle node pushed high, its follower ran out of
headroom and nothing pulled its gate down. A small keeper current (1/32 of I_ctl) now acts on
every gate.

**R2 was on at wake and held y while A2 started, leaving 1.17 V on C2.** In power-down the gates
were pulled to vss. Each gate now ties to its own middle node in power-down (R2 off), and the
inner nodes are clamped to vref.

**The input pair dumped 4.3 pC onto C2 at wake.** In power-down its common source floated up
near vdd, so the pair sat strongly inverted. The common source is now tied to inp in
power-down.

**Even-order asymmetry of 0.7 % in R2.** The 4 µm mirrors in integ did not match well enough;
12 µm mirrors bring it to 0.1 %.

**C2 as one device exceeded the kit's MIM limit.** 10 pF is more than the 8 pF allowed for one
cap_cmim, so C2 is two 5 pF devices.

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

## Precharge

**An island with no DC path.** With pre_h low, the 1 MΩ ∥ 4.6 pF between the two open
transmission gates was held only by the femtoampere leakage of four off devices. The whole
macro's .op could not be solved at all (ngspice named xpre.r2 in its singular-matrix warnings),
and on silicon the island would drift (about 0.1 V in a transient) and dump its charge into iin
when pre rises. A minimum-size NMOS clamp, on while pre_h is low, now holds the island at vref
(a new vref pin on the cell). The iin-side switch then sees about 0 V, and its leakage fell from
3.7 fA to 0.1 fA at tt.

**ok read 1 while vdd was absent.** lvlshift_dn inverted ok_h on vdd and again on vddd. With vdd
at zero the first stage's output sat at 0, so the second stage gave ok = 1, and with vdd late the
wake controller counted its precharge and fast windows before the analog supply was there (the
order bench at tt had pre rising 70 µs before vdd). Both stages now invert on vddd, the first one
taking ok_h on its hv gates, so ok is 0 while vdd is absent; pre now rises 54 µs after vdd.

**A1 near unity noise gain with the electrode open and pre held (review case V4).** With only the
2 pF pad at iin, the 4.6 pF precharge capacitor made the feedback factor about 0.6, and A1, which
is compensated for the 1 nF of the electrode, had 6.8° of margin at 2.9 MHz (stb loop
tia_pre_open, tt, schematic; 38° had been estimated by hand). A series resistor on the iin side,
swept from 0.1 to 10 MΩ at tt, could not serve both loads: at 10 MΩ the open input reached 57° but
the pre-held loop with the Randles source fell from 115° to 16°, since the resistor turns the
capacitor's phase advance into a lag against 1 nF; at 3 MΩ the two read 32° and 23°. A capacitor switched
onto the precharge island alone gave 26° with 40 pF and 49° only with 150 pF, because the
iin-side switch's resistance was in series with it. Fix: a separate damping branch from iin to
vref while pre, a 1 µm transmission gate, Rg (rppd, about 5 kΩ, 8 kΩ with the gate) and Cg
(4 × 5 pF cmim), with the precharge capacitor halved to 2.3 pF: the noise gain is about 10 and Rg
gives the feedback factor phase at the crossover. stb, extracted core: 58.3°, 58.2°, 56.5° with the
input open and 72°, 69°, 76° with the Randles source (tt, ss_cold, ff_hot). A minimum-size gate
in the branch (about 15 kΩ) gave 50° at tt.

## Benches

**A loop-gain probe left a coupling capacitor outside the loop.** After a rename, a
case-sensitive edit left the 2 fF out-to-iin coupling outside the probe, and the margin read
about 1° high with no error. The edit is now case-insensitive, and Cf has its own pin (cf) so
that the top-level probe at A1's input breaks every path of the loop.

**"Timestep too small" in the small-signal benches' power-up runs.** After the C2 changes, the
power-up transient that gives stb its starting point stopped now and then at the end of fast
mode, where the level shifters flip (1.003–1.004 ms, "trouble with node vdd"). It hit a
different loop for each small change of size (int with Cin at 36.5 µm, tia with Ck at 6.4 µm,
tia_pre with Ck at 6.3 µm), and the sizes beside them went through. The kit's MOS models fail
numerically there; the circuit is not at fault. The same run with a largest step of 2 µs instead
of 5 µs passes. vitrim.opstart now runs it again at 2 µs, then 1 µs, when the first run stops for
that reason. Only the starting point comes from this run, and Newton iteration still checks it.

**"Timestep too small" in the precharge kick bench.** The transient ran with very tight
tolerances. It now runs at reltol 1e-5 and takes leakage from a separate .op.

**The whole macro's .op would not converge from a cold start.** Once the precharge island was
fixed, the DC loop (A1 and A2 both open at DC, a loop gain near 1e6) still defeated gmin and
source stepping: every stepping stage puts a conductance on the 470 nodes of the resistor
strings, the loop latches at a rail, and the stepping can't bring it back through the high-gain
region. ngspice then fell back to a 10 µs transient, whose state is no DC point (KCL failed by
0.35 µA at A3). The small-signal benches now start with a power-up transient of the same bench
(fast mode for 1 ms), take its last point as .nodeset lines, and let Newton iteration find the
true point; a run whose .op needed any stepping fails. At fc code 0 the pseudo-resistor's inner
nodes recover slowly after fast mode, and a 6 ms settling run left Newton outside its basin, so
the settling run is 12 ms long. (A later design converges from 3 ms at every corner: see the next
entry.)

**The command benches took most of the CI time.** Every input, code and loop of a run had its own
12 ms power-up transient, so a clean-clone run took 253 CPU-minutes; dc and trim alone were 27
minutes of wall time. The power-up is now 3 ms with a 10 µs largest step (the same operating
points: dc's vout within the solver's 0.2 mV at tt, every cutoff and margin within 0.5 %), and one
power-up serves a whole run: dc's three inputs, trim's two temperatures and supplies, and the
loops of one mode in stb. Newton does not cross a change of mode (pre and fast flip level
shifters) or of the fc code (the pseudo-resistor's gigaohm nodes; code 1 from code 0's point fell
back to gmin stepping), so stb has one power-up for each mode, and cutoff changes the code from 0
to 255 part-way through one power-up (benches/include/codes_next.sp) and takes a nodeset file at
each code.

**A brace expression inside a B source was misread.** In codes_next.sp the first version wrote
each bit as `{floor(next_fccode/1)-2*floor(next_fccode/2)}` inside the B source's own expression,
and bit 0 of code 255 came out as 255 (306 V on the pin). The bits are now parameters of their
own, which the B sources name.

**The wake clock's edges were a third of each wake transient.** Every 10 ns edge of the
32.768 kHz clock cost about thirty time points, so the settle run took 9865 points for 3 ms. With
100 ns edges it takes about 20 % less time, with the same settling time within 1 µs. ngspice's
xtrtol=7 (trtol back at its default, which XSPICE devices lower to 1) saved another 30 % but
stopped 5 of 30 settle runs and the ss_cold function run on "timestep too small", so it is not used.

**The wake controller counted two clock edges for one.** The clock's analog-to-digital bridge had
two thresholds, so each 10 ns edge passed through an unknown state, and Verilog counts 0→x and
x→1 as two rising edges. pre lasted 3 cycles instead of 7. The bridge now has one threshold at
half vddd, as a CMOS input.

**Transient benches started from a failed .op.** With supplies at their values from t = 0, the
.op failed and the transient began from ngspice's 10 µs fallback, which stopped with "timestep
too small" in the settle and function benches. These benches now start at power-up (supplies
ramping from zero in 20 µs, uic), which is also the state the macro meets in use. The supply
bench also needed its supply decoupling (10 nF), without which the step at enable stalled the
time step at node vdd.

**pre and fast unknown for a cycle after en_req.** The wake stimulus released rst_n before the
first clock edge, and the controller's flops take their asynchronous reset only at an event in
simulation, so they were never reset and pre and fast went unknown at the first edge after
en_req (the dac bridge drove them to half vddd at ff_hot). The clock now runs during reset, as on
the chip, from 3 µs, and rst_n is released at 40 µs.

## Drawn core (tcore)

**No EXTBlock over the resistors.** Magic writes rppd without EXTBlock (111/0), so the kit's
deck sees no resistor there. layout/extblock.py adds it after Magic, as the pSD that Magic draws
around the resistors. A first version grew the resistor poly by 0.18 µm and closed the gaps, which
left a 0.3 µm sliver between the T and U stacks, whose gaps differ (EXTB.a); Magic's pSD is
already merged and legal.

**rppd heads below the Metal2 area.** With its vias, the generator puts a 0.36 × 0.37 µm Metal2
pad on every head (M2.d, 308 of them). The units are now drawn without vias, and the wiring takes
each head in Metal1.

**Every MOS terminal on Metal2.** The MOS generator's default covers each source, drain and gate
contact with Via1 and Metal2, which shorted them to the buses that cross the devices. The devices
are drawn with viasrc, viadrn and viagate at 0.

**Gate contacts too small for a via.** Without its via the generator draws a gate contact's
Metal1 0.16 µm tall: a Via1 on it breaks V1.c, and on the 0.5/0.5 switches the contact alone is
below the Metal1 area (M1.d). Each gate now gets a 0.5 × 0.3 µm pad beyond the contact row, also
the unused ones of the small switches.

**Minimum switches too narrow for three stubs.** Source, gate and drain of a 0.5 µm device lie
0.39 to 0.44 µm apart, so parallel Metal2 stubs with 0.4 µm via pads broke M2.b. The stubs are
now 0.2 µm wide with bare cuts, the gate leaves one way and source and drain the other, and the
trim inverters carry their terminals sideways on Metal1 first.

**Ra taps shorted to each other.** With the switch rows at the height of the taps, the t2 line
crossed the t3 and t4 trunks where they had their vias, and LVS found t2, t3 and t4 as one net.
The switch rows now sit above every tap line.

**Pair rows ended on M1 at both ends, with no dummies (design review W3).** ABBAABBAABBAABBA put
two of M1's eight units at the row ends, 3 µm from the well's edge, with nothing beside them; the
kit's hv PMOS card has no well-proximity terms, so no simulation showed a shift. Each row is now
ABBAABBA then BAABBAAB (both centroids at the centre, one end on each device) with a dummy unit on
tail outside each end; the well and its ring grew 7 µm at each side.

**MRb1 on bare substrate next to iin (design review W2).** Its 80 units carried about 1.85 pF to
the substrate along a resistor held at v4 and iin, so about 0.9 pF of it acted on iin. 10 mV of ac
on the macro's vss gave 77.1 pA input-referred at 1 kHz at tt (81.9 and 70.7 pA at ss_cold and
ff_hot; a scratch copy of the ac bench, extracted core). MRb1 and Rb1 now stand on an n-well on
vref: 18.2, 19.8 and 16.1 pA (docs/layout.md).

**The well under MRb1 broke the small-signal benches' power-up (closed with A1's pair well on its tail).**
With the well (commit cf83bb5) the power-up run that gives the small-signal benches their starting
point (vitrim.opstart: supplies ramping in 20 µs with en high, fast for 1 ms) ended at 3 ms with
vout at the upper rail (3.14 V at tt), and Newton fell back to a transient op: the ac bench failed
at tt, ss_cold and ff_hot. Cause: the charge on iin while the supplies ramp. A1's input pair has its
well on vdd (design review W1, about 3 pF from iin to vdd), which lifts iin above vref as vdd
rises; MRb1's capacitance to the substrate used to pull it back. With that capacitance on vref,
iin stood 2.2 mV above vref at the end of the ramp (0.6 mV before) on the electrode's 1 nF, A1 held
its output low until 0.8 ms (0.3 ms before) and the loop ended fast mode on the upper rail. The
operating point itself is unchanged: from the old run's nodesets Newton alone finds vout 1.6501 V,
and the dc and ac results there are the circuit's. The settle bench, whose wake starts after the
ramp with en low, is unchanged (0.64, 0.65, 0.60 ms; with ±0.9 nA at most 1.11, 1.22, 1.22 ms).
Runs on scratch copies: A1's pair well moved to its tail alone (W1, the well under MRb1 not drawn)
fails the same way at all three corners (iin now lags vref through MRb1), and both together power
up at all three (ac bench: 2016, 1698 and 2401 Hz). So this well and W1's land together; on this
branch alone the benches that start from a power-up (ac, noise, stb, dc, cutoff, trim, model) do
not run (the cutoff bench at tt on commit a895b54 stops the same way). The supply bench's enable
without pre shows it too: its enabled current at tt reads 55.5 µA on commit cf83bb5 (41.5 µA
without the well), taken while the output sits at a rail, and 41.4 µA with A1's pair well on tail.
Closed on the merge of both (commit bbe1587): every power-up bench runs at all three corners (ac
bench, extracted core and A1: upper edge 2051, 1723 and 2444 Hz; 10 mV on vss 15.0, 16.7 and
12.8 pA at 1 kHz).

## Drawn integrator (integ)

**A metal3 track stopped short of its via.** In the first layout/integ.tcl the enb track in the
NMOS row ran from Mpn's gate to the enb trunk and ended 0.35 µm short of Mcxn's gate via beyond the
trunk, so the via had only its own bare cut (the kit's deck: M3.c1, M3.d and M3.b at one point).
The track now runs on to that via; the kit's deck reads zero errors.

**The cutoff moved up 7 to 9 % with the wells on vref.** The keeper's current unbalances F and G,
so D's source w sits about 5 mV below m (dc bench, ff_hot, code 0). With D's well on w and the
pair's on m that shifted the pair's gate against m by the follower's part of it; with one well on
vref for both, D's source counts against the pair's in full (exp(Δ/UT)), and R2's stage current
rose. The cutoff bench (extracted integ) reads 0.62, 0.48 and 0.87 Hz at code 0 and 181, 140 and 243
Hz at code 255 (tt, ss_cold, ff_hot), against 0.58, 0.46, 0.80 and 167, 129, 221 Hz before; five
samples at ff_hot read at most 0.873 Hz at code 0, five at ss_cold at least 129.9 Hz at code 255,
so both ends stay inside their rows. D stays 22 units (24 would recentre it, with 4.4 µm more of
each half in a stage column of 60 µm); the production trim picks the fc code from the measured
cutoff (trim bench, tt, 20 samples: yield 20 of 20, cutoff within 9.09 %, Tz within 1.28 %).

## Crossings and long review runs

**A1's offset is 8 % above its budget.** The follower bench (ota_in_offset, 300 samples) reads
σ(Vos1) = 0.162 mV at tt and 0.159 mV at ss_cold against the 0.15 mV budget, where the sizing
estimate had given 0.148 mV. One attempt to bring it back: input pair 840 µm and mirror 15/60
read 0.142 mV at tt on the follower bench, but the macro's .op then failed to converge by Newton
alone in the stb, ac and noise benches at tt and ss_cold, so the sizing was put back. A1 stays as
drawn: the budget is the plan's, not a row of the specification, and every row that A1's offset
reaches (dc, settle and their mismatch rows) is met. The wake still settles by 0.91 ms at ss_cold
with the offset forced to the measured 3σ of 0.49 mV (settle_offset, docs/records.md). Closed
since: the pair at 800/5 reads 0.137 mV at tt and 0.135 mV at ss_cold over 300 samples (A1 section
above).

**A 1 ms fast window does not recover ss_cold from 2 nA of leakage.** After the leakage steps back
to 0, vout sits at its rail while R2 slews C2, and at ss_cold it is still there when a 1 ms fast
window closes, so the 10 Hz loop takes 59 ms to finish (tt recovers in 9.5 ms; first measured on
the schematic core as 69 and 12 ms). A 2 ms window recovers ss_cold in 2.2 ms. Not fixed in the
controller yet: the fast window on recovery should be 2 ms, or the datasheet should state the
59 ms.

## Cutoff DAC and R2's wells (design review V1, V3, P1, P2)

**The cutoff's high end had 3σ below 100 Hz at ss_cold (V1).** One 1u/4u PMOS (Mp1) copied 1/32
of the bias into the NMOS diode and one 1u/4u NMOS (Mu) made code 0; in weak inversion their
2.25 mV and 3.5 mV σ(VT) gave σ 5.3 % (code 255) and 13.3 % (code 0) on the DAC's current (DAC
alone, 200 samples at ss_cold). Fix: every ratio from identical 2u/8u units, Mp1 and Mu each nine
units (3 in parallel, 3 in series), Mn0 29 units to recentre: 1.4 % and 2.2 % for the DAC alone.
The cutoff bench (schematic) then reads σ 5.0 % (code 255) and 5.2 % (code 0) over 20 samples at
ss_cold, and 3.6 % and 3.2 % over 19 at ff_hot; R2's stage mismatch in integ (follower pair F/G,
8 µm² each) is now the larger part. Code 255 at ss_cold: 129.3 Hz nominal, 118.9 Hz lowest sample,
4.5σ above 100 Hz; code 0 at ff_hot: 0.804 Hz nominal, 0.869 Hz highest sample, 7.6σ below 1 Hz.
The CI run of commit ee55c80 (with the new precharge) reads code 255 at ss_cold 109.4 to 142.3 Hz
over its 20 samples (mean 127.7 Hz, σ 7.0 Hz, 3.9σ above 100 Hz) and code 0 at ff_hot 0.71 to
0.87 Hz (σ 0.035 Hz).

**One ff_hot sample of the cutoff bench stopped in its power-up run.** With the new DAC, sample 4
at ff_hot stopped with "timestep too small" at 25.7 µs (node vdd, just after the supply ramp) at
each of the power-up's largest steps (10, 2 and 1 µs); the same sample ran with the old DAC, whose
gates were smaller (now about 20 pF on nd and 5 pF on iref). A 0.5 µs largest step or the
trapezoidal method also passed it, at 5 and 3 times the run's time; a first step of 0.1 µs with
the usual 10 µs largest step passed in 18 s. vitrim/opstart.py now tries that last. All 20
samples at ff_hot then run (cutoff, ff_hot, 20 samples: code 0 at most 0.867 Hz, code 255 at
least 193 Hz).

**The cutoff followed the bias cell's supply dependence.** The DAC copied 1/32 of the bias
current into its unit diode, and the trimmed cutoff moved with everything in that chain. Block runs
(bias, DAC and integ from their schematics, ff_hot models, code 17, 27 °C) put R2's conductance
+7.1 % higher at 3.6 V than at 3.0 V: +5.5 % in the bias cell's output current (its core rises
+4.2 %: MN2's 1 µm channel and the uncascoded MP1/MP2 mirror see their drains move with vdd; the
output copy MO6 adds +0.8 %), +0.9 % in the DAC's mirrors (Mp1 and the output units had their
drains at vdd less 0.4 V and at ictl, vdd less a PMOS Vsg, against their diodes' Vgs) and +0.2 % in
integ's I_ctl mirror. At 0 °C and 3.6 V against 27 °C and 3.3 V R2's conductance read +5.2 %, at
70 °C and 3.0 V −4.2 %. bias.sch and integ.sch are left as they are. Fix (dac.sch): a stage of the
DAC's own makes the unit current, I_s Rs = UT ln(8 I_in/I_s), from a quarter of the bias current
(I_in) through Mpi, a diode Mna, an 8-times Mnb and Rs (846 µm of rppd) in its source; a change of
I_in reaches I_s only as 1/(1 + I_s Rs/UT) = 0.32 of it, and the law is still PTAT over an rppd R.
Cascodes hold each drain of the chain against vdd: Mnbc on Mnb (without it Mnb's 4 µm channel moved
I_s by 1.8 % over 3.0–3.6 V with an ideal input), Mp1d on Mp1, and one shared Mcas over the output
units and their switches, whose drains now sit 0.3–0.5 V above vss for every code. The same block
runs read +2.6 % over 3.0–3.6 V, +1.6 % at 0 °C / 3.6 V and −1.3 % at 70 °C / 3.0 V. A first try
without the cascodes (the stage alone, Mna 10/2, Mnb 80/2) read +4.9 %. Rs sets the centre: 846 µm gives the
former I_ctl at tt, 27 °C, 3.3 V. The cutoff bench (schematic leaves, core extracted, commit
af9dbba): code 0 at ff_hot 0.769 Hz at 3.0 V and 0.788 Hz at 3.6 V (+2.4 %, was +7.1 %), code 255
215.3 and 216.3 Hz (+0.5 %, was +4.6 %); nominal code 0 / 255 at tt 0.586 Hz / 166.2 Hz, ss_cold
0.470 / 131.6 Hz, ff_hot 0.788 / 216.3 Hz (before 0.58 / 167, 0.46 / 129, 0.80 / 221). Six
mismatch samples: code 255 at ss_cold 125.5–136.8 Hz, code 0 at ff_hot 0.765–0.806 Hz. The stage
adds about 0.25 µA at tt (supply bench, enabled: 41.47 µA against 41.21 µA). After en falls the
stage's gates (Mnb alone is 1280 µm²) discharge through their own diodes, a current that falls as
1/t, so 0.4–0.5 ms later the macro still draws 2.36 nA at tt (0.09 nA before); the power-down
current before any enable is unchanged (0.19 nA at tt). On commit cf83bb5 the powerdown_current row
(worst of before and after, ≤ 50 nA at 70 °C) reads 3.69, 3.40 and 6.31 nA (tt, ss_cold, ff_hot;
0.70, 0.47 and 3.05 before).

**The well diodes broke the dc bench's operating point (V3, not fixed).** The kit's n-well to
substrate junction (ddnwpsub, inside the isolbox model) has no xschem symbol and the sign-off's
netlist check does not know it, so the kit's dantenna (n+ to substrate) stood for each stage's
well at its estimated size, 10.3 × 7.7 µm (Ma and Mb as one 2-finger row, 4 µm wide, 9.1 µm
long, Mz and Mcm in a second row, an n-tie, 0.62 µm NW.c1/NW.e1 enclosure: 79 µm², 36 µm of edge).
By hand with ddnwpsub's parameters that well leaks about 0.3 pA at 70 °C, which at code 0 at
ff_hot (R2 about 20 GΩ) would put about 12 mV on y and 48 mV on vout (code 17: about 2.7 mV);
dantenna's own parameters give about 0.016 pA. Attempt 1: diodes on the middle nodes m1..m4: the
dc bench's Newton from the power-up nodesets needed gmin stepping at ff_hot; with gmin=1e-13 the
matrix went singular at a tcore node and the .op fell back to a transient one. Attempt 2: the
wells of Ma, Mb, Mz, Mcm and the diode moved to w (G's drain, a driven copy of m): the dc bench
converged (ff_hot offset -2.81 mV at code 0, -0.066 mV at code 17; wells on m without diodes:
-0.64 and -0.46 mV), but the cutoff bench at ff_hot read 165 Hz at code 0: at the end of the
power-up the follower F was off and w sat 0.22 V below m, so the stage's devices had 0.22 V of
forward body bias and R2 fell. Reverted to the wells on m without diodes; V3 is open.

Attempt 3 used the kit's own n-well to substrate junction, which it models inside isolbox
(ddnwpsub), with isosub tied to the well so that only that junction acts, one a stage at the same
size. At ff_hot the dc bench read vout −1339 mV (code 0) and −80 mV (code 17) from vref, and the
cutoff at code 0 went to 2.4 Hz. A bias sweep of one such diode showed why: its current is linear
in voltage, 4 pA/V, the simulator's gmin of 1 pS across each of the model's four junctions, against
about 0.5 pA of junction leakage at 70 °C. With gmin at 1e-14 (a copy of the configuration, dc
bench at ff_hot) Newton still converged, and vout read −103 mV at code 0 and −6.6 mV at code 17.
That is the case the review named, and at the default code it takes 6.6 mV of the settling row's
10 mV. The diodes were taken out again, since with the default gmin they give the wrong leakage
and the whole configuration has not run at 1e-14. V3 stays open: the wells should leave the middle
nodes (for example onto vref, where every node of R2 sits at DC), with the rectification of DR3
checked again.

Attempt 4 (fixed): Ma, Mb, D, Mz and Mcm of every stage now sit in the one well on vref that Mca,
Mcy and Mrst already had, so every p+ diffusion on y, m1–m4 and a1–a3 is at zero bias at DC and
the well's own junction to the substrate leaks into vref. D shares the pair's well: in the EKV
picture the pair's currents and D's all go as exp((Vp − V)/UT) with one pinch-off voltage
Vp(g − vref), so the bulk term cancels between them and the stage stays I0 tanh(V/2UT) in weak
inversion. Mz's well on m had been the leak: with its gate at vdd, its drain g carries GIDL to its
bulk (a 1/1 device alone at ff, 70 °C: 0.14 pA at 0.5 V), which on m drained into R2. The dc bench
at ff_hot (schematic integ) went from −2.58 to +0.80 mV at code 0 and from −0.44 to +0.04 mV at code
17. The drawn block keeps every well on the node its schematic names, and tests/test_bodies.py reads
its extracted netlist for any body on R2's nodes. The settled_offset row (dc bench, extracted
integ, 70 °C) reads 1.75, −0.15 and 0.59 mV at code 0 and −0.02, 0.04 and −0.01 mV at code 17 (tt,
ss_cold, ff_hot). DR3's rectification with the new body effect: docs/records.md.

Two findings of these runs. gmin does not reach the kit's MOS junctions: the PSP (and r3_cmc)
models come as OSDI, compute their junction currents themselves and take no gmin. A 4/4 hv PMOS
with both junctions reversed by 1 V at ff, 70 °C passes 5.66 pA at gmin 1e-10, 1e-12, 1e-14 and 0
alike, and the dc bench's figures at ff_hot with the old wells came out the same to five digits at
1e-12 and 1e-14; gmin acts on ngspice's own diode models only (the isolbox diode of attempt 3). The
dc bench keeps 1e-14 for its .op, at which every dc run converges by Newton alone. And the .op
resolves y at code 0 only to a few hundred µV: with R2 near 45 GΩ at 70 °C the converged point
keeps a few fA of current imbalance at y (0 V sources at every terminal on y read 5.7 fA through
Ma1 and 0.03 fA elsewhere). The same deck reads 1.75 mV at vout with the solver's default pivot
threshold and 0.54 mV with pivrel 0.5 (tt, 70 °C, extracted; 0.46 to 0.90 mV over pivrel 0.01 to 0.5
at ff_hot, schematic), and runs on from that point for 3 s settle at 0.2 or 0.97 mV depending on
the time step. Tighter abstol (1e-14) stops Newton. At code 17 the spread is below 0.1 mV. The
row's figure at code 0 is good to about ±1 mV, against the 100 mV that the leak of attempt 3 moved
it by.

**The fast-end kick turned over when the wells left m.** With the pair's wells on m, the gates'
log step at the end of fast mode coupled into m through the gate-to-bulk capacitance and the chain
put about +11 fC into y, which Ck (60 fF to nref, whose step is negative) took back. On vref that
coupling goes to the well, and what is left is negative: each follower's u falls by its own log
step at once and pulls m down (F's gate, the m–u wiring), while the gates rise against m only as
fast as D's gate charge allows (about 60 µs; a settle run at tt with every inner node saved). The
settle bench then read 5.4 to 8.1 mV 2 ms after en_req (schematic, Ck 60 fF; 7.4 mV extracted at
tt) and 4.5 mV with 18 fF, about 2.9 mV without Ck by extrapolation. Ck now goes from y to ictl,
the Mr0 diode, which rises by its own log step (0.22 V at tt) at the same moment: 37.5 fF (5 µm
square) gives 0.64, 0.69 and 0.26 mV at 2 ms without leakage and at most 1.9, 2.0 and 1.1 mV with
±0.9 nA (settle bench, extracted integ, tt, ss_cold, ff_hot).

## Wake

**Wake with 0.9 nA of leakage missed 10 mV (review case V2).** pre holds C2 shorted, so when pre
ends the DC loop must build vx to I_dc × 250 MΩ (0.23 V) in fast mode, and what is left when fast
ends decays at the 10 Hz cutoff. With pre for 7 cycles and fast for 33 the fast window after pre
was 0.79 ms: the settle bench with idc = −0.9 nA was 32 mV off at 3 ms at ss_cold (vout still
0.10 V at fast's end), and at ff_hot the underdamped fast loop was crossing zero at fast's end
with vx 4 mV short, which left 11 to 17 mV. The precharge settles in about 50 µs, so pre is now 3
cycles and fast 52 (fast ends 1.69 ms after en_req), 1.50 ms of fast after pre. Settle bench,
extracted core, ±0.9 nA, with the damping branch of the precharge: 1.11 ms at tt, 1.23 ms at ss_cold,
1.22 ms at ff_hot, at most 2.2 mV off 2 ms after en_req; 10 mismatch samples at ss_cold, +0.9 nA:
at most 1.66 ms and 5.3 mV at 2 ms (1.58 ms with the 4.6 pF precharge and no damping branch). Without leakage tt settles in 0.64 ms
and the order bench in 0.59 ms.

## Wake controller testbench

**Two Icarus 13 traps in the testbenches.** A `case` on a string compiled, but each comparison
stopped with a VVP error while vvp still exited 0, so the reset test reported three phases as
never reached and its figure was wrong. `$isunknown` on a concatenation of four known bits
returned 1, so the count of outputs unknown before reset read 11 of 11 cases instead of 6. The
phases are now an enum, the unknown test is a reduction XOR compared with x, and `make logic`
fails when a log holds a VVP error.

**Short en_req dip (fixed).** The synchroniser took ok & en but was not cleared when en_req
fell. With en_req low at one edge during a running sequence, the next two edges saw the old ok and
set pre and fast, the third saw the 0 that en put in, and the sequence restarted one edge later (a
short Icarus run at the default timing: pre and fast 1, 1, 0, then pre for 3 edges); a two-cycle
dip gave one such edge. Ready was never raised early, and the analog benches never dip en_req. The
synchroniser now empties at any edge that sees en_req low (rtl/vitrim_wake.sv), which changes no
count of the normal wake, where en_req stays high; the testbench's model follows the same rule, and
`make logic` gives failures = 0 and unknown_outputs = 0 with it.

## Wake controller flow

**The stock power grid did not fit the first floorplan.** With CORE_UTILIZATION 35 the core came
out 51 µm wide, and pdn stopped with PDN-0185 (insufficient width of 51.36 µm for the TopMetal1
straps, 40 µm of strap width at an offset of 13.6 µm). The platform's grid is kept, and the die is
now fixed at 100 × 100 µm with a 65 µm core (DIE_AREA, CORE_AREA), 27 % used after routing.

**The leakage of the fast scene read high with both corners loaded.** In one OpenROAD run with
the slow and fast Liberty, the power of the fast scene gave 29.3 nW of leakage, against 26.1 nW
with the fast Liberty alone; the slow scene gave the same 50.5 nW in both. The flow's leakage is
now read in a run of its own for each Liberty (flow/leakage.tcl).

**KLayout's DRC of the block fails the global density rules.** The platform's deck
(sg13g2_minimal) reports 15 errors on the 100 µm die, all of them global density and coverage
rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). These rules hold for the whole
chip, whose fill is placed last, so vitrim.flow counts them apart (klayout_density) and leaves
them out of the violations. Every other rule of the deck is counted.

## Production trim

**The trimmed cutoff missed its tolerance at ff_hot over mismatch (fixed in the DAC).**
`make trim-corners` (commit 9896299) read a yield of 20 of 20 at ss_cold but 17 of 20 at ff_hot:
three samples ended 10.2–12.2 % above 10 Hz at 0 °C and 3.6 V, with Tz inside 1.45 %. The cutoff
followed the supply (+5 % from 3.0 to 3.6 V) through the bias current that the DAC copied; see
"The cutoff followed the bias cell's supply dependence" under the cutoff DAC. With the DAC's own
unit-current stage (commit af9dbba) the same runs read 20 of 20 at both corners, worst 5.08 % at
ff_hot and 5.65 % at ss_cold (docs/records.md).

**A second power-up for each new fc code doubled the trim's cost.** The first two-code trim
brought the macro up again at the trimmed fc code (Newton does not reach one code's point from
another's): the trim bench took 2250 CPU-seconds in CI and the whole CI 164 CPU-minutes, over the
150 allowed. The trim now runs on from the tester's point for 1 ms at the new code
(vitrim.opstart.resume, which starts at the power-up's first retry step since the flipping code
bits stop a 10 µs step), its check sweeps ten points a decade, and the cutoff bench no longer makes
the code-1 run that no row read: the next CI run took 128 CPU-minutes. Looser tolerances in the
power-up run (reltol 1e-3, abstol 1e-10) halved its time but stopped several benches with
"timestep too small", so the power-up keeps the benches' own tolerances.

## The supply bench stopped at en's rising edge (tt, 27 C)

With A1 and the integrator extracted, ngspice stopped the supply bench at tt 0.1 us after en rose
("time step too small", node vdd); the same deck at 70 C and the other corners ran. The deck
drove en with 10 ns edges through 1 kOhm. Cause: a solver failure at that edge, not a circuit
fault: with 50 ns edges (a logic output through its route) or with abstol 1e-14 the run goes
through and both give the same figures (56.195 uA enabled, 3.65 nA power-down at tt). Fix: en's
edges in benches/supply.sp are 50 ns. Run: `signoff sim signoff/vitrim.toml supply` at tt,
ss_cold and ff_hot, 56.2/45.1/95.6 uA enabled, 4.75/4.59/6.88 nA power-down at 70 C.

## A cutoff sample whose operating point Newton did not find

With the fingers joined (layout/merge.py), the mismatch draws changed, and in the clean-clone CI of
commit dc15e03 the cutoff bench's ff_hot sample 7 stopped: from the power-up's nodesets (vout
1.8009 V, vref 1.8000 V) Newton ended in a singular matrix at the core's resistor nodes, then gmin
and source stepping failed and the run fell back to a transient op, which fails the run. Cause: a
pivot choice of the solver, not the circuit: the same deck with pivrel 0.1 (or 0.01) found the
point by Newton in 7 s, f_L 0.8538 Hz at code 0 both ways. Fix: vitrim/opstart.simulate tries such
an analysis once more with pivrel 0.1 and holds the retry to the same check (tests/test_opstart.py).
The next clean-clone CI (commit f11f717) passed every row, with that sample through the retry.

## Wake with leakage when fast is held for the specification's 1 ms

The specification's controller holds fast for 1 ms after enable. With ±0.9 nA of leakage from
power-up and fast held from en to en + 1 ms (pre as vitrim_wake raises it, 3 to 6 cycles after en),
the settle bench read 19.5 and 18.4 mV at ff_hot 2 ms after en_req, against 10 mV (whole macro,
tcore, ota_in and integ extracted). vitrim_wake's 52 cycles of fast had hidden it: fast then ends
1.64 ms after en_req. The settle_leak_fast_1ms row of signoff/vitrim.toml now runs this case at
every corner with both signs (settle bench, tfast = 1m).

Cause. When pre ends the loop must build the integral on C2 to I_dc·250 MΩ (0.21 to 0.25 V) in
the 0.82 ms of fast that are left, and what is not built then decays at the 10 Hz cutoff: 1 mV of
integral left is 4 mV at vout. The loop's speed is bounded by the TIA's own upper pair (Cf's pole
Req·Cf = 114 µs): with the fast cutoff near 0.36 of the upper edge the integral overshot by 18 mV
at ff_hot and was still swinging at fast's end, and at ss_cold R2's pseudo-resistor ran at its
saturated current (va reached 0.2 V against its linear range of about 8 UT), so the integral
arrived at the target just when fast ended. Read as the integral's error at fast's end, against the
fast current in 2 µm units of Mpf (32 was the design), settle bench, +0.9 nA: ss_cold +11.9 (28),
+1.3 (32), −9.1 (36), −12.7 (40) mV; ff_hot +6.7 (20), +2.5 (24), +3.5 (28), +5.7 (32) mV. No fast
current settled both corners, and ss_cold's pass at 32 units was a zero crossing of a moving
integral.

Attempts. (1) A lower fast current (24 units) for damping: ff_hot 10.2 mV, ss_cold 110 mV
(slew-limited). (2) A1's bias doubled only while fast: in runs with an ideal switch and with an
ideal 20 µs ramp the loop ran to the rails as fast ended: a step of A1's offset reaches vout
multiplied by C_in/Cf (about 9000), so A1's bias may not change in operation. (3) An ideal
current added to I_ctl after pre and decaying (τ 0.15 and 0.3 ms): 9 to 53 mV. (4) A1 at twice
its GBW alone, all the time (two copies of its bias output): the integral's overshoot at ss_cold
stayed −13 mV at 40 units, since Cf's pole, not A1, sets the lag.

Fix. While fast, Rg (2.5 MΩ of rppd, 4 Ra) joins vout to n3 through a transmission gate on the n3
side (cell fastgain): the transconductor's proportional gain doubles and the transimpedance is
500 MΩ, which halves Cf's pole, while C2's integral path is unchanged. A1 runs at 1 µA all the
time (MO1B in the bias block; GBW 42 MHz at tt, a1_gain bench), so the upper pair in fast mode sits
at about twice wn with Cf's damping, and the DAC's fast current is 1.75 µA (112 units; 96 and 128
both settled in the ideal-switch runs). Settle bench, tfast = 1m, ±0.9 nA, schematic of the other
cells with the three drawn blocks extracted: settled by 0.80, 0.79 ms (tt), 0.86, 0.69 ms
(ss_cold), 0.72, 0.71 ms (ff_hot), 1.0 to 2.2 mV off 2 ms after en_req. The enabled supply current
at tt rose from 56.2 to 78.1 µA (supply bench), and the margin of the TIA loop with pre held and
the electrode open fell from 58.2° to 47.7° at ss_cold (stb bench; with Cg at 30 pF instead of
20 pF it was 49.6°, so Cg stays).
