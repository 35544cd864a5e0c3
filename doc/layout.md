# ibapixelsizer: pixel layout

## 1. Design
The pixel is drawn flat from its sizes by `ibapixelsizer emit-layout`. The
kit's PCells are placed by the tool's KLayout script, and routing, rings, the G
shield, the electrode pad and the pin labels are drawn by gds21. Its schematic
is cells/pixel.spice, with the integrator, the sampler and the servo as
subcircuits, and LVS flattens both sides. MB's gate takes the line's VB, and
the pixel holds no bias circuit of its own.

The floorplan is two-dimensional, and the rows are routed over themselves.
Groups of one well type share one guard ring, and the rows of a band sit
directly on each other with no channel between them. Signal tracks run on
Metal4 over the rings, one net to a lane, and are reached by short Metal3
stubs. Vertical Metal3 trunks join a net across the bands, and the VSS and VDD
trunks tie their rings through Metal1 to Metal3 stacks. Long devices are drawn
as stacks of unit fingers, so that a 10 µm finger of MB or a 4 µm finger of the
FVF's sink does not set the width of a row. The bands are listed below, bottom
up (run: `make check-layout-rules`, the ring table).

| band | holds | height |
|------|-------|--------|
| switches | a p+ ring with the NMOS switches, MG and the FVF's sink MK (four unit fingers) at its right end; over it an n+ ring with MB between its dummies (a stack of three), the PMOS switches, MS, SM and the servo's tail MT (a stack of two), and MF in its own well on OUT; 24 tracks over both, COL with a VSS track on each side | 12.3 µm |
| M1 | a p+ ring with M1's eight fingers between two dummies, M2, and the servo's load mirror in two rows of A B B A; six tracks over the ring's lower part | 7.6 µm |
| servo | the pseudo-resistor chain in its own well on SO, its G end over M1's gate bar, and the servo's input pair A B B A in its well on T beside it; five tracks over both, HOLD's on the top lane | 6.0 µm |

The switches and the FVF lie along the bottom edge, where COL leaves the pixel.
VB, V_rst and VCAS are kept apart from COL by the two VSS tracks beside it,
which are tied to the VSS trunk. The clock tracks lie under the switch band's
three top lanes (VB, VBP and T), and no clock wire comes within 2 µm of G or of
M1's gate, which the generator checks as it draws.

In the servo band the tracks of T and V_rst lie between HOLD's and SO's. The
error stage turns a kick on HOLD into a swing of SO many times larger, and what
SO couples back onto Chold is carried into the next sample. The extracted
pixel holds 0.33 fF between HOLD and SO (run: `signoff run signoff/pixel.toml
--only drc,lvs,pex`, the pixel's extracted netlist). The frames testbench
reads the line sample steady from frame to frame at every corner, within
0.007169% of the line at the worst, ff_45 (run: `signoff run
signoff/pixel.toml`, frames.spread_pct).

Cint (28 units) and Chold (4 units) form one grid of the same 4.03 µm cap_cmim
unit over the devices, between the Metal5 VSS plate and TopMetal1. Chold fills
a block of 2 × 3 or 3 × 2 slots in one corner of the grid with its landing, and
one empty slot separates it from Cint on each side (TM1.b). A slot is left
empty where its TopMetal1 would come within TM1.b of the pad's VSS plate. INT
and HOLD land on Metal5 islands in holes of the plate, each where its trunk
comes up through Via4. The generator tries grids from the smallest up, the four
corners and the first landing slots, and keeps the first that routes. The grid
is 8 × 6 slots, with 47 of its 48 slots in use.

The electrode pad is an 8 µm TopMetal2 square over M1, open through the
passivation 2.1 µm inside its edge (SG13G2 Layout Rules, section 5.27, rules
Pas.a and Pas.c). Its centre may lie up to 3.05 µm from the G stack under it,
so that the pad with its ring stays inside the pixel while the stack lands on
M1's gate bar. The picture below shows the layout in the kit's colours (run:
`make picture`, at the commit that lists this figure in the review table).

![pixel layout](pictures/pixel_layout.png)

## 2. Parts and area
The layout is 37.645 µm wide and 28.385 µm tall, 1068.6 µm² (run: `signoff
run signoff/pixel.toml`, figure pixel.area_um2). The table below splits it into
the plan's parts (run: `make layout`, the table that `emit-layout` prints). The
footprint is the sizer's (each MOS as its fingers with 0.6 µm of contacted
diffusion). The drawn area of a part is its share of the guard rings it sits
in, shared among the devices of a ring by their templates' areas, dummies
included. The pseudo-resistor well counts to the servo. Tracks and trunks run
over the rings and take no area of their own, so the last part is the rest of
the boundary: the gaps between rings and the capacitor grid where it reaches
past them.

