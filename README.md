# ibapixelsizer

ibapixelsizer sizes, lays out and characterises a multiplexed active-electrode
pixel amplifier on IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) for a
neural-probe front end. The pixel holds an M1 gm stage, an M2 cascode,
overlapped A/B integrate and dump switches, a cap_cmim integrator, a
sample-and-hold with a flipped-voltage-follower buffer and a mux onto a shared
column line. The requirements are in "ibapixelsizer: specification" and the
plan in "ibapixelsizer: architecture". The reference design is "Time
Multiplexed Active Neural Probe with 1356 Parallel Recording Sites" (Sensors,
2017).

## 1. Commands
Two commands do all set-up. The first runs the main job on the embedded
default spec (specs/pixel.toml) and the second runs every test.

    make        # size, netlists and layout of the default spec
    make test   # cargo test, then check-trace and check-sizes

`make check-layout-rules` runs the layout rule script rules/pixel_rules.py on
the pixel's layout (guard rings closed around every device group, G shielded).
The script reads its layer numbers and metal spaces from
rules/sg13g2_layers.csv, which `make layers` writes from the tool's technology
data. `make picture` renders the pixel's layout into doc/pictures.
`make signoff` judges the views with `signoff run signoff/pixel.toml`, and CI
is `.ci/run`. `make SPEC=path/to/spec.toml` sizes another spec into
build/spec/ (sizes, netlists in build/spec/cells, layout). Only the embedded
default spec writes the committed views in cells/, and `emit-netlists` refuses
to write another spec's netlists there.

## 2. Tools
The project needs the tools below.

| tool | use |
|------|-----|
| `signoff` | the machine's sign-off command, which judges DRC, LVS, extraction, the specification's rows over corners and mismatch, and the planted faults |
| Rust (cargo) | the tool itself |
| KLayout with the kit's PCell library | device placement (`klayout -zz -r`) |
| ngspice | characterisation and the kit-level checks |
| Magic and Netgen | called by `signoff` |
| the ihp-sg13g2 kit under PDK_ROOT | models, PCells, layer table |

The last line of `signoff run` decides. Only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that fails stands in signoff/pending with
its reason, and SIGNOFF FAIL or ERROR fails CI.

## 3. Stages
Each stage is one subcommand that reads files and writes files. The stages are
listed below.

