# gm/ID, gm/gds and fT tables

The tool's own device tables ("ibapixelsizer: architecture", section 4), made by
`ibapixelsizer characterise` from ngspice DC sweeps with operating-point quantities
through the kit's subcircuits, and looked up by `ibapixelsizer lookup` and `size`.

| what | value |
|------|-------|
| files | data/gmid/<device>_<corner>.csv, 20 files: sg13_lv_nmos and sg13_lv_pmos at tt, ff, ss, sf, fs, each at 27 and 45 C (cornerMOSlv.lib sections mos_tt ... mos_fs) |
| grid | L = 0.13, 0.18, 0.26, 0.5, 1, 2, 4, 10 um; VDS = 0.1, 0.3, 0.6, 1.2 V; VSB = 0, 0.3 V; VGS 0-1.2 V in 5 mV steps (241 points); W = 5 um, one finger; magnitudes for the PMOS |
| columns | l_um, vds_v, vsb_v, vgs_v, id_per_w_a_per_m, gm_id_per_v, gm_gds, ft_hz, vt_v, cgg_per_w_f_per_m |
| quantities | id = ids, gm, gds, Cgg = cgg + cgsol + cgdol (intrinsic plus overlaps), VT = vth, fT = gm / (2 pi Cgg) |
| provenance | each file's header: generator, command, kit (CHANGELOG heading and an FNV-1a hash of cornerMOSlv.lib and sg13g2_moslv_mod.lib), ngspice version |
| runs | one ngspice run per device, corner and L (160 runs), each in build/runs/characterise/<device>_<corner>/l<L>/ with the kit's .spiceinit, one thread |

## Cost
| run | workers | wall time |
|-----|---------|-----------|
| `ibapixelsizer characterise -j 8` (all 20 tables, 160 runs), on an 8-core machine, 2026-12-19 | 8 | 11.4 s |
| `ibapixelsizer characterise --device sg13_lv_nmos --corner tt_27 -j 8` (8 runs) | 8 | 0.5 s |
| the same regeneration inside `cargo test` (test one_table_regenerates_byte_identical, `-j 2`) | 2 | about 1 s |

## Checks (tests/gmid.rs)
| check | point | result |
|-------|-------|--------|
| gm against a finite difference of ID(VGS) from the same sweep | nmos tt_27, L 1 um, VDS 0.6 V, VGS 0.5 V and 0.2 V | within 2% |
| fT against gm / (2 pi Cgg) of the point, and against the model's own fug from a direct operating point | pmos tt_27, L 0.5 um, VDS 0.6 V, VGS 0.7 V | within 0.1% and 1% |
| look-up at gm/ID 17.3 /V (between grid points), L 1 and 0.7 um, against a direct operating point at the returned VGS | nmos tt_27, VDS 0.6 V | gm/ID within 3% |
| a request just past an edge (gm/ID, L, VDS, VSB), a garbled, truncated, short-of-a-column or empty file, an ngspice error (model nokit_nmos) | | each an error naming the file or run |
| least gm/ID at a VGS and greatest VT over corners, in both orders | ss_45 and ff_27 | same corner either way |
| one table regenerated | sg13_lv_nmos tt_27 | byte-identical with the committed file |

## Plots (docs/plots, drawn by `ibapixelsizer plot-tables` from the tt_27 tables; each names the run in its caption)
| device | plots |
|--------|-------|
| sg13_lv_nmos | [gm/ID vs ID/W](plots/sg13_lv_nmos_tt_27_gm_id_vs_id_per_w.svg), [gm/gds vs gm/ID](plots/sg13_lv_nmos_tt_27_gm_gds_vs_gm_id.svg), [fT vs gm/ID](plots/sg13_lv_nmos_tt_27_ft_vs_gm_id.svg) |
| sg13_lv_pmos | [gm/ID vs ID/W](plots/sg13_lv_pmos_tt_27_gm_id_vs_id_per_w.svg), [gm/gds vs gm/ID](plots/sg13_lv_pmos_tt_27_gm_gds_vs_gm_id.svg), [fT vs gm/ID](plots/sg13_lv_pmos_tt_27_ft_vs_gm_id.svg) |
