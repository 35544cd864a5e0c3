# ibapixelsizer: input-referred noise tables

## 1. Design
The noise tables give the gate-referred noise density of the two core devices
at 10 Hz and 1 kHz, from which the sizer predicts the noise of the pixel at each
corner. `ibapixelsizer characterise` makes them from ngspice noise analyses
through the kit's subcircuits, on the same devices, corners and lengths as the
gm/ID tables ("ibapixelsizer: gm/ID, gm/gds and fT tables", section 2).

There are 20 tables in data/gmid/<device>_<corner>_noise.csv. They cover
sg13_lv_nmos and sg13_lv_pmos at the corners tt, ff, ss, sf and fs, each at
27 C and 45 C, taken from the sections mos_tt to mos_fs of cornerMOSlv.lib.

## 2. Grid
Each table holds the grid below. The PMOS tables hold magnitudes.

| quantity | values |
|----------|--------|
| L | 0.13, 0.18, 0.26, 0.5, 1, 2, 4, 10 µm |
| VDS | 0.3, 0.6 V |
| VSB | 0 V |
| VGS | 0.05 to 1.2 V in 25 mV steps (47 points) |
| W | 5 µm, one finger |
| frequency | 10 Hz and 1 kHz |

## 3. Columns
Each row holds the columns below.

| column | quantity | unit |
|--------|----------|------|
| l_um | L | µm |
| vds_v | VDS | V |
| vsb_v | VSB | V |
| vgs_v | VGS | V |
| id_per_w_a_per_m | ID/W | A/m |
| gm_id_per_v | gm/ID | 1/V |
| vn_10hz_v_per_rthz | gate-referred noise density at 10 Hz, W = 5 µm | V/√Hz |
| vn_1k_v_per_rthz | gate-referred noise density at 1 kHz, W = 5 µm | V/√Hz |

The header of each file names the generator, the command, the kit (its
CHANGELOG heading and an FNV-1a hash of cornerMOSlv.lib and
sg13g2_moslv_mod.lib), the ngspice version and the grid. The numbers are
written in a fixed format, and a rerun gives the same bytes.

## 4. Method
One ngspice run covers one device, corner and L, which gives 160 runs. Each run
has its own folder, <runs>/<device>_<corner>/l<L>/, with the kit's .spiceinit,
and uses one thread.

The device is biased by DC sources on gate, drain and bulk. The drain current
is turned into a voltage by a current-controlled voltage source of 1 V/A, which
adds no noise. At each VDS and VGS point a noise analysis is run with the gate
source as input, and inoise_spectrum is read at 10 Hz, 100 Hz and 1 kHz. The
100 Hz point only confirms the frequency of each row of the output. A DC sweep
over the same VGS points then gives ids and gm.

A missing vector, a row at the wrong frequency or VGS, or a density, current or
gm that is not positive stops the characterisation with an error naming the
file.

## 5. Look-up
The look-up takes L, VDS, VGS and W. It interpolates ln(density) linearly over
VGS, over ln L and over VDS, and scales the result to the width by
√(5 µm / W). Both the thermal and the flicker density in V²/Hz fall as 1/W at a
fixed VGS, which gives this scaling. A request outside the grid is an error,
never an extrapolation. A damaged table (a missing or garbled column, a short
row, a garbled number, a density that is not positive, or a grid short of the
full one) is an error naming the file.

The noise in a band is found by fitting S(f) = S_w + K/f through the two
densities squared and integrating from f_lo to f_hi:

    Vrms² = S_w·(f_hi − f_lo) + K·ln(f_hi / f_lo)

K and S_w are each clamped at zero.

## 6. Checks
The tests in tests/noise.rs hold the tables to the checks below. The figures
come from the run `cargo test --locked --test noise -- --test-threads=2
--nocapture` on 2026-12-20.

| check | point | bound | result |
|-------|-------|-------|--------|
| look-up against a direct noise run off the grid | tt_27, W 2.5 µm, L 3 µm, VDS 0.45 V, VGS 0.61 V | 25% on density | NMOS +0.04% at 10 Hz, +0.09% at 1 kHz; PMOS −0.37% at 10 Hz, −0.19% at 1 kHz |
| width scaling in direct runs, W 2.5 against 5 µm, over √2 | the same point | 5% | NMOS 0.9944 and 0.9945; PMOS 1.0039 and 1.0036 |
| thermal part of the 1 kHz density against √(4kTγ/gm) | NMOS tt_27, L 10 µm, VDS 0.6 V, VGS 0.5 V | γ from 2/3 to 1 | γ = 0.783 |
| the same γ from a direct run at 1 MHz | the same point | 10% | γ = 0.782 |
| band noise against a hand calculation | 100 and 20 nV/√Hz, 1 Hz to 10 kHz | 1e-5 relative | 1.98069 µV rms |
| one table regenerated with 2 workers | sg13_lv_nmos tt_27 | byte-identical | identical |
| a request just past an edge | L, VDS or VGS, each side | an error naming the quantity | error returned |
| a damaged or missing file | garbled value, missing or garbled column, short row, truncation, missing file | an error naming the file | error returned |
| an ngspice error | model nokit_nmos | an error naming the run | error returned |

At the thermal check point gm/ID is 6.22 /V and gm is 53.9 µS. Flicker noise
makes up 96.1% of the 1 kHz density there, so the thermal part (15.5 nV/√Hz) is
taken as S_w of the fit in section 5. The direct run at 1 MHz confirms it, with
the fitted flicker at 2.4% of the density.

## 7. Flicker share and the PMOS thermal factor
Flicker noise dominates the 1 kHz density wherever gm/ID is below 10 /V. Over
all 20 tables its least share at 1 kHz is given below (same run as section 6).

| device | least flicker share at 1 kHz | where |
|--------|------------------------------|-------|
| sg13_lv_nmos | 91.1% | ff_45, L 10 µm, VDS 0.3 V, VGS 1.2 V |
| sg13_lv_pmos | 78.9% | fs_45, L 10 µm, VDS 0.3 V, VGS 0.525 V |

Note that the kit's PMOS model sets the PSP thermal noise factor fnto to 1.85,
against 1.0 for the NMOS. The factor multiplies the channel thermal noise in
power, which puts the PMOS outside the textbook range of γ from 2/3 to 1. The
thermal check in section 6 is therefore made on the NMOS.

## 8. Cost
The wall times of the noise characterisation are listed below.

| run | scope | workers | wall time |
|-----|-------|---------|-----------|
| `ibapixelsizer characterise -j 8` (all three kinds of table of both devices at ten corners, 480 runs), 8-core machine, 2026-12-20; every file equal to the committed one | 60 tables, of which 20 noise tables | 8 | 17.2 s |
| `cargo test`, test one_noise_table_regenerates_byte_identical | one table, 8 runs | 2 | under 1 s |
