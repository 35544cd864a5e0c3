# Pelgrom coefficients

Fitted by `ibapixelsizer fit-pelgrom` from the tool's own ngspice mismatch Monte Carlo
on pairs of identical devices ("ibapixelsizer: architecture", section 4); none typed in.
Files: data/pelgrom.toml (coefficients, intervals, per-size sigmas, seeds) and
data/pelgrom_samples.csv (every sample's seed and readings), both generated.

## Method
| step | what |
|------|------|
| samples | pairs XA, XB from cornerMOSlv.lib mos_tt_mismatch, 27 C; W = L = 0.7, 1, 2, 4, 6, 10 um (W*L 0.49-100 um^2); 200 samples a size; seed = 100000 + 10000 * device + 1000 * size + sample, set by ngspice's `setseed` before each sample's circuit is read; 50 samples an ngspice run, one thread, on the worker pool |
| readings | one DC sweep a sample (gates tied, VGS 0-1 V in 5 mV, VDS 0.6 V, magnitudes for the PMOS): d1 = VGS_A - VGS_B at 50 nA a square (weak inversion, ln-interpolated); d2 = (I_A - I_B)/mean at VGS 0.9 V |
| solve | d1 = dVT - a dB and d2 = dB - g dVT, with a = ID/gm at the weak point and g = gm/ID at the strong point, solved exactly for dVT and dB = dbeta/beta |
| fit | sigma^2 = A^2/(W L) + B^2, weighted least squares on the sample variances (variance of a variance 2 sigma^4/(n-1), from the model); B kept where its 95% interval excludes zero, printed either way; 95% intervals from the fit's covariance |

## Result (run: `ibapixelsizer fit-pelgrom -j 8 --samples 200`, 2026-12-19) beside the kit-file calculation
The kit varies one device's VT by delvto_mm/sqrt(W L), its mobility by factuo_mm/sqrt(W L),
and W and L by dw_mm = 4 nm and dl_mm = 2 nm; a pair has sqrt(2) times one device's sigma.
For W = L the W and L terms scale as 1/sqrt(W L) too, so the kit's A_beta of a pair is
sqrt(2)*sqrt(factuo_mm^2 + dw_mm^2 + dl_mm^2) (dw, dl in um).

| device | A_VT fitted (mV um) [95%] | kit sqrt(2)*delvto_mm | A_beta fitted (% um) [95%] | kit, mobility and W, L | kit, mobility alone sqrt(2)*factuo_mm | B needed |
|--------|------------------|------|------------------|------|------|------|
| sg13_lv_nmos | 5.500 [5.275, 5.716] | 5.515 | 0.929 [0.891, 0.965] | 0.949 | 0.707 (outside) | no (VT: B = 0.14 mV [0, 0.30]; beta: 0 [0, 0.04]%) |
| sg13_lv_pmos | 3.053 [2.928, 3.173] | 3.111 | 0.777 [0.745, 0.808] | 0.786 | 0.467 (outside) | no (VT: B = 0.03 mV [0, 0.15]; beta: 0.03 [0, 0.07]%) |

Every kit value is read from the kit's mismatch file by the test
(fitted_coefficients_against_the_kit_mismatch_file); the mobility-alone figure lies
outside the interval, which shows the fit resolves the kit's W and L variation.

## Cost
| run | workers | wall time |
|-----|---------|-----------|
| `ibapixelsizer fit-pelgrom -j 8 --samples 200` (2 devices x 6 sizes x 200 samples, 48 runs), 8-core machine | 8 | 61 s (7.0 CPU-min) |
| in `cargo test`: 10 samples of one size rerun and compared with the committed rows | 1 | under 1 s |

## Use in the sizer
`size` reads the pair coefficients and prints, per device, sigma(I)/I =
sqrt((gm/ID * sigma_VT)^2 + sigma_beta^2) with one device's sigma = pair sigma/sqrt(2),
and the predicted gain spread sigma(G_int)/G_int = sigma(I_MB)/I_MB against row 3
(<= 3%). At the default spec (run: `ibapixelsizer size`): M1 1.37%, MB 0.41%, gain
spread 0.41%. Not in yet: the k:1 mirror's reference device and Cint's mismatch (their
cells are not built).
