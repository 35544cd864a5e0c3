# ibapixelsizer: gm/ID, gm/gds and fT tables

## 1. Design
The gm/ID tables are the tool's device data ("ibapixelsizer: architecture",
section 4). `ibapixelsizer characterise` makes them from ngspice DC sweeps and
reads operating-point quantities through the kit's subcircuits.
`ibapixelsizer lookup` and `ibapixelsizer size` read them.

There are 20 tables in data/gmid/<device>_<corner>.csv. They cover sg13_lv_nmos
and sg13_lv_pmos at the corners tt, ff, ss, sf and fs, each at 27 C and 45 C.
The corners are the sections mos_tt to mos_fs of cornerMOSlv.lib.

## 2. Sweep grid
Each table is swept over the grid below.

| quantity | values |
|----------|--------|
| L | 0.13, 0.18, 0.26, 0.5, 1, 2, 4, 10 µm |
| VDS | 0.1, 0.3, 0.6, 1.2 V |
| VSB | 0, 0.3 V |
| VGS | 0 to 1.2 V in 5 mV steps (241 points) |
| W | 5 µm, one finger |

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

One ngspice run covers one device, corner and L, which gives 160 runs. Each run
has its own folder, build/runs/characterise/<device>_<corner>/l<L>/, with the
kit's .spiceinit, and uses one thread.

## 5. Cost
The wall times of the characterisation runs are listed below.

| run | scope | workers | wall time |
|-----|-------|---------|-----------|
| `ibapixelsizer characterise -j 8` on an 8-core machine, 2026-12-19 | all 20 tables, 160 runs | 8 | 11.4 s |
| `ibapixelsizer characterise --device sg13_lv_nmos --corner tt_27 -j 8` | one table, 8 runs | 8 | 0.5 s |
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
| one table regenerated | sg13_lv_nmos tt_27 | byte-identical with the committed file |

## 7. Plots
`ibapixelsizer plot-tables` draws the plots below into doc/plots from the tt_27
tables. Each plot names its run in its caption.

| device | plots |
|--------|-------|
| sg13_lv_nmos | [gm/ID vs ID/W](plots/sg13_lv_nmos_tt_27_gm_id_vs_id_per_w.svg), [gm/gds vs gm/ID](plots/sg13_lv_nmos_tt_27_gm_gds_vs_gm_id.svg), [fT vs gm/ID](plots/sg13_lv_nmos_tt_27_ft_vs_gm_id.svg) |
| sg13_lv_pmos | [gm/ID vs ID/W](plots/sg13_lv_pmos_tt_27_gm_id_vs_id_per_w.svg), [gm/gds vs gm/ID](plots/sg13_lv_pmos_tt_27_gm_gds_vs_gm_id.svg), [fT vs gm/ID](plots/sg13_lv_pmos_tt_27_ft_vs_gm_id.svg) |
