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
over the pseudo-resistor wells. The picture below shows the layout in the kit's
colours (run: `make picture`, with `doc/scripts/render_layout.py`).

![pixel layout](pictures/pixel_layout.png)

## 2. Parts and area
The layout is 29.87 µm wide and 79.665 µm tall (run: `signoff run
signoff/pixel.toml`, figure pixel.area_um2 = 2379.6 µm²). The bands are listed
below, bottom up, with the height each takes.

| band | holds | height |
|------|-------|--------|
| switches | SA, SB, SR, SS, MG, MK, MF, MS and SM, with a shared channel | 13.3 µm |
| M1 and M2 | M1's seven fingers with a dummy at each end, M2, and the electrode pad over them | 9.7 µm |
| pseudo-resistors | the servo's and the filter's twelve pairs, each pair in its own well and ring, under the MIM array | 26.2 µm |
| servo | the error stage, MT and CF, whose 10 µm fingers set the height | 16.3 µm |
| mirror | MB's five units and MR in two rows with a dummy unit at each end of each row | 10.3 µm |
| well gaps | two NWell spacings between bands of other wells | 3.6 µm |

The pseudo-resistor wells take most of the height. Each pair keeps its own well
at its middle node, and wells of different nets stand 1.8 µm apart (SG13G2
Layout Rules, section 5.1, rule NW.b1), so a pair with 3 µm² of gate costs
about 63 µm² of drawn area. The sizer's footprint counts 17 µm² for it, which is
why its search does not see the cost.

## 3. Rings and shield
Every device group sits inside its own guard ring, a p+ ring on VSS around the
NMOS and an n+ ring on the well's net around each PMOS well. G runs on one
Metal2 wire with VSS Metal2 on both sides and a VSS Metal3 plate over it. M1's
gate bar has VSS Metal1 lines above and below it and VSS Metal2 over it. The
electrode pad is an 8 µm TopMetal2 square on G, between VSS TopMetal2 strips
over a VSS TopMetal1 plate, and its via stack lands on M1's gate bar inside
M1's ring. No clock wire comes within 2 µm of G or of M1's gate, which the
generator checks as it draws.

The layout rule script rules/pixel_rules.py checks that every MOS lies inside a
closed ring of the right kind and that every G shape has VSS metal beside it
and on the layer above or below it (run: `make check-layout-rules`). The faults
g_shield_removed and guard_ring_removed remove one shield wire and the NMOS
rings from the generator, and the script must fail on each.

## 4. Open points
The pixel is not within 30 µm × 30 µm. The 5:1 mirror's MR unit is centred in x
but 3.7 µm off the array's centre in y, because one MR unit cannot be centred
against five MB units. The electrode pad has no passivation opening.