| command | reads | writes |
|---------|-------|--------|
| `characterise [--device D] [--corner C] [--grid G] [-j N]` | the kit's models | data/gmid/DEVICE_CORNER.csv (W = 5 µm), DEVICE_CORNER_w1.csv (W = 1 µm), DEVICE_CORNER_w015.csv (W = 0.15 µm) and DEVICE_CORNER_noise.csv (committed, `make tables`); `--grid` wide, narrow, minimum or noise writes one of them |
| `fit-pelgrom [--samples N] [-j N]` | the kit's mismatch models | data/pelgrom.toml and data/pelgrom_samples.csv (committed, `make pelgrom`) |
| `fit-pelgrom --from-samples data/pelgrom_samples.csv` | the committed samples | data/pelgrom.toml again, byte for byte |
| `lookup DEVICE CORNER --l L --gm-id X [--vds V] [--vsb V]` | one table | one line of ID/W, VGS, gm/gds and fT |
| `plot-tables` | the tt_27 tables | doc/plots/*.svg (committed, `make plots`) |
| `size [--spec FILE]` | the spec, the tables, the Pelgrom fit, the kit's MIM coefficients | build/sizes.toml, the printed trace and the printed budget tables ("ibapixelsizer: pixel sizer") |
| `emit-netlists` | build/sizes.toml | cells/integrator.spice, sampler.spice, servo.spice, pixel.spice, biasgen.spice, benches/phases.sp and benches/settle.sp (committed) |
| `measure-settle [--dir D]` | a settle testbench run's waveforms (default $SIGNOFF_DIR) | settle.t_settle_ns and the drift of the held value, as signoff figures; `signoff run` calls it after each settle run |
| `measure-frames [--log F]` | a frames testbench run's log (default $SIGNOFF_DIR/run.log) | each run's spread of its last six line samples and frames.spread_pct, the greatest over its line level, as signoff figures; `signoff run` calls it after each frames run |
| `emit-layout` | build/sizes.toml | build/layout/CELL_place.py and build/gds/CELL.gds for the integrator, the sampler, the pixel and the biasgen (never committed); it prints the pixel's part table (device footprint, drawn area and their ratio) |
| `emit-layers [--out FILE]` | the tool's technology data | rules/sg13g2_layers.csv, the rule script's layer table (committed, `make layers`) |
| `check-trace --netlist FILE ...` | build/sizes.toml and netlists | fails on an emitted size with no trace entry of its value |
| `check-sizes [-j N]` | build/sizes.toml, the kit's models | one ngspice operating point per MOS sized by look-up, at its printed VGS, VDS and VSB; fails with "misses ngspice" where ID or gm falls outside 0.95 to 1.05 of the sizer's prediction |

`lookup` takes L in µm (`--l 4`) or as a SPICE value in metres (`--l 4u`),
gm/ID in 1/V and the voltages in V (`--vds 0.3` or `--vds 300m`), as
magnitudes for the PMOS too. A missing table is reported with the valid
devices and corners. `--version` prints the tool's version. The trace prints
every traced value to four significant digits, and a spec value outside a
table names its spec key and the table.

The kit's current per width depends on the finger width, so every MOS is drawn
in fingers of a characterised width (5 µm, 1 µm, or 0.15 µm for the
pseudo-resistors) and looked up on that width's table. check-sizes holds every
device with a printed bias to ngspice (the search's devices, the biasgen's
diodes and copies, SR's Ron point and the pseudo-resistors' off current); it
lists the rest (matched copies, other switches, the filter's capacitor). The
sizer, its circuit choices and its printed tables are described in
"ibapixelsizer: pixel sizer".

## 4. Status
The gm/ID tables of both devices at every corner at three widths ("ibapixelsizer:
gm/ID, gm/gds and fT tables"), the noise tables ("ibapixelsizer: input-referred
noise tables") and the Pelgrom coefficients with W and L terms from the tool's
own mismatch Monte Carlo ("ibapixelsizer: Pelgrom coefficients") are built. The
sizer sizes every cell (integrator, sampler, servo, pixel and biasgen) with its
printed budgets per corner, and their netlists are committed. The integrator,
sampler, pixel and biasgen layouts are clean in DRC and LVS and are extracted by
`signoff`. MB takes the line's VB from a diode array in the biasgen, and V_rst
comes from a buffer there, so the pixel holds no bias circuit of its own. The
pixel is 37.645 µm × 28.385 µm, routed over its rows, within row 6's height
and over its width, which the capacitor grid sets ("ibapixelsizer: pixel
layout", section 4). The biasgen is 2906.3 µm², within its budget of
N × 900 µm².
The settle testbench runs on the extracted sampler at six corners, and the
servo testbench on the extracted pixel with the biasgen, where the servo holds
G at least 19.4 mV inside the levels it can reach at every corner. The frames
testbench reads the extracted pixel's line sample over twelve frames with the
input constant at the servo's resting point and 50 µV and 500 µV either side,
steady within row 5's 0.1% at every corner (frames.spread_pct, `signoff run`).
The FVF choice is written up in "ibapixelsizer: FVF choice". Everything else
that the specification and the plan ask for is a row of signoff/pending, which
CI prints. The review table is doc/design_review.rst.

## 5. Repository
The folders are listed below.

| folder | contents |
|--------|----------|
| specs/ | the input spec, embedded as the default |
| data/ | gm/ID tables and Pelgrom fit, generated and committed |
| src/ | the tool (spec, sim, char, size, emit, plot, tech, num) |
| cells/ | generated cell netlists, committed |
| benches/ | the generated phase sources and settle testbench, and the servo and frames testbenches, written by hand; all committed |
| signoff/ | pixel.toml, pixel.limits.toml (an equal copy of the locked file), pending |
| tests/ | tests, with cases/ for inputs written here, fixtures/ for files taken from elsewhere and faults/ for the planted patches |
| studies/ | study decks of the plan's findings |
| doc/ | review table, sizer, pixel layout, FVF choice, tables, noise tables, Pelgrom fit, plots and pictures |
| rules/ | the layout rule script and its generated layer table |
