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
