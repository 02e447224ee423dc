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
right, each with its Cc beside its output trunk. The core measures 104,648 µm² (tcore.area_um2).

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
substrate ring on vss runs round the array and both wiring channels. Units that follow each
other in their chain and stand side by side are joined by a Metal1 strap at the heads; any
other connection takes its own Metal2 row in the channel above or below the array, reached by a
Metal1 stub from each head. The Ra taps t1 to t4 leave the trim stacks on Metal3.

In each amplifier the input pair is 16 units of 35/6 µm, the two devices interdigitated
ABBAABBAABBAABBA in their own n-well on the tail, with an n-tap ring on tail. The NMOS mirror,
second stage and power-down devices sit in a substrate ring below, the PMOS bias and output
sources in a vdd well above, and Rz is four 100 µm units in series under the mirror. A3's and
A4's inverting inputs leave on their own pins, n3_inn and n4_inn, which the top level joins to
n3 and n4.

## Sign-off

`signoff run signoff/tcore.toml` passes: zero DRC errors in the kit's deck, an LVS match (203
devices, 18 ports), capacitance extraction, and the core's current gain i(iin)/i(vx) against
1/400 at 250 Hz (benches/blocks/tcore_gain.sp) within 1 % at every corner. The planted fault
tests/faults/attenuator_unit_on_3r.patch is caught by LVS.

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

Two parasitics are not what the silicon has. Magic's extraction rules give no n-well to
substrate capacitance, so the pair's well on tail (about 0.4 pF, once an estimate in the
schematic) is in neither netlist. They also count poly over the gate area as poly-to-well
capacitance, which puts about 0.18 pF from each input of A3 and A4 to its tail on top of the
gate capacitance that the device model already holds.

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
