# ibapixelsizer: gm/ID, gm/gds and fT tables

## 1. Design
The gm/ID tables are the tool's device data ("ibapixelsizer: architecture",
section 4). `ibapixelsizer characterise` makes them from ngspice DC sweeps and
reads operating-point quantities through the kit's subcircuits.
`ibapixelsizer lookup` and `ibapixelsizer size` read them.

There are 20 wide tables in data/gmid/<device>_<corner>.csv, drawn at W = 5 µm,
20 narrow tables in data/gmid/<device>_<corner>_w1.csv, drawn at W = 1 µm, and
20 minimum-width tables in data/gmid/<device>_<corner>_w015.csv, drawn at the
kit's least width of 0.15 µm.
They cover sg13_lv_nmos and sg13_lv_pmos at the corners tt, ff, ss, sf and fs,
each at 27 C and 45 C. The corners are the sections mos_tt to mos_fs of
cornerMOSlv.lib. The noise tables beside them are described in "ibapixelsizer:
input-referred noise tables".

Three widths are needed because the kit's current per width depends on the
finger width. At L = 4 µm, VDS = 0.3 V and VGS = 0.1654 V the NMOS carries the
current densities below (run: `cargo test --test gmid
current_per_width_moves_with_the_finger_width -- --nocapture`).

| W | ID/W |
|---|------|
| 1 µm | 0.0207 A/m |
| 5 µm | 0.0333 A/m |
| 15 µm | 0.0656 A/m |

A width taken from the 5 µm table therefore misses ngspice by up to a factor of
two once it is drawn as one wide finger. The sizer draws every MOS in fingers
of one table's width ("ibapixelsizer: pixel sizer"). The off current at
VGS = 0 that sets a pseudo-resistor differs again at the least width: at ff_45,
L = 10 µm and VDS = 0.3 V the PMOS carries 6.88e-6 A/m at 0.15 µm against
3.44e-6 A/m at 1 µm (the committed tables), so the pseudo-resistors have the
minimum-width table. Before the sizer drew every device in whole fingers, it
took a narrow device such as MB from the table whose width lay nearest in
ratio. For MB's bias (PMOS, L = 10 µm, |VGS| = 0.6586 V,
|VDS| = 0.6 V) the 1 µm table gives 0.4673 A/m, ngspice at 1.07 µm gives
0.4639 A/m and the 5 µm table gives 0.4128 A/m (run: `cargo test --test gmid
the_narrow_table_serves_a_device_near_its_width -- --nocapture`).

## 2. Sweep grid
Each table is swept over the grid below.

| quantity | wide table | narrow table | minimum-width table |
|----------|------------|--------------|---------------------|
| L | 0.13, 0.18, 0.26, 0.5, 1, 2, 4, 10 µm | the same | the same |
| VDS | 0.1, 0.3, 0.6, 1.2 V | 0.1, 0.3, 0.6 V | 0.3 V |
| VSB | 0, 0.3 V | 0, 0.3, 0.6 V | 0 V |
| VGS | 0 to 1.2 V in 5 mV steps (241 points) | the same | the same |
| W | 5 µm, one finger | 1 µm, one finger | 0.15 µm, one finger |

The narrow table holds VDS = 0.1 V and VSB up to 0.6 V because the switches'
on-resistance is read there, at mid-rail.

The PMOS tables hold magnitudes.

## 3. Columns
Each row of a table holds the columns below, taken from the ngspice quantities
named in the last column.

| column | quantity | ngspice source |
|--------|----------|----------------|
| l_um | L | sweep |
| vds_v | VDS | sweep |
| vsb_v | VSB | sweep |
| vgs_v | VGS | sweep |
| id_per_w_a_per_m | ID/W | id = ids |
| gm_id_per_v | gm/ID | gm |
| gm_gds | gm/gds | gds |
| ft_hz | fT | gm/(2π·Cgg) |
| vt_v | VT | vth |
| cgg_per_w_f_per_m | Cgg/W | Cgg = cgg + cgsol + cgdol (intrinsic plus overlaps) |

## 4. Provenance and runs
The header of each file names the generator, the command, the kit and the
ngspice version. The kit is identified by its CHANGELOG heading and by an
FNV-1a hash of cornerMOSlv.lib and sg13g2_moslv_mod.lib.