| part | footprint µm² | drawn µm² | ratio |
|------|--------------:|----------:|------:|
| M1 with dummies | 75.0 | 149.3 | 1.99 |
| M2, MB with dummies | 27.4 | 174.4 | 6.36 |
| servo and pseudo-resistors | 117.4 | 252.8 | 2.15 |
| switches SA, SB, SR, SS, SM | 21.5 | 62.6 | 2.91 |
| FVF devices MF, MS, MG, MK | 24.6 | 69.0 | 2.81 |
| ring gaps, grid past the rings | | 360.4 | |
| pixel | 266.0 | 1068.6 | 4.02 |

The rings' outlines add up to 699.4 µm² in 6 rings, where the present circuit
needed 661.3 µm² in 9 rings with one ring per group and the first circuit
1132.8 µm² in 12 (run: `make check-layout-rules`, line "guard ring outlines").
The rings end at about 36.1 µm × 27.5 µm, and the capacitor grid sets the
boundary.

The servo's pseudo-resistor chain lies in one NWell on SO, where it starts. It
carries M1's gate current, so its nodes sit between SO and G. The pairs stack
1.3 µm apart. In each pair the two gates merge between the rows, and a contact
near their left end ties them on Metal1 to the lower drain, the pair's end
towards G; the sources meet on a Metal1 spine at the right. Each pair's upper
drain meets the next pair's lower drain on Metal1, so that a pair costs
1.3 µm × 12.33 µm = 16.03 µm² of the well, the drawn cost that the servo's
search weighs. In the last pair the tie is on G and lies within the G shield
rule's waiver of the end pad's Via1 and of its own gate contact.

The servo's input pair and its load mirror are drawn as unit fingers, A B B A
for every two fingers of each device, with a dummy unit at each end of each
row, so that each pair shares one centroid (invariant 5). The load's two rows
move only as whole rows, which keeps their centroid. MB and M1 are drawn as
unit fingers with a dummy at each end, MB's stacked.

The biasgen is 106.05 µm × 27.405 µm (2906.3 µm², signoff's biasgen.area_um2),
726.6 µm² per pixel at N = 4, within the architecture's budget of
N × 900 µm² = 3600 µm². Each region sits in one ring: the NMOS rows in one p+
ring, the PMOS rows in one n+ ring, and the VBR array in a p+ ring that shares
a side with the NMOS region. A tie bar under every row meets the sources, and
the signal tracks run on Metal4 over the rows, reached by short Metal3 stubs,
with Metal3 spines at the left that carry the pins. The VBN mirror (MNREF, MNB
and MNP, three columns of seven rows of 10 µm fingers), the VBP mirror (MPB,
MPC, MPF and MPR), the VBF mirror (MNF and MNR) and the VBR mirror (MNRB and
MVK) are common-centroid arrays with a dummy at each row's end, and the VB
diode MBD sits between two dummies. The V_rst buffer's level shift and follower
have wells of their own on their sources.

## 3. Rings and shield
A p+ ring on VSS closes around each NMOS region and an n+ ring on the well's
net around each NWell, and every matched group lies inside a closed ring of its
kind. G runs on one Metal2 wire with VSS Metal2 on both sides and a VSS Metal3
plate over it. M1's gate bar has VSS Metal1 lines above and below it and VSS
Metal2 over it. The electrode pad lies inside a 2 µm VSS TopMetal2 ring 2 µm
from its edges (TM2.a and TM2.b), over a VSS TopMetal1 plate that reaches under
the ring's left side, where three TopVia2 tie the ring down. The array's Metal5
plate holds G's Metal5 island in a hole.

The layout rule script rules/pixel_rules.py checks that every MOS lies inside a
closed ring of the right kind and that every G shape, from Metal1 to the pad on
TopMetal2, has VSS metal beside it and on the layer above or below it (run:
`make check-layout-rules`). It reads the kit's layer numbers and metal spaces
from rules/sg13g2_layers.csv, which `ibapixelsizer emit-layers` writes from the
tool's technology data. A missing, incomplete or garbled table stops it. The
faults g_shield_removed and guard_ring_removed remove one shield wire and the
NMOS rings from the generator, and the script must fail on each. The VSS pin
sits on the VSS trunk's Metal3 pad at COL's first shield track, off every ring,
so that the ring fault leaves the script a readable layout and fails on its
rule alone.

## 4. Area study
Row 6 asks for at most 30 µm × 30 µm, that is 900 µm². The attempts of the
present circuit are listed below, each with its change and its figure from
`signoff run signoff/pixel.toml`, clean in DRC, LVS and PEX unless the row
says otherwise.

| attempt | change | result |
|---------|--------|--------|
| 0 | full-width bands, a ring per group, the capacitor array above the pad | 35.865 µm × 57.245 µm, 2053.1 µm² |
| 1 | rings shared by well, MB and the FVF's sink as stacks of unit fingers, the servo's load beside M1, its input pair beside the chain, the capacitor grid over the devices round the pad's plate | 37.965 µm × 44.435 µm, 1687.0 µm² |
| 2 | the servo's tail stacked beside MB, its input pair beside them | 36.665 µm × 44.435 µm, 1629.2 µm² |
| 3 | the pad's centre offset from its stack and its plate tied on one side, the chain at the left end of M1's gate bar, the input pair back beside the chain, the sink in one row | 35.275 µm × 41.895 µm, 1477.8 µm² |
| 4 | MB and the tail at the ends of the switch band's VDD ring, the servo's band reduced to the chain, the pair and a channel, the plates' landings placed with their trunks | 36.115 µm × 38.97 µm, 1407.4 µm² |
| 5 | Metal4 tracks over the rows instead of channels, Metal3 trunks, rows moved together, a search of grid sizes | 42.275 µm × 28.385 µm, 1200.0 µm² |
| 6 | 5 with the sink in two rows and MF beside the NMOS ring | 39.485 µm × 33.015 µm, DRC failed on one V3.a, reverted |
| 7 | 5 with the grid lowered in 250 nm steps, Chold's block upright, and a check of a trunk's own vias | 38.265 µm × 28.445 µm, 1088.4 µm² |
| 8 | 7 with one lane per net in the switch band | 37.645 µm × 28.385 µm, 1068.6 µm² |
| 9 | 8 with the servo's chain redrawn (each pair's gates on its end towards G) and V(D1) lowered, which makes the FVF's sink four fingers at L = 2 µm, drawn at the right end of the switch band's p+ ring | 37.645 µm × 28.385 µm, 1068.6 µm² |

