# Transconductor core layout

The feedback transconductor is drawn as one block, `tcore` (cells/tcore.sch): the rppd divider
with the attenuator and Ra, A3 and A4 (two `ota_gm`) and the Ra trim switches. layout/tcore.tcl
places the kit's devices through Magic's generators and draws every wire; `make layout` runs it
and writes build/layout/tcore.gds, and `make layout-plot` draws docs/tcore_layout.png from it.
Magic leaves EXTBlock off the rppd resistors, so layout/extblock.py adds it as the pSD that Magic
draws around them.

![tcore layout](tcore_layout.png)

## Floorplan

The resistor array stands on the left, the trim switches at its n3 end, and A3 above A4 on the
right, each with its Cc beside its output trunk. The core measures 105,407 µm² (tcore.area_um2).

The array holds every 125 kΩ unit of the divider in one row of 146 columns at 0.9 µm pitch. The
143 columns of full units are drawn alike and end on the same two lines, so that each sees the
same neighbours. From the left:

| columns | contents |
|---|---|
| 1 | dummy |
| 32 | attenuator: 12 of 3R, the 8 units of R, 12 of 3R |
| 84 | MRb1 (80) with Rb1 (4) at its columns 11, 32, 53 and 74, about the same centre |
| 21 | MRb2 (20) with Rb2 in the middle |
| 4 | Ra |
| 1 | dummy |
| 2 | Ra trim chain: the 48 kΩ piece and 15 trim units, stacked in two columns |
| 1 | dummy stack of trim units |

Every dummy has its heads on one Metal1 strip tied to the substrate ring, so LVS drops it. A
substrate ring on vss runs round the array and both wiring channels.