One ngspice run covers one device, corner, width and L, which gives 160 runs a
width. Each run has its own folder, build/runs/characterise/<device>_<corner>/l<L>/
(with the suffix _w1 for the narrow table), with the kit's .spiceinit, and uses
one thread.

## 5. Cost
The wall times of the characterisation runs are listed below.

| run | scope | workers | wall time |
|-----|-------|---------|-----------|
| `ibapixelsizer characterise -j 8` on an 8-core machine, 2026-12-19 | all 20 tables, 160 runs | 8 | 11.4 s |
| `ibapixelsizer characterise -j 8` on an 8-core machine, 2026-12-20, every file equal to the committed one | all 60 tables (wide, narrow and noise), 480 runs | 8 | 17.2 s |
| `ibapixelsizer characterise --device sg13_lv_nmos --corner tt_27 -j 8` | one table, 8 runs | 8 | 0.5 s |
| `ibapixelsizer characterise --grid minimum -j 6`, 2026-12-20 | all 20 minimum-width tables, 160 runs | 6 | about 20 s |
| `ibapixelsizer characterise --grid narrow -j 7`, 2026-12-20, on the grid with VDS 0.1 V and VSB 0.3 and 0.6 V | all 20 narrow tables, 160 runs | 7 | 11.0 s |
| `cargo test`, test one_table_regenerates_byte_identical (`-j 2`) | the same table regenerated | 2 | about 1 s |

## 6. Checks
The tests in tests/gmid.rs hold the tables to the checks below.

| check | point | result |
|-------|-------|--------|
| gm against a finite difference of ID(VGS) from the same sweep | nmos tt_27, L 1 µm, VDS 0.6 V, VGS 0.5 V and 0.2 V | within 2% |
| fT against gm/(2π·Cgg) of the point | pmos tt_27, L 0.5 µm, VDS 0.6 V, VGS 0.7 V | within 0.1% |
| fT against the model's fug from a direct operating point | pmos tt_27, L 0.5 µm, VDS 0.6 V, VGS 0.7 V | within 1% |
| look-up at gm/ID 17.3 /V (between grid points) against a direct operating point at the returned VGS | nmos tt_27, VDS 0.6 V, L 1 and 0.7 µm | gm/ID within 3% |
| a request just past an edge | gm/ID, L, VDS or VSB | an error naming the quantity |
| a damaged file | garbled, truncated, short of a column, or empty | an error naming the file |
| an ngspice error | model nokit_nmos | an error naming the run |
| least gm/ID at a VGS and greatest VT over corners, in both orders | ss_45 and ff_27 | the same corner either way |
| one table regenerated | sg13_lv_nmos tt_27, wide, narrow, minimum-width and noise | byte-identical with the committed files |
| ID/W at 1, 5 and 15 µm against each table | nmos tt_27, L 4 µm, VGS 0.1654 V | each table within 1% of ngspice at its own width |
| the 1 µm table at 1.07 µm | pmos tt_27, L 10 µm, VGS 0.6586 V | within 2% |
| inverse look-up by ID/W | nmos tt_27, L 4 µm, gm/ID 25 /V | back to its VGS within 1 mV |

## 7. Plots
`ibapixelsizer plot-tables` draws the plots below into doc/plots from the tt_27
tables. Each plot names its run in its caption.

| device | plots |
|--------|-------|
| sg13_lv_nmos | [gm/ID vs ID/W](plots/sg13_lv_nmos_tt_27_gm_id_vs_id_per_w.svg), [gm/gds vs gm/ID](plots/sg13_lv_nmos_tt_27_gm_gds_vs_gm_id.svg), [fT vs gm/ID](plots/sg13_lv_nmos_tt_27_ft_vs_gm_id.svg) |
| sg13_lv_pmos | [gm/ID vs ID/W](plots/sg13_lv_pmos_tt_27_gm_id_vs_id_per_w.svg), [gm/gds vs gm/ID](plots/sg13_lv_pmos_tt_27_gm_gds_vs_gm_id.svg), [fT vs gm/ID](plots/sg13_lv_pmos_tt_27_ft_vs_gm_id.svg) |
