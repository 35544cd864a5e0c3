# ibapixelsizer: pixel layout

## 1. Design
The pixel is drawn flat from its sizes by `ibapixelsizer emit-layout`. The
kit's PCells are placed by the tool's KLayout script, and routing, rings, the G
shield, the electrode pad and the pin labels are drawn by gds21. Its schematic
is cells/pixel.spice, with the integrator, the sampler and the servo as
subcircuits, and LVS flattens both sides.

The pixel is built bottom up in bands, each with its own channel of Metal2
tracks, and Metal4 trunks join the nets across the bands. Cint (28 units) and
Chold (4 units) form one array of the same 4.03 µm cap_cmim unit, which lies
over the pseudo-resistor wells and the servo. The electrode pad is open through
the passivation, 2.1 µm inside its edge (SG13G2 Layout Rules, section 5.27,
rules Pas.a and Pas.c). The picture below shows the layout in the kit's
colours (run: `make picture`, with `doc/scripts/render_layout.py`).

![pixel layout](pictures/pixel_layout.png)

## 2. Parts and area
The layout is 29.82 µm wide and 68.515 µm tall (run: `signoff run
signoff/pixel.toml`, figure pixel.area_um2 = 2043.1 µm²). The bands are listed
below, bottom up, with the height each takes between the outer edges of its
rings and wells (run: `make check-layout-rules`, the ring table).

| band | holds | height |
|------|-------|--------|
| switches | SA, SB, SR, SS, MG, MK, MF, MS and SM, with a shared channel | 12.5 µm |
| M1 and M2 | M1's seven fingers with a dummy at each end, M2, and the electrode pad over them | 9.5 µm |
| pseudo-resistors | the servo's and the filter's chains, each in one well and ring, under the MIM array | 9.3 µm |
| well gap | NW.b1 between the chains' wells and the servo's VDD well | 1.8 µm |
| servo | MT and CF in a VDD well, whose 5 µm fingers set its height, the channel, and the input pair A B B A in its own well | 15.4 µm |
| load | the error stage's load mirror, A B B A | 4.7 µm |
| mirror | MB's five units and MR in three rows of five slots, MR in the middle, dummy units in the free slots and at each row's ends | 15.3 µm |

Each pseudo-resistor chain lies in one NWell on the net where it starts: the
servo's on SO, the filter's on IB. A chain carries no DC current, so every node
sits at its start's DC level, and every device keeps VSB = 0 with no junction
bias, as the sizer's R_ps assumes. The pairs of a chain stack 1.3 µm apart, each
pair's upper drain meets the next pair's lower drain on Metal1, and the
filter's six pairs take 11.9 µm × 8.6 µm with their ring. With a well and ring
for every pair, as first drawn, the two chains took 26.2 µm of height.

The servo's input pair and its load mirror are drawn as unit fingers, A B B A
for every two fingers of each device, with a dummy unit at each end, so that
each pair shares one centroid (invariant 5). The sizer gives each device of
both pairs an even number of fingers for this.

The k:1 mirror is one array of three rows of unit devices. MR sits in the middle
of the middle row, at (0, 0) in unit pitches, and MB's five units at (1, -1),
(-1, 0) and (0, 1), a triangle about MR, and at (-1, -1) and (1, 1), a pair
symmetric about it, so that their centroid is MR's. In two rows no placement
can do this: the units' mean row would have to be MR's row. The lower two rows
share a channel and the top row has its own, padded to as many lanes, so that
the three rows keep one pitch (5.61 µm, run: `make check-layout-rules`, the
ring table). Where an upper row's stub meets a lower row's stub of its own net
at the same x, the two merge into one line, so that the rows keep one column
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
Row 6 asks for at most 30 µm × 30 µm, that is 900 µm². The guard rings'
outlines alone, to their outer tap edges, add up to 1132.8 µm² in 12 rings
(run: `make check-layout-rules`, line "guard ring outlines"), 1.26 times the
row's area before any channel, trunk or NWell spacing. The rings that the MB
gate filter needs (its chain's ring and the VDD ring that CF sets, with MT) take
310 µm² of it, and the servo's chain 71 µm². With no filter in the pixel, and
MT in a ring of its own of about 18 µm², the rings would still add up to about
840 µm², 93% of the row, before any routing.
The rings are drawn at the rules' least sizes: 0.30 µm of Activ for one row of
contacts, 0.24 µm of NWell past an ntap (NW.e) and 0.30 µm from a device's
outline to its ring (pSD.j asks 0.30 µm from an NMOS gate). The pixel is
therefore out of reach of row 6 at the present sizes with every device group
in its own ring. A pixel of 30 µm × 30 µm needs a change of the circuit or of
the area its parts may take, which is the specification's and the
architecture's to make.

The attempts at the row are listed below, each with its figure.

| attempt | change | result |
|---------|--------|--------|
| 1 | the sizer counts a pseudo-resistor pair at its drawn cost in its own well (63 µm²) | 5 servo pairs, 3 filter pairs and CF of 4 fingers; the generator found no room for the VSS trunk over its 3 rings, and the change was reverted (previous session) |
| 2 | one well and ring per chain on its start net, pairs stacked | 79.665 µm to 62.865 µm tall |
| 3 | rings, NWell enclosures and channel margins at the rules' least sizes | 66.415 µm to 62.905 µm tall |

Between attempts 2 and 3 the servo's input pair and load went to A B B A with
dummies, which took the height from 62.865 µm to 66.415 µm, and after attempt 3
the k:1 mirror went to three rows on one centroid, from 62.905 µm to
68.515 µm. Matching is an invariant and is not traded for area. Each figure
comes from `signoff run signoff/pixel.toml` on that change, clean in DRC, LVS
and PEX.

With one well per chain, a pair costs 12.3 µm × 1.3 µm = 16.0 µm² of drawn
area, close to the 16.8 µm² that the sizer's footprint counts for it. The
sizer's servo and filter searches therefore weigh a pair at about its drawn
cost.

## 5. Open points
The pixel is not within 30 µm × 30 µm (section 4).
