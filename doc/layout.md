# ibapixelsizer: pixel layout

## 1. Design
The pixel is drawn flat from its sizes by `ibapixelsizer emit-layout`. The
kit's PCells are placed by the tool's KLayout script, and routing, rings, the G
shield, the electrode pad and the pin labels are drawn by gds21. Its schematic
is cells/pixel.spice, with the integrator, the sampler and the servo as
subcircuits, and LVS flattens both sides.

The pixel is built bottom up in bands, each with its own channel of Metal2
tracks, and Metal4 trunks join the nets across the bands. MB's gate takes the
line's VB, and the pixel holds no bias circuit of its own. Cint (28 units) and
Chold (4 units) form one array of the same 4.03 µm cap_cmim unit, which lies
over the pseudo-resistor well and the servo. The electrode pad is open through
the passivation, 2.1 µm inside its edge (SG13G2 Layout Rules, section 5.27,
rules Pas.a and Pas.c). The picture below shows the layout in the kit's
colours (run: `make picture`, with ## 2. Parts and area
The layout is 35.865 µm wide and 57.245 µm tall (run: `signoff run
signoff/pixel.toml`, figure pixel.area_um2 = 2053.1 µm²). The bands are listed
below, bottom up, with the height each takes between the outer edges of its
rings and wells (run: `make check-layout-rules`, the ring table).

| band | holds | height |
|------|-------|--------|
| switches | SA, SB, SR, SS, MG, MK, MF, MS and SM, with a shared channel | 12.3 µm |
| M1 and M2 | M1's eight fingers with a dummy at each end, M2, and the electrode pad over them | 7.6 µm |
| pseudo-resistors | the servo's chain in one well and ring, under the MIM array | 6.0 µm |
| servo | MT in a VDD ring, the channel, and the input pair A B B A in its own well | 10.4 µm |
| MB | MB's finger of 1 µm × 10 µm with a dummy finger at each end in a VDD ring | 3.3 µm |
| load | the error stage's load mirror, A B B A | 3.3 µm |

The transistor bands end 52.7 µm up, and the capacitor array above the pad's
TopMetal1 plate sets the height. MB's row of three 10 µm fingers in one ring
sets the width. The guard rings' outlines add up to 661.3 µm² in 9 rings, where
the first circuit needed 1132.8 µm² in 12 (run: `make check-layout-rules`, line
"guard ring outlines").

The servo's pseudo-resistor chain lies in one NWell on SO, where it starts. A
chain carries no DC current, so every node sits at SO's DC level, and every
device keeps VSB = 0 with no junction bias. The pairs stack 1.3 µm apart, and
each pair's upper drain meets the next pair's lower drain on Metal1, so that a
pair costs 1.3 µm × 12.33 µm = 16.03 µm² of the well, the drawn cost that the
servo's search weighs.

The servo's input pair and its load mirror are drawn as unit fingers, A B B A
for every two fingers of each device, with a dummy unit at each end, so that
each pair shares one centroid (invariant 5). MB and M1 are drawn as unit
fingers with a dummy at each end.

The biasgen is 105.755 µm × 51.465 µm (5442.7 µm², signoff's
biasgen.area_um2), 1360.7 µm² per pixel at N = 4 against the architecture's
900 µm². Its NMOS mirror on VBN (MNREF, MNB and MNP), its PMOS mirror on VBP
(MPB, MPC, MPF and MPR), its VBF mirror (MNF and MNR) and its VBR mirror (MNRB
and MVK) are common-centroid arrays with a dummy at each row's end, the odd
device at an array's centre. The VB diode MBD sits between two dummies. The
V_rst buffer's level shift and follower have wells of their own on their
sources, and its shunt MVS is one finger of the kit's least width, 0.15 µm,
drawn on 0.3 µm pads as the kit's PCell draws it.

 x, the two merge into one line, so that the rows keep one column
pitch too.

## 3. Rings and shield
Every device group sits inside its own guard ring, a p+ ring on VSS around the
NMOS and an n+ ring on the well's net around each PMOS well. G runs on one
Metal2 wire with VSS Metal2 on both sides and a VSS Metal3 plate over it. M1's
gate bar has VSS Metal1 lines above and below it and VSS Metal2 over it. The
electrode pad is an 8 µm TopMetal2 square on G, inside a 2 µm VSS TopMetal2
ring 2 µm from its edges (TM2.a and TM2.b), over a VSS TopMetal1 plate, and its
via stack lands on M1's gate bar inside M1's ring. No clock wire comes within 2 µm of G or of M1's gate, which the
generator checks as it draws.

The layout rule script rules/pixel_rules.py checks that every MOS lies inside a
closed ring of the right kind and that every G shape, from Metal1 to the pad on
TopMetal2, has VSS metal beside it and on the layer above or below it (run:
`make check-layout-rules`). The faults
g_shield_removed and guard_ring_removed remove one shield wire and the NMOS
rings from the generator, and the script must fail on each.

## 4. Area study
Row 6 asks for at most 30 µm × 30 µm, that is 900 µm². The first pixel held a
5:1 mirror, a gate filter and a ring per device group, and its rings' outlines
alone added up to 1132.8 µm², 1.26 times the row's area. Its attempts are
listed below, each with its figure.

| attempt | change | result |
|---------|--------|--------|
| 1 | the sizer counts a pseudo-resistor pair at its drawn cost in its own well (63 µm²) | 5 servo pairs, 3 filter pairs and CF of 4 fingers; the generator found no room for the VSS trunk over its 3 rings, and the change was reverted |
| 2 | one well and ring per chain on its start net, pairs stacked | 79.665 µm to 62.865 µm tall |
| 3 | rings, NWell enclosures and channel margins at the rules' least sizes | 66.415 µm to 62.905 µm tall |

Between attempts 2 and 3 the servo's input pair and load went to A B B A with
dummies, which took the height from 62.865 µm to 66.415 µm, and after attempt 3
the k:1 mirror went to three rows on one centroid, from 62.905 µm to
68.515 µm. Each figure comes from `signoff run signoff/pixel.toml` on that
change, clean in DRC, LVS and PEX.

The plan then moved the bias circuit out of the pixel ("ibapixelsizer:
architecture", section 2.8). MB now takes the line's VB, and the mirror's rows
and the filter's well are gone, which takes the pixel to 35.865 µm × 57.245 µm
(2053.1 µm²) with the present generator's full-width bands. Rings shared by
well type and the two-dimensional floorplan of the architecture's area budget
come next.

## 5. Open points
The pixel is not within 30 µm × 30 µm, and the biasgen is over its area budget
of N·900 µm² (sections 2 and 4).