MRb1 and Rb1 (the 84 columns of M and B) stand on an n-well on vref (design review W2). With their
bodies on the substrate next to iin, MRb1's 1.85 pF along a resistor held at v4 and iin put about
0.9 pF from the substrate onto iin. The well spans those columns, its edges halfway to the
neighbouring columns, from 1.4 µm below the bottom heads up through the top channel to an n-tap
strip where the substrate ring stood; the ring steps out 2 µm, and a Metal3 line takes the tap to
vref's channel row just right of the array. The kit's rppd rules (Rppd.a–e) say nothing of a well
underneath, and the kit's KLayout deck passes it. Magic extracts each rppd's third terminal from
what lies under it, so those 84 units now have their body on vref (the divider's schematic says
so too, for LVS), and the model's body capacitance of each unit (about 23 fF) goes to vref, which
iin and v4 follow, not to the substrate. In build/extracted/tcore.spice the wiring capacitance of
iin is 1.12 fF to vss and 0.70 fF to vref (1.76 and 0.05 fF without the well). The well's own
junction to the substrate, about 0.93 pF at 1.65 V by the kit's ddnwpsub model for its 75.6 ×
264 µm, is in no netlist (Magic's rules give no n-well to substrate capacitance); it hangs on vref,
whose source is low-impedance.

Substrate figure: 10 mV of ac on the macro's vss (vss_src, the ground and substrate pin), the
signal source's ac at 0, the ac bench's operating point (default codes, Randles source), and
|vout − vref| over 1 GΩ as the input-referred current. It rises with frequency, so its worst over
1 Hz–1 kHz is at 1 kHz. A scratch copy of benches/ac.sp, extracted core, at commit af9dbba
(without the well) and at commit cf83bb5 (with it):

| input-referred current for 10 mV on vss (pA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| at 1 kHz, no well (commit af9dbba) | 77.1 | 81.9 | 70.7 |
| at 1 kHz, MRb1 and Rb1 on the well on vref (commit cf83bb5) | 18.2 | 19.8 | 16.1 |
| at 100 Hz, no well / on the well | 7.69 / 1.83 | 8.50 / 2.06 | 6.89 / 1.62 |

With the well the rest at 1 kHz is A1's and the other cells' own paths to vss. The run with the
well took its starting point from the run without it (Newton from its nodesets, no stepping): the
power-up of the small-signal benches does not settle with the well alone (docs/failures.md). Units that follow each
other in their chain and stand side by side are joined by a Metal1 strap at the heads; any
other connection takes its own Metal2 row in the channel above or below the array, reached by a
Metal1 stub from each head. The Ra taps t1 to t4 leave the trim stacks on Metal3.

In each amplifier the input pair is 16 units of 35/6 µm in their own n-well on the tail, with an
n-tap ring on tail: M1 (A, the inverting input) and M2 (B) interdigitated ABBAABBA and then the
mirror image with the devices swapped, BAABBAAB, so that each device's centroid is at the centre
(units 0, 3, 4, 7, 9, 10, 13 and 14 are M1's, averaging 7.5) and the row ends on M1 at the left
and on M2 at the right (design review W3: the former ABBAABBAABBAABBA put two of M1's units at the
ends, 3 µm from the well's edge). A dummy unit stands outside each end, gate, source and drain on
tail, the well's own node, so it carries nothing and LVS drops it; each end unit now has a unit on
both sides, and the well's edge is 10 µm from it. The kit's hv PMOS card has no well-proximity
terms, so no simulation shows what this changes; the records of A3's and A4's offsets
(docs/records.md, W3) show what 1 mV at either input costs. The NMOS mirror,
second stage and power-down devices sit in a substrate ring below, the PMOS bias and output
sources in a vdd well above, and Rz is four 100 µm units in series under the mirror. A3's and
A4's inverting inputs leave on their own pins, n3_inn and n4_inn, which the top level joins to
n3 and n4.

## Sign-off

`signoff run signoff/tcore.toml` passes (commit cf83bb5): zero DRC errors in the kit's deck, an
LVS match (18 ports; the array's dummies and the four pair dummies drop out, 278 devices in the
extracted netlist against 274 before the pair dummies), capacitance extraction, and the core's
current gain i(iin)/i(vx) against 1/400 at 250 Hz (benches/blocks/tcore_gain.sp) within 1 % at
every corner. The planted fault tests/faults/attenuator_unit_on_3r.patch is caught by LVS.

| figure (extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| current gain error (%) | −0.011 | −0.009 | −0.018 |

The macro's benches simulate the extracted core through signoff/vitrim.toml. In the CI run of
commit ee55c80 (no mismatch samples), against the schematic core at tt on an earlier design:

| figure | tt | ss_cold | ff_hot | schematic tt |
|---|---|---|---|---|
| upper −3 dB edge, ac (Hz) | 2037 | 1708 | 2441 | 2043 |
| input noise, noise (pA rms) | 3.52 | 3.45 | 3.68 | 3.52 |
| A3 loop margin, stb (°) | 84.7 | 87.5 | 80.9 | 85.4 |
| A4 loop margin, stb (°) | 63.3 | 67.3 | 58.4 | 64.2 |

The same benches after the new pair rows and the well (no mismatch samples, extracted core). On
commit cf83bb5 and later the benches that start from a power-up do not run until A1's pair well
leaves vdd (design review W1, another cell's change; docs/failures.md), so the well's column is a
scratch copy of commit a895b54 with only that change made to ota_in (M1 and M2 with their bodies on
tail). The pair rows' column is commit 7fe0dcf (pair rows drawn, no well, A1 as it is):

| figure | pair rows, commit 7fe0dcf (tt, ss_cold, ff_hot) | with the well and A1's pair well on tail, scratch (tt, ss_cold, ff_hot) |
|---|---|---|
| upper −3 dB edge, ac (Hz) | 2037, 1708, 2441 | 2016, 1698, 2401 |
| input noise, noise (pA rms) | 3.52, 3.45, 3.68 | 3.62, 3.54, 3.80 |
| output move for ±0.9 nA, dc (mV) | 0.090, 0.061, 0.026 | 0.095, 0.104, 0.102 |
| A3, A4 loop margin, stb (°) | 84.6, 63.2; 87.4, 67.2; 80.8, 58.4 | 84.6, 63.2; 87.4, 67.2; 80.8, 58.4 |
| TIA loop, fast held, electrode open with pre, stb (°) | 60.9, 58.0, 58.3; 62.5, 60.0, 58.2; 59.2, 55.8, 56.5 | 60.2, 56.8, 61.8; 61.9, 59.1, 61.6; 58.3, 54.2, 60.0 |
| integrator, buffer, stb (°) | 63.7, 66.5; 65.5, 70.5; 61.4, 61.8 | 63.7, 66.6; 65.5, 70.5; 61.4, 61.8 |
| 10 mV on vss, input-referred at 1 kHz (pA) | 77.1, 81.9, 70.7 (commit af9dbba) | 18.4, 20.0, 16.4 |

Two parasitics are not what the silicon has. Magic's extraction rules give no n-well to
substrate capacitance, so the pair's well on tail (about 0.4 pF, once an estimate in the
schematic) is in neither netlist. They also count poly over the gate area as poly-to-well
capacitance, which puts about 0.18 pF from each input of A3 and A4 to its tail on top of the
gate capacitance that the device model already holds.

# A1 layout (ota_in)

The input amplifier A1 with Cf (cells/ota_in.sch) is drawn as one block, `ota_in`, by
layout/ota_in.tcl, which places the kit's devices through Magic's generators, draws every wire
itself and sources layout/draw.tcl. `make layout` writes build/layout/ota_in.gds and
`make layout-plot` draws docs/ota_in_layout.png from it.

![ota_in layout](ota_in_layout.png)

## Floorplan

The input pair fills the middle, in its own n-well with an n-tap ring on tail. Above it the
PMOS devices on vdd (bias diode MB, tail source MT, power-down MPU and MIP, output load M7) share a
well with a vdd ring; below it the NMOS mirror, the second stage M6 and the power-down NMOS sit in
a substrate ring on vss, with Rz beside them. The inputs leave on the left: the inn stub between
two vref lines, and Cf right beside it. Cf's top plate (TopMetal1) is the cf pin, which the macro
joins to iin, so that its bottom plate, on out, lies between cf and the substrate; out reaches that
plate over the top of the block. The output trunk, Cc (19.2 µm square) and the enb and en_h trunks
are on the right.
A1 measures 50,023 µm² (ota_in.area_um2 in `signoff run signoff/ota_in.toml`).

## Matching

| devices | arrangement |
|---|---|
| M1 (inn), M2 (inp), 800/5 each | 8 units of 100/5 (4 fingers of 25 µm) each, in two rows, ABBAABBA over BAABBAAB, so both centroids fall on the block's centre; a dummy at each end of each row, its gate, drain and source on tail; sources (the outer and middle strips of every unit) face the neighbour's sources |
| M3 (the diode), M4, 10/40 each | 4 units of 2.5/40 each, in two columns side by side, DABBAD beside DBAABD: both centroids on the mirror's centre, the dummies' gates on vss |

Every unit of a device is wired alike: each pair row carries three Metal2 lines (tail outermost,
o1, d1 nearest the middle), and the A gates contact on the middle side, the B gates on the outer
side. inn runs on two Metal2 lines in the channel between the rows, with a vref line between them
and the rows' B-gate lines (vref) outside, joined at the right and on the left round the inn stub,
so inn is guarded by vref from the pin to the last unit. A tap strip on tail runs along that
channel, since the kit's latch-up rule (LU.a) wants a well tie within 20 µm of every p+ diffusion.
A substrate-tap strip on vss runs under the mirror, since the kit's rule LU.b wants a substrate tie
within 20 µm of every part of n+ diffusion outside an n-well, and the top edge of the mirror's fifth
row is more than 20 µm from both the substrate ring's top and bottom sides. The kit's KLayout deck,
which signoff runs, tests LU.b shape by shape (an n+ diffusion that comes within 20 µm of a tie
anywhere passes); a measurement of every part of the n+ diffusion (a one-off KLayout script, not
kept in the project, run on the GDS of ota_in, integ and tcore as `make layout` writes them) finds
none farther than 20 µm from a tie.

| well or substrate | node | ties |
|---|---|---|
| the input pair's n-well | tail (the schematic's M1 and M2 bodies) | ring and middle strip on tail |
| the PMOS n-well | vdd | ring on vdd |
| the NMOS devices and Rz | vss (substrate) | ring, two inner bars and a tap strip under the mirror, on vss |

## Sign-off

`signoff run signoff/ota_in.toml` passes: zero DRC errors in the kit's deck, an LVS match against
build/schematic/ota_in.spice, capacitance extraction, and A1's open-loop gain from
benches/blocks/ota_in_gain.sp on the extracted netlist: 121.5, 122.5 and 116.8 dB (tt, ss_cold,
ff_hot; 122.3, 123.2 and 118.0 dB on the schematic), against the project's 100 dB (design review
DR4). The planted fault tests/faults/ota_in_pair_unit_on_inp.patch (one unit of the first row
typed B) is caught by LVS.

The extraction puts 0.83 fF from out to cf and nothing measurable from out to inn, against the
2 fF that the schematic's wire estimate Cw4 had added to Cf, so Cf stays 8.65 × 8.65 µm. The
largest coupling capacitances it finds are those of each input to tail (0.45 pF from inn, 0.48 pF
from inp: Magic counts the poly over the gates as poly-to-well capacitance, as in A3 and A4),
which the well on tail bootstraps, and d1 to inn (51 fF) and o1 to inp (49 fF), the Metal2 drain
lines over the gates. inn to vdd is 0.015 fF.

The macro's benches simulate the extracted ota_in (and the extracted core) through
signoff/vitrim.toml. No mismatch samples; the schematic column is the same benches at tt with A1
from its schematic (no wire estimates left in it):

| figure | tt | ss_cold | ff_hot | schematic tt |
|---|---|---|---|---|
| upper −3 dB edge, ac (Hz) | 2051 | 1723 | 2444 | 2061 |
| 10 mV vdd ripple, worst 1 Hz–1 kHz, ac (pA) | 2.71 | 2.57 | 3.56 | 2.70 |
| input noise, noise (pA rms) | 3.47 | 3.40 | 3.66 | 3.52 |
| TIA loop margin, stb (°) | 60.6 | 62.3 | 58.7 | 60.3 |
| TIA loop with fast, stb (°) | 57.5 | 59.8 | 54.9 | 57.2 |
| TIA loop, pre held, electrode open, stb (°) | 59.1 | 58.8 | 57.5 | 54.6 |

# Integrator layout (integ)

The DC-suppression integrator's passive half is drawn as one block, `integ` (cells/integ.sch): R2,
the pseudo-resistor of four stages with their followers, mirrors and keeper; C2; the power-down
clamps; C2's reset switch Mrst; Ck. layout/integ.tcl places the kit's devices through Magic's
generators and draws every wire, sourcing layout/draw.tcl; `make layout` writes
build/layout/integ.gds and `make layout-plot` draws docs/integ_layout.png from it. The
schematic's wire estimates (Cwy, Cwx, Cwc) are gone; the extraction carries the wiring.

![integ layout](integ_layout.png)

## Floorplan

The block measures 46,980 µm² (integ.area_um2). From the top:

| row | contents |
|---|---|
| I_ctl mirror, well on vdd | 6/12 units at 30 µm: dummy, Ms1, Mr0 (half), Ms2, Mrc, Ms3, Mr0 (half), Ms4, dummy; Mi1, Mpu and Mcxp at the left |
| followers | F and G of each stage, in a well of its own on u_i, under that stage's Ms |
| R2, well on vref | the four stages side by side at 60 µm: D's two halves of 11 fingers above and below the stage's pair, Mcm and Mz left of the pair, Mca right of it; Mcy and Mrst at the left |
| NMOS, substrate ring | each stage's H and K under it, its keeper Mkk beside them; Mi2, Mcxn, Mpn and Mrn at the left |
| capacitors | C2a and C2b (57.7 µm squares, 5.0 pF each), Ck (5 µm square, 37.5 fF) |

Each stage's nets run on metal3 tracks in the channels between its rows and on metal4 trunks at
the stage's edges (g_i, h_i and m_i on the right, w_i on the left); stage i's link a_i runs on its
own track to stage i+1's pair. The global nets (en_h, enb, vx, y, nref, ictl, vref) come down a
column of metal4 trunks at the left. C2's bottom plates (Metal5) are joined on vx, its top plates
and Ck's on one TopMetal1 strip on y; Ck's bottom plate goes to ictl.

## Matching

- Each stage's pair Ma|Mb is one two-finger 4/4 device on its middle node m_i: the two devices
  share that diffusion, the gate and the well, so the stage's odd symmetry rests on one abutted pair.
- D (22 fingers of the pair's own 4/4 unit, the replica that sets R2) stands in two halves of 11
  above and below its pair, about the pair's centre and in the same well and orientation.
- F and G of each stage are one two-finger 2/4 device on their common source u_i, in a well of their
  own on u_i; H and K likewise one two-finger 6/12 NMOS on vss.
- The I_ctl mirror is one row of equal 6/12 units: Mr0's two halves at 30 µm each side of the
  row's centre (Mrc), Ms1 to Ms4 at the stage columns, and a dummy unit at each end (gates, sources
  and drains on vdd, dropped by LVS).
- C2 is two 5 pF cap_cmim side by side (the kit's limit is 8 pF a device).

## Wells

Every well sits on the node the schematic names for the bodies in it. No well is on y, m1–m4 or
a1–a3 (design review V3, P2): their p+ diffusions sit in the well on vref, where every node of R2
rests at DC, so each of their junctions is at zero bias, and the well's own junction to the
substrate, which the extraction does not model, leaks into vref. tests/test_bodies.py extracts
the block (`signoff extract signoff/integ.toml`) and fails if any device body is on those nets.

| well (net) | devices |
|---|---|
| vdd | Mr0 (both halves), Ms1–Ms4, Mrc, the two dummies, Mi1, Mpu, Mcxp |
| u1, u2, u3, u4 (one each) | F_i and G_i of stage i |
| vref | Ma_i, Mb_i, D_i (both halves), Mz_i, Mcm_i of every stage, Mca1–Mca3, Mcy, Mrst |
| substrate (vss) | H_i, K_i, Mkk_i, Mi2, Mcxn, Mpn, Mrn |

## Sign-off

`signoff run signoff/integ.toml` passes: zero DRC errors in the kit's deck, an LVS match (68
devices), capacitance extraction (964 fF of wiring), and the block's low cutoff at code 17
(benches/blocks/integ_fl.sp): integ alone with the DAC's current at code 17 from a mirror of the
kit's 2u/8u units (the DAC's 29-unit diode at 15.6 nA, 18 units out), A2's input pair on y, g2 and
C2 from the currents at integ's y pin with y and vx held at vref. The limit, 7.03 to 18 Hz, is the
band in which the DAC's law f_L = f_u (code + 1) keeps both cutoff rows (at most 1 Hz at code 0,
at least 100 Hz at code 255).

| figure (extracted integ, integ_fl) | tt | ss_cold | ff_hot |
|---|---|---|---|
| f_L at code 17 (Hz) | 10.98 | 10.76 | 11.01 |
| C2 (pF) | 10.02 | 11.02 | 9.02 |
| R2 (GΩ) | 1.447 | 1.343 | 1.602 |
| I_ctl from the bench's mirror (nA) | 9.95 | 9.89 | 10.06 |

The extraction puts 18 fF from y to the substrate (the schematic's estimate was 10 fF), 13 fF
from y to vx beside C2, and 3.2 fF from each m_i to its u_i (the m and u tracks of a stage run
side by side), which u bootstraps.
