# ibapixelsizer

A Rust tool that sizes, lays out and characterises a multiplexed active-electrode
pixel amplifier on IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) for a neural-probe
front end: M1 gm stage, M2 cascode, overlapped A/B integrate/dump switches, a cap_cmim
integrator, a sample-and-hold with a flipped-voltage-follower buffer, and a mux onto a
shared column line. Requirements: "ibapixelsizer: specification"; plan:
"ibapixelsizer: architecture"; reference design: "Time Multiplexed Active Neural Probe
with 1356 Parallel Recording Sites" (Sensors, 2017).

## Set-up: two commands

    make        # the main job on the embedded default spec (specs/pixel.toml): size, netlists, layout
    make test   # every test (cargo test, then the trace check on the emitted netlist)

`make signoff` judges the views (`signoff run signoff/pixel.toml`). CI is `.ci/run`.

## Tools the project needs
- `signoff`, the machine's sign-off command. It judges DRC, LVS, extraction, the
  specification's rows over corners and mismatch, and the planted faults. Its last line
  decides: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  fails stands in `signoff/pending` with its reason; SIGNOFF FAIL or ERROR fails CI.
- Rust (cargo), KLayout with the kit's PCell library (`klayout -zz -r`), ngspice,
  Magic and Netgen (called by `signoff`), and the ihp-sg13g2 kit under `PDK_ROOT`.

## Stages (one subcommand each; each reads files and writes files)

| command | reads | writes |
|---------|-------|--------|
| `ibapixelsizer characterise [--device D] [--corner C] [-j N]` | the kit's models | data/gmid/<device>_<corner>.csv (committed; `make tables`) |
| `ibapixelsizer fit-pelgrom [--samples N] [-j N]` | the kit's mismatch models | data/pelgrom.toml, data/pelgrom_samples.csv (committed; `make pelgrom`) |
| `ibapixelsizer lookup DEVICE CORNER --l L --gm-id X [--vds V] [--vsb V]` | a table | one line: id_per_w_ua_per_um, vgs_v, gm_gds, ft_hz |
| `ibapixelsizer plot-tables` | the tt_27 tables | docs/plots/*.svg (committed; `make plots`) |
| `ibapixelsizer size [--spec FILE]` | the spec (default: the embedded specs/pixel.toml), the gm/ID tables, the Pelgrom coefficients, the kit's MIM coefficients | build/sizes.toml; prints the trace table |
| `ibapixelsizer emit-netlists` | build/sizes.toml | cells/integrator.spice (committed) |
| `ibapixelsizer emit-layout` | build/sizes.toml | build/layout/integrator_place.py, run by `klayout -zz -r`; build/gds/integrator.gds (routed with gds21, never committed) |
| `ibapixelsizer check-trace` | build/sizes.toml, a netlist | fails if an emitted size has no trace entry of its value |

## What is built, and what is not
Built: the gm/ID tables of both devices at every corner (docs/tables.md); the
Pelgrom coefficients from the tool's own mismatch Monte Carlo (docs/pelgrom.md); the
integrator cell (M1, M2, MB, SA/SB/SR transmission gates, Cint), M1 and MB sized by
table look-ups, M2 and the switches from first-cut sizes; its netlist, its layout (kit PCells placed by KLayout; gate contacts,
routing, a ptap guard ring around the NMOS row, an ntap ring around the PMOS well, the
Cint plates and pin labels drawn by gds21), clean in DRC and LVS and extracted by
`signoff`. Everything else the specification and the plan ask for is a row of
`signoff/pending`, which CI prints. The review table is in docs/review.md.

## Layout of the repository
    specs/pixel.toml          the input spec (embedded default)
    data/gmid/                gm/ID tables, generated and committed
    data/pelgrom*             Pelgrom fit and its samples, generated and committed
    src/                      the tool: spec, sim (ngspice runner), char (tables), size, emit (spice, klayout, layout), plot, tech
    cells/                    generated netlists, committed
    signoff/                  pixel.toml, pixel.limits.toml (equal copy of the locked file), pending
    tests/, tests/faults/     tests; planted faults (patches applied to copies)
    studies/review2/          decks of the second plan review's cases
    docs/                     review table, tables, Pelgrom fit, plots
