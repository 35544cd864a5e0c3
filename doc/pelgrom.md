# ibapixelsizer: Pelgrom coefficients

## 1. Design
`ibapixelsizer fit-pelgrom` fits the Pelgrom coefficients from the tool's own
ngspice mismatch Monte Carlo on pairs of identical devices ("ibapixelsizer:
architecture", section 4). No coefficient is typed in. Both result files are
generated. data/pelgrom.toml holds the coefficients, their intervals, the sigma
of each size and the seeds. data/pelgrom_samples.csv holds the seed and the
readings of each sample.

## 2. Method

### 2.1 Samples
The samples are drawn as listed below.

| item | value |
|------|-------|
| devices | pairs XA and XB of identical devices |
| library | cornerMOSlv.lib mos_tt_mismatch |
| temperature | 27 C |
| sizes | W = L = 0.7, 1, 2, 4, 6, 10 µm (W·L 0.49 to 100 µm²) |
| samples | 200 a size |
| seed | 100000 + 10000·device + 1000·size + sample |
| samples per ngspice run | 50 |
| threads per run | one |

The seed is set by ngspice's `setseed` before the circuit of each sample is
read. The runs go to the worker pool.

### 2.2 Readings
Each sample is read from one DC sweep with the gates tied, VGS from 0 to 1 V in
5 mV steps and VDS at 0.6 V. The PMOS is read in magnitudes. Two readings are
taken from the sweep:
- d1 = VGS_A − VGS_B at 50 nA a square in weak inversion, interpolated in ln(I).
- d2 = (I_A − I_B)/mean at VGS = 0.9 V.

### 2.3 Solution and fit
The readings obey d1 = dVT − a·dB and d2 = dB − g·dVT, where a is ID/gm at the
weak point and g is gm/ID at the strong point. The two equations are solved
exactly for dVT and for dB = dβ/β.

The fit is σ² = A²/(W·L) + B², by weighted least squares on the sample
variances. The weights use the variance of a variance, 2σ⁴/(n − 1), taken from
the model. B is kept where its 95% interval excludes zero and is printed either
way. The 95% intervals come from the covariance of the fit.

## 3. Result
The kit varies the VT of one device by delvto_mm/√(W·L), its mobility by
factuo_mm/√(W·L), and its W and L by dw_mm = 4 nm and dl_mm = 2 nm. A pair has
√2 times the sigma of one device. For W = L the W and L terms also scale as
1/√(W·L). The kit's A_β of a pair is therefore
√2·√(factuo_mm² + dw_mm² + dl_mm²), with dw and dl in µm.

The fitted A_VT is given below beside the kit-file calculation (run:
`ibapixelsizer fit-pelgrom -j 8 --samples 200`, 2026-12-19).

| device | A_VT fitted (mV·µm) [95%] | kit √2·delvto_mm (mV·µm) |
|--------|---------------------------|--------------------------|
| sg13_lv_nmos | 5.500 [5.275, 5.716] | 5.515 |
| sg13_lv_pmos | 3.053 [2.928, 3.173] | 3.111 |

The fitted A_β of the same run is given below beside two kit-file calculations.
The first includes the mobility and the W and L terms. The second is the
mobility alone (√2·factuo_mm).

| device | A_β fitted (%·µm) [95%] | kit, mobility and W, L (%·µm) | kit, mobility alone (%·µm) |
|--------|-------------------------|-------------------------------|----------------------------|
| sg13_lv_nmos | 0.929 [0.891, 0.965] | 0.949 | 0.707 (outside) |
| sg13_lv_pmos | 0.777 [0.745, 0.808] | 0.786 | 0.467 (outside) |

The constant term B of the same run is given below. Neither device needs it.

| device | B of VT (mV) [95%] | B of β (%) [95%] | B needed |
|--------|--------------------|------------------|----------|
| sg13_lv_nmos | 0.14 [0, 0.30] | 0 [0, 0.04] | no |
| sg13_lv_pmos | 0.03 [0, 0.15] | 0.03 [0, 0.05] | no |

The test fitted_coefficients_against_the_kit_mismatch_file reads each kit value
from the kit's mismatch file. The mobility-alone figure lies outside the fitted
interval, which shows that the fit resolves the kit's W and L variation.

## 4. Cost
The wall times of the fit are listed below.

| run | scope | workers | wall time |
|-----|-------|---------|-----------|
| `ibapixelsizer fit-pelgrom -j 8 --samples 200` on an 8-core machine | 2 devices × 6 sizes × 200 samples, 48 runs | 8 | 61 s (7.0 CPU-min) |
| `cargo test` | 10 samples of one size rerun and compared with the committed rows | 1 | under 1 s |

## 5. Use in the sizer
`size` reads the pair coefficients. For each device it prints
σ(I)/I = √((gm/ID·σ_VT)² + σ_β²), where the sigma of one device is the pair
sigma divided by √2. It also prints the predicted gain spread
σ(G_int)/G_int = σ(I_MB)/I_MB, which row 3 holds to at most 3%.

The figures at the default spec are listed below (run: `ibapixelsizer size`).

| figure | value |
|--------|-------|
| σ(I)/I of M1 | 1.37% |
| σ(I)/I of MB | 0.41% |
| gain spread | 0.41% |

The reference device of the k:1 mirror and the mismatch of Cint are not yet
included, because their cells are not built.
