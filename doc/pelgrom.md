# ibapixelsizer: Pelgrom coefficients

## 1. Design
`ibapixelsizer fit-pelgrom` fits the mismatch coefficients from the tool's own
ngspice mismatch Monte Carlo on pairs of identical devices ("ibapixelsizer:
architecture", section 4). No coefficient is typed in. The pairs include
squares and narrow, short and long devices, so that the fit can separate an
area term from a width term and a length term:

σ² = A²/(W·L) + (σ_W/W)² + (σ_L/L)²

The form is fitted for three quantities of each pair. These are the threshold
difference dVT, the current-factor difference dβ/β, and the current difference
dI/I at the fixed bias |VGS| = 0.9 V, |VDS| = 0.6 V.

Both result files are generated. data/pelgrom_samples.csv holds the seed and
the three readings of every sample. data/pelgrom.toml holds the coefficients,
their 95% intervals, and the sigma and seeds of each size. The coefficients are
fitted from the rounded samples as they are committed, so
`ibapixelsizer fit-pelgrom --from-samples data/pelgrom_samples.csv` writes the
committed data/pelgrom.toml again without a simulation, byte for byte.

## 2. Method

### 2.1 Samples
The samples are drawn as listed below.

| item | value |
|------|-------|
| devices | pairs XA and XB of identical sg13_lv_nmos or sg13_lv_pmos |
| library | cornerMOSlv.lib mos_tt_mismatch |
| temperature | 27 C |
| sizes | 14 a device (table below) |
| samples | 200 a size |
| seed | 1000000·(device + 1) + 10000·size + sample |
| seed limits | size index below 100, sample index below 10000 |
| samples per ngspice run | 50 |
| threads per run | one |

The seed is set by ngspice's `setseed` before the circuit of each sample is
read. Within its limits the seed rule gives each device, size and sample a seed
of its own, and a request past a limit is refused. The runs go to the worker
pool.

The sizes are listed below by group. The squares fix the sum of the three
terms, the narrow and long pairs are dominated by the width term, and the short
pairs by the length term.

| group | W/L (µm) |
|-------|----------|
| square | 0.7/0.7, 1/1, 2/2, 4/4, 6/6, 10/10 |
| narrow | 0.3/10, 0.4/20, 0.5/5 |
| short | 10/0.13, 5/0.2, 10/0.3 |
| long | 1/20, 4/20 |

### 2.2 Readings
Each sample is read from one DC sweep with the gates tied, VGS from 0 to 1 V in
5 mV steps and VDS at 0.6 V. The PMOS is read in magnitudes. Two readings are
taken from the sweep:
- d1 = VGS_A − VGS_B at 50 nA a square in weak inversion, interpolated in ln(I).
- d2 = (I_A − I_B)/mean at VGS = 0.9 V. This is the reading dI/I.

The readings obey d1 = dVT − a·dB and d2 = dB − g·dVT, where a is ID/gm at the
weak point and g is gm/ID at the strong point. The two equations are solved
exactly for dVT and for dB = dβ/β.

### 2.3 Fit
The three squares A², σ_W² and σ_L² are fitted by weighted least squares on
the sample variances of the sizes, each square held at zero or above. The
weights use the variance of a variance, 2σ⁴/(n − 1), taken from the model. The
first weights come from the data, and the model refines them eight times. With
three terms the non-negative solution is found exactly, as the least
chi-square among the subsets of terms whose own solution is positive.

The 95% intervals come from the inverse of the weighted normal matrix. Each
bound of a square's interval is taken to its square root, and a bound below
zero reads zero. The fit refuses fewer than 4 sizes, fewer than 30 samples a
size, and a set of sizes whose scaled normal matrix has a condition number
above 1000. Squares alone are refused, because on them the three terms scale
alike. The committed sizes give condition numbers from 3.2 to 4.9.

The area term of dVT is also fitted alone, σ² = A²/(W·L), on the wide pairs.
A pair is wide when W ≥ 1 µm and L ≥ 1 µm, which takes in the squares from
1/1 µm upwards and the long pairs 1/20 and 4/20 µm (7 sizes a device). The
weights and refinements are those of the three-term fit. With weights from the
model the estimate is the mean of σ²·W·L over the sizes, weighted by n − 1, and
its 95% interval comes from the variance of that mean. This value is written
as a_vt_wide_mv_um and is the A_VT that is compared with the kit.

Units follow the quantity. A is in mV·µm for dVT and in %·µm for dβ/β and dI/I.
σ_W and σ_L are in nm for dβ/β and dI/I, and in mV·µm for dVT, where they are a
threshold shift times a dimension.

### 2.4 Refit from the samples
The samples file is read strictly. The generator line, the command line, the
kit line and the exact column line must come first. Every row needs seven
fields, a known device, finite numbers and positive W and L, and no seed may
repeat. A line that breaks a rule is an error that names the file and the line.

## 3. Result

### 3.1 Against the kit's mismatch file
The kit varies the VT of one device by delvto_mm/√(W·L), its mobility factor
factuo by factuo_mm/√(W·L), and its drawn W and L by dw_mm = 4 nm and
dl_mm = 2 nm. A pair has √2 times the sigma of one device. The kit's pair values
are therefore √2·delvto_mm for A_VT, √2·factuo_mm for A_β, and √2·dw_mm and
√2·dl_mm for σ_W and σ_L of the current factor. A_VT is compared on the wide
pairs ("ibapixelsizer: architecture", section 4), where the width and length
terms of dVT are negligible.

The fitted pair coefficients are given below beside the kit-file values (run:
`ibapixelsizer fit-pelgrom -j 3 --samples 200 --out data`, 3 workers, refitted
by `ibapixelsizer fit-pelgrom --from-samples data/pelgrom_samples.csv --out
data`). The test fitted_coefficients_against_the_kit_mismatch_file reads each
kit value from the kit's mismatch file and compares it with the fitted interval.

| device | coefficient | fitted [95%] | kit | inside |
|--------|-------------|--------------|-----|--------|
| sg13_lv_nmos | A_VT on wide pairs (mV·µm) | 5.337 [5.135, 5.532] | 5.515 | yes |
| sg13_lv_nmos | A_β (%·µm) | 0.751 [0.690, 0.807] | 0.707 | yes |
| sg13_lv_nmos | σ_W of β (nm) | 5.872 [5.552, 6.174] | 5.657 | yes |
| sg13_lv_nmos | σ_L of β (nm) | 1.549 [1.382, 1.700] | 2.828 | no |
| sg13_lv_pmos | A_VT on wide pairs (mV·µm) | 3.021 [2.906, 3.131] | 3.111 | yes |
| sg13_lv_pmos | A_β (%·µm) | 0.458 [0.387, 0.519] | 0.467 | yes |
| sg13_lv_pmos | σ_W of β (nm) | 5.107 [4.840, 5.360] | 5.657 | no |
| sg13_lv_pmos | σ_L of β (nm) | 3.362 [3.147, 3.564] | 2.828 | no |

The wide-pair fits have a χ²/dof of 0.98 (NMOS) and 0.49 (PMOS) over 6 degrees
of freedom. The NMOS kit value lies 0.016 mV·µm below the upper bound of its
interval. The A_VT of the three-term fit, 5.324 [5.127, 5.514] mV·µm for the
NMOS, is lower because that fit gives part of the variance of the short pairs to
σ_L. It is listed in section 3.2 and is not compared with the kit.

Three kit values lie outside the fitted interval. They are kept in the project's
list of known misses of this comparison, with the kit value, the interval and a
reason. The test fails when its misses differ from that list in either
direction, so a new miss fails and so does a listed miss that is met. The
listed misses are given below.

| device | coefficient | kit | fitted interval | reason |
|--------|-------------|-----|-----------------|--------|
| sg13_lv_nmos | σ_L of β (nm) | 2.828 | [1.382, 1.700] | The current follows drawn L with s_L = −0.16, 0.15 and 0.43 at L = 0.13, 0.2 and 0.3 µm instead of 1. |
| sg13_lv_pmos | σ_W of β (nm) | 5.657 | [4.840, 5.360] | The current follows drawn W with s_W = 0.87 to 0.88 on the narrow pairs, which gives about 0.88·√2·dw_mm = 5.0 nm. |
| sg13_lv_pmos | σ_L of β (nm) | 2.828 | [3.147, 3.564] | The current follows drawn L with s_L = 1.60, 0.86 and 0.81 at L = 0.13, 0.2 and 0.3 µm, so the short pairs do not follow 1/L. |

The kit draws dw and dl on the drawn W and L. The W and L terms of the fit
measure how the current factor responds to them, and in these models the
response does not scale as 1/W and 1/L. The sensitivities s_W and s_L are
defined and measured in section 3.3, where the kit file alone predicts the
sampled spread of the narrow and short pairs.

### 3.2 Width and length terms of VT and dI/I
The remaining terms of the same run are given below, with the chi-square per
degree of freedom and the condition number of each fit.

| device | quantity | A [95%] | σ_W [95%] | σ_L [95%] | χ²/dof | condition |
|--------|----------|---------|-----------|-----------|--------|-----------|
| sg13_lv_nmos | dVT (mV·µm) | 5.324 [5.127, 5.514] | 0 [0, 0.326] | 0.448 [0.314, 0.550] | 1.136 | 4.74 |
| sg13_lv_nmos | dβ/β (%·µm, nm) | 0.751 [0.690, 0.807] | 5.872 [5.552, 6.174] | 1.549 [1.382, 1.700] | 1.472 | 4.56 |
| sg13_lv_nmos | dI/I (%·µm, nm) | 1.676 [1.599, 1.750] | 5.574 [5.159, 5.961] | 1.569 [1.160, 1.892] | 1.183 | 3.84 |
| sg13_lv_pmos | dVT (mV·µm) | 3.035 [2.923, 3.142] | 0.128 [0, 0.230] | 0.118 [0, 0.200] | 1.005 | 4.87 |
| sg13_lv_pmos | dβ/β (%·µm, nm) | 0.458 [0.387, 0.519] | 5.107 [4.840, 5.360] | 3.362 [3.147, 3.564] | 7.008 | 4.64 |
| sg13_lv_pmos | dI/I (%·µm, nm) | 1.113 [1.047, 1.176] | 5.234 [4.901, 5.546] | 3.395 [3.126, 3.645] | 5.040 | 3.19 |

The PMOS fits of dβ/β and dI/I do not follow the form at the short pairs, which
is shown by their χ²/dof of 7.0 and 5.0. Their intervals come from the
covariance alone and are not widened by the misfit. The short PMOS pairs of the
same run are compared with the fitted model below.

| W/L (µm) | σ(dβ/β) sampled (%) | σ(dβ/β) model (%) |
|----------|---------------------|-------------------|
| 10/0.13 | 3.361 | 2.618 |
| 5/0.2 | 1.424 | 1.745 |
| 10/0.3 | 0.927 | 1.152 |

### 3.3 Current spread of narrow and short pairs from the kit file
The spread of the current difference d2 is predicted from the kit's mismatch
file and the nominal model, with no Monte Carlo. For each narrow and short pair
size the nominal operating point is taken from cornerMOSlv.lib mos_tt at 27 C,
|VGS| = 0.9 V and |VDS| = 0.6 V, which is the bias of d2. W and L are each moved
by ±1% on further instances, and central differences in ln(I) give

s_W = d ln I/d ln W and s_L = −d ln I/d ln L.

A device that follows 1/W and 1/L has s_W = s_L = 1. The kit's nominal
subcircuit fixes the mobility factor factuo at 1 and does not pass it on as a
parameter. The factuo instance parameter of the model inside it is therefore
moved by ±1% with ngspice's `alter`, which gives s_µ = d ln I/d ln factuo and
the mobility factor's current sensitivity c = s_µ². A delvto shift acts as a
shift of VGS, so its sensitivity is gm/ID at the operating point. The pair sigma
of d2 is then

σ² = (√2·delvto_mm·gm/ID)²/(W·L) + (√2·factuo_mm)²·c/(W·L) + (s_W·√2·dw_mm/W)² + (s_L·√2·dl_mm/L)²

The sensitivities are listed below (run: `cargo test --locked --test pelgrom
the_current_spread -- --nocapture`, one ngspice run a device).

| device | W/L (µm) | gm/ID (1/V) | s_W | s_L | s_µ | c |
|--------|----------|-------------|-----|-----|-----|---|
| sg13_lv_nmos | 0.3/10 | 2.610 | 0.997 | 0.947 | 0.997 | 0.995 |
| sg13_lv_nmos | 0.4/20 | 2.594 | 1.001 | 0.955 | 0.999 | 0.997 |
| sg13_lv_nmos | 0.5/5 | 2.706 | 1.005 | 0.930 | 0.995 | 0.990 |
| sg13_lv_nmos | 10/0.13 | 3.855 | 1.130 | −0.156 | 0.905 | 0.820 |
| sg13_lv_nmos | 5/0.2 | 3.274 | 1.105 | 0.147 | 0.915 | 0.838 |
| sg13_lv_nmos | 10/0.3 | 2.879 | 1.102 | 0.429 | 0.928 | 0.861 |
| sg13_lv_pmos | 0.3/10 | 3.393 | 0.882 | 1.000 | 0.997 | 0.994 |
| sg13_lv_pmos | 0.4/20 | 3.383 | 0.869 | 1.009 | 0.999 | 0.997 |
| sg13_lv_pmos | 0.5/5 | 3.373 | 0.874 | 0.992 | 0.994 | 0.988 |
| sg13_lv_pmos | 10/0.13 | 3.709 | 0.989 | 1.596 | 0.804 | 0.646 |
| sg13_lv_pmos | 5/0.2 | 3.650 | 0.973 | 0.861 | 0.880 | 0.774 |
| sg13_lv_pmos | 10/0.3 | 3.554 | 0.978 | 0.813 | 0.918 | 0.843 |

At the shortest NMOS length the current rises slightly with L (s_L < 0), and
the NMOS length term is small at every short size. The PMOS length term is
1.6 times the 1/L value at 0.13 µm and about 0.8 times at 0.2 and 0.3 µm. The
PMOS width term is 0.87 to 0.88 times the 1/W value on the narrow pairs.

The prediction is compared below with the sampled sigma of d2 (sigma_di_pct in
data/pelgrom.toml, 200 samples a size), with the chi-square 95% interval of a
standard deviation from 200 samples. The terms are given as pair sigmas in %
(same run).

| device | W/L (µm) | VT | mobility | W | L | kit prediction | sampled [95%] | inside |
|--------|----------|----|----------|---|---|----------------|---------------|--------|
| sg13_lv_nmos | 0.3/10 | 0.831 | 0.407 | 1.880 | 0.027 | 2.096 | 2.024 [1.843, 2.244] | yes |
| sg13_lv_nmos | 0.4/20 | 0.506 | 0.250 | 1.416 | 0.014 | 1.524 | 1.560 [1.421, 1.730] | yes |
| sg13_lv_nmos | 0.5/5 | 0.944 | 0.445 | 1.137 | 0.053 | 1.544 | 1.455 [1.325, 1.613] | yes |
| sg13_lv_nmos | 10/0.13 | 1.865 | 0.561 | 0.064 | 0.338 | 1.978 | 1.895 [1.725, 2.101] | yes |
| sg13_lv_nmos | 5/0.2 | 1.806 | 0.647 | 0.125 | 0.208 | 1.934 | 1.944 [1.770, 2.156] | yes |
| sg13_lv_nmos | 10/0.3 | 0.917 | 0.379 | 0.062 | 0.404 | 1.073 | 1.066 [0.971, 1.182] | yes |
| sg13_lv_pmos | 0.3/10 | 0.609 | 0.269 | 1.663 | 0.028 | 1.792 | 1.812 [1.650, 2.009] | yes |
| sg13_lv_pmos | 0.4/20 | 0.372 | 0.165 | 1.229 | 0.014 | 1.295 | 1.322 [1.204, 1.466] | yes |
| sg13_lv_pmos | 0.5/5 | 0.664 | 0.293 | 0.989 | 0.056 | 1.228 | 1.243 [1.132, 1.378] | yes |
| sg13_lv_pmos | 10/0.13 | 1.012 | 0.329 | 0.056 | 3.472 | 3.632 | 3.431 [3.124, 3.804] | yes |
| sg13_lv_pmos | 5/0.2 | 1.136 | 0.411 | 0.110 | 1.218 | 1.718 | 1.752 [1.596, 1.943] | yes |
| sg13_lv_pmos | 10/0.3 | 0.638 | 0.247 | 0.055 | 0.767 | 1.029 | 1.036 [0.944, 1.149] | yes |

All twelve predictions lie inside their intervals. The test
the_current_spread_of_narrow_and_short_pairs_from_the_kit_file makes each
comparison and holds its misses to the same list of known misses with the same
rule in either direction. The list holds no miss of this comparison. The kit
file and the measured sensitivities account for the sampled spread of the
narrow and short pairs, so the three misses of section 3.1 come from the
non-1/W and non-1/L response of the models and not from the samples or the
fit.

## 4. Mirror check
A 5:1 PMOS mirror is built of sg13_lv_pmos units of W/L = 0.4/20 µm. Five
separate units form the diode-connected reference branch, fed by 3 µA, and one
unit forms the output, whose drain is held at |VDS| = 0.6 V from a 1.2 V
supply. The mirror is sampled 200 times from cornerMOSlv.lib mos_tt_mismatch at
27 C, with seeds 500000 to 500199. The measured spread is the sample sigma of
the output current over its mean, with the chi-square interval of a standard
deviation from 200 samples.

The prediction is σ_unit·√(1 + 1/5), where σ_unit is the sizer's σ(I)/I of one
0.4/20 µm unit at the output unit's gm/ID. The gm/ID is the mean gm over the
mean ID of the output unit in the same samples.

The mirror's figures are listed below (run: `cargo test --locked --test pelgrom
the_mirror -- --nocapture`, 2 workers). The old prediction uses the square-only
coefficients of the previous fit (A_VT = 3.053 mV·µm, A_β = 0.777 %·µm) in the
same formula at the same gm/ID.

| figure | value |
|--------|-------|
| mean output current | 0.5810 µA |
| gm/ID of the output unit | 2.058 /V |
| σ(Iout)/Iout measured [95%] | 0.927% [0.844, 1.028] |
| prediction from the refitted coefficients | 1.013% |
| prediction from the refitted A terms alone | 0.212% |
| prediction from the square-only coefficients | 0.274% |

The test the_mirror_spread_lies_inside_the_measured_interval holds the
prediction to the measured interval, and it holds the prediction of the A terms
alone below it. Both hold in this run.

## 5. Cost
The wall times are listed below.

| run | scope | workers | wall time |
|-----|-------|---------|-----------|
| `ibapixelsizer fit-pelgrom -j 3 --samples 200 --out data` | 2 devices × 14 sizes × 200 samples, 112 ngspice runs | 3 | 4 min 55 s (14.3 CPU-min) |
| `ibapixelsizer fit-pelgrom --from-samples data/pelgrom_samples.csv` | no simulation | 1 | under 1 s |
| `cargo test --locked --test pelgrom the_mirror` | 200 mirror samples, 4 ngspice runs | 2 | 15 s |
| `cargo test --locked --test pelgrom the_current_spread` | 2 devices × 6 sizes × 7 operating points, 2 ngspice runs | 1 | under 1 s |

## 6. Use in the sizer
`size` reads the pair coefficients of dVT and dβ/β. The sigma of one device is
the pair sigma divided by √2:

σ_VT² = (A_VT²/(W·L) + (σ_W,VT/W)² + (σ_L,VT/L)²)/2

σ_β² = (A_β²/(W·L) + (σ_W,β/W)² + (σ_L,β/L)²)/2

σ(I)/I = √((gm/ID·σ_VT)² + σ_β²)

A missing or garbled coefficient in data/pelgrom.toml stops the sizer with an
error that names the file.