The VSS shield tracks on each side of COL took attempt 3 from 41.895 µm to
42.895 µm before attempt 4. Two other changes were drawn and reverted. The
servo's input pair as A B over B A took the width to 39.105 µm, because the two
rows cross each other's stubs on every column and slide apart. The sink in two
rows with MF beside it in the NMOS row gave 34.375 µm × 41.93 µm, 1441.3 µm².
The first circuit, with a 5:1 mirror and a gate filter in every pixel, had
three attempts of its own: the sizer counting a pseudo-resistor pair at its
drawn cost (reverted, no room for the VSS trunk), one well per chain (79.665 µm
to 62.865 µm tall) and rings and margins at the rules' least sizes (66.415 µm
to 62.905 µm tall).

Attempt 8 meets the height and misses the width by 7.645 µm. The capacitor
grid sets it, and no floorplan of the devices can reach 30 µm under the
present capacitor plan. The grid's slot pitch is 4.63 µm (the 4.03 µm unit and
MIM.b), so that a 30 µm pixel holds 6 × 6 = 36 slots with the Metal5 plate's
enclosure. The circuit needs 28 Cint units, 4 Chold units and a landing for
each of INT and HOLD, 34 slots. The pad's VSS TopMetal1 plate, 12 µm × 8.5 µm
with the ring's ties, keeps 15.4 µm × 11.9 µm free of other TopMetal1 (TM1.b),
which leaves 3 × 3 slots empty wherever the pad is placed. That makes 43 slots
at the least, before the 3 slots that separate Chold's TopMetal1 from Cint's.
The generator uses 47 slots in an 8 × 6 grid. The devices themselves end at
about 36.1 µm × 27.5 µm, and the parts' 708.2 µm² (2.66 times their
footprint) would need shared diffusion in the groups as well. The present
layout (attempt 9) keeps attempt 8's boundary.

Row 6 can therefore only be met by a change of the plan that the next review
has to weigh: fewer or smaller capacitor units (Cint and Chold are spec keys),
a pad whose underside is not a VSS plate in the capacitor layer pair, or
Chold's separation drawn as a shifted column instead of empty slots (3 slots of
the 7 missing).

## 5. Open points
The pixel is 37.645 µm wide, over row 6's 30 µm, and out of reach under the
present capacitor plan (section 4). With the present gm/ID tables every switch
stays a transmission gate: SA and SB have no Ron bound in the sizer, SR misses
its bound at four NMOS fingers, and SS misses its bound at two, on a read that
the narrow table's greatest VSB of 0.6 V clamps low. The coupling of the tracks that
now run over the pseudo-resistor chain's nodes and over MB, MK and the switches
is not simulated, and the antenna rules are not run.
