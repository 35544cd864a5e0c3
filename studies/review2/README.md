# Second review: studies of cases 1 and 2

Small ngspice decks built from ideal elements (study decks, not signed-off
cells), one per study. Each prints its figures as `name = number` lines. Runs
used ngspice-45, `set num_threads=1`, from this folder. Figures ending in `_eq`
come from an equation evaluated inside the deck. The hand column below was
worked out separately from the same equations.

| case | deck | command | figures printed | verdict |
|------|------|---------|-----------------|---------|
| 1 (a) integrator servo as planned | case1a_servo_integrator.sp | `ngspice -b case1a_servo_integrator.sp` | servo_int_{rev,elec}_{sc,gm}.{rct_s, ti_s, f0_hz, zeta, zeta_rs, ti_f0_1hz_s, ti_zeta0707_s, f_low_hz, f_low_eq_hz, peak_db, peak_eq_db, zeta_from_peak, f_cross_hz, pm_td4us_deg, pm_td4us_eq_deg, gain_100k_db} | case holds: two slow poles, with f_low 2.7-540 Hz and 41-58 dB of peaking |
| 1 (b) proportional fix | case1b_servo_proportional.sp | `ngspice -b case1b_servo_proportional.sp` | servo_p_{rev_ap0, rev_ap10, elec_ap10, elec_apmax}.{ap, loop_gain, err_out_mv, err_out_eq_mv, err_g_uv, err_g_eq_uv, rct_s, f_low_hz, f_low_eq_hz, ap_max_1hz, rct_min_1hz_s}; elec_*.{f_cross_hz, pm_td4us_deg} | the fix works with the electrode's 2 nF at G (f_low 0.43 Hz, PM 90°). It cannot work with the reviewer's 1 pF reading |
| 2 settle v_final | case2_settle_endofslot.sp | `ngspice -b case2_settle_endofslot.sp` | settle_{tau300n,tau2u}.{tau_ns, t_settle_eos_ns, t_settle_eos_eq_ns, t_settle_true_ns, t_settle_true_eq_ns, err_at_slot_end_pct, err_at_slot_end_eq_pct, in_band_at_slot_end_eos, in_band_at_slot_end_true} | case holds: the end-of-slot method reports ≤ 1000 ns by construction |

Variants in case 1:
- rev: the reviewer's reading, in which all of the capacitance at G is 1 pF (R·C = 0.1 s).
- elec: the electrode model of the input spec, table [electrode] (Ce = 2000 pF, Rs = 20 kΩ; these are the project's assumed values), plus C_G = 1 pF (R·Ct = 200.1 s).
- sc: a switched-capacitor integrator, Ti = 100 × 4 µs = 0.4 ms.
- gm: a 1 nA transconductor into 0.5 pF, Ti = C/gm with gm = 1 nA/(1.5 × 25.9 mV) = 25.8 nS, giving Ti = 19.4 µs.
- In every variant, R_ps = 1e11 Ω and G_int = 54.

## Case 1: hand calculation

Derivation (c), with Rs = 0 and the small-signal V_rst = 0:
- KCL at G: sCe(Vin − VG) + (Vs − VG)/R − sC_G·VG = 0, with Vs = −54·VG/(s·Ti).
- Multiplying by s·Ti·R gives
  out/Vin = 54·(Ce/Ct)·s²·R·Ct·Ti / (s²·R·Ct·Ti + s·Ti + 54), where Ct = Ce + C_G.
- The reviewer's denominator is therefore right, provided that "C" is the whole capacitance from G to AC ground, including the electrode's.
- ω0 = √(54/(R·Ct·Ti)) and ζ = ½·√(Ti/(54·R·Ct)).
- For ζ → 0, the −3 dB edge is √(√2 − 1)·f0 = 0.6436·f0 and the peak is 1/(2ζ√(1−ζ²)).
- With Rs included, the s term becomes Ti + 54·Rs·Ce, so ζ_rs = ζ + ω0·Rs·Ce/2.
- Phase margin at the crossing (ω ≈ ω0) with a delay Td: PM ≈ 1/(ω·R·Ct) + ω·Rs·Ce − ω·Td rad.

| figure | hand | deck |
|--------|------|------|
| rev_sc f0, ζ | √(54/(0.1·4e-4))/2π = 184.92 Hz; ½√(4e-4/5.4) = 0.004303 | 184.921 Hz, 0.00430331 |
| rev_sc f_low, peak | 0.6436 × 184.92 = 119.02 Hz; −20·log10(2 × 0.004315) = 41.28 dB | 119.016 Hz, 41.28 dB |
| rev_sc PM, Td = 4 µs | (1/116.2 + 1162 × 2e-8 − 1162 × 4e-6) rad = 0.228° | 0.22817° |
| rev_gm f0, f_low, peak | 839.7 Hz; 540.4 Hz; ζ_rs = 0.0010005, 53.98 dB | 839.685 Hz; 540.428 Hz; 53.9747 dB |
| rev_gm PM, Td = 4 µs | 0.0019 + 0.0001 − 0.0211 rad = −1.09° (unstable) | −1.0945° |
| elec_sc f0, ζ, ζ_rs | √(54/(200.1·4e-4))/2π = 4.134 Hz; 9.62e-5; + 25.97 × 4e-5/2 = 6.16e-4 | 4.13393 Hz; 9.6201e-5; 6.157e-4 (from the peak: 6.154e-4) |
| elec_sc f_low, peak | 0.6436 × 4.134 = 2.661 Hz; −20·log10(2 × 6.157e-4) = 58.19 dB | 2.66052 Hz; 58.1966 dB |
| elec_sc PM, Td = 4 µs | 1.92e-4 + 1.039e-3 − 1.04e-4 rad = 0.0646° | 0.0645698° |
| elec_gm f0, f_low, peak, PM | 18.77 Hz; 12.08 Hz; ζ_rs = 0.00238, 46.45 dB; 4.2e-5 + 4.72e-3 − 4.7e-4 rad = 0.246° | 18.7712; 12.0808; 46.4527 dB; 0.245567° |
| Ti for f0 = 1 Hz | 54/(R·Ct·(2π)²): 13.68 s (rev), 6.84 ms (elec) | 13.6784 s; 0.00683576 s |
| Ti for ζ = 0.707 | 108·R·Ct: 10.8 s (rev), 21 600 s (elec) | 10.8; 21610.8 s |

Proportional stage (b), with Vs = −A_p·(out − V_rst):
- out/Vin = 54·(Ce/Ct)·s·R·Ct/(s·R·Ct + 1 + 54·A_p), one pole, and f_low = (1 + 54·A_p)/(2π·R·Ct).
- f_low < 1 Hz requires A_p < (2π·R·Ct·1 Hz − 1)/54, or equivalently R·Ct > (1 + 54·A_p)/(2π·1 Hz).
- DC residue: V_G error = Vos/(1 + 54·A_p), and out error = 54·Vos/(1 + 54·A_p).

| figure | hand | deck |
|--------|------|------|
| elec, A_p = 10: f_low | 541/(2π·200.1) = 0.4303 Hz | 0.430185 Hz (eq 0.430299) |
| elec: largest A_p for f_low < 1 Hz | (1257.3 − 1)/54 = 23.26 | 23.2642; f_low at that A_p: 0.999592 Hz |
| least R·Ct at A_p = 10 | 541/2π = 86.1 s | 86.1028 s |
| rev, A_p = 0 and A_p = 10: f_low | 1/(2π·0.1) = 1.592 Hz; 861.0 Hz | 1.59155 Hz; 860.871 Hz |
| rev: largest A_p for f_low < 1 Hz | (0.628 − 1)/54 = −0.0069, so no A_p works | −0.00688299 |
| elec PM, Td = 4 µs, A_p = 10 | 90° + 0.106° (the pole at 1/(2π·R·Ct)) | 90.1117° |
| 5 mV offset, A_p = 10: out, G | 270 mV/541 = 0.4991 mV; 5 mV/541 = 9.242 µV | 0.499076 mV; 9.24214 µV (.op) |
| 5 mV offset, A_p = 0 | 270 mV at out (no correction) | 270 mV |
| V_G needed across corners, 0.07-0.18 V ("ibapixelsizer: design review", D2), A_p = 10 | 54 × 110 mV/541 = 11.0 mV at out (hand only) | not simulated |

Verdict on case 1: **the case holds**. The planned loop has two slow poles, and
with any Ti a pixel can hold it rings (ζ ≤ 0.0043) or cuts into the LFP band
(f_low 2.7-540 Hz). A clocked bench running ≤ 1 ms from a searched equilibrium
does not show a 4-840 Hz ring, and ac.f_low_hz is only recorded
("ibapixelsizer: architecture", section 6). The reviewer's algebra is right.
The reviewer's numbers contain these errors:
1. The reviewer takes "the capacitance at G" as 1 pF. The electrode's series capacitance is also on G (2000 pF in the input spec), so R·Ct is 200.1 s, not 0.1 s. This gives f0 = 4.13 Hz and ζ = 6.2e-4 for the switched-capacitor servo. The conclusion does not change.
2. 185 Hz is f0. The −3 dB edge is 119 Hz.
3. "Oscillates given the frame delay" holds only for the 1 pF reading (PM −1.09°). With the electrode, the 20 kΩ × 2 nF lead gives PM +0.25°: the loop rings (46 dB of peaking at 18.8 Hz) but does not oscillate in this linear model. This margin rests on the assumed Rs.
4. The proposed fix, checked with the reviewer's own R and C, fails. 1/(2π·0.1 s) = 1.59 Hz already exceeds 1 Hz with zero loop gain. The fix works only because the electrode's capacitance dominates Ct: with it, A_p ≤ 23.3 meets f_low < 1 Hz, with PM ≈ 90°.
5. A proportional loop leaves a DC error of 54·ΔV_G/(1 + 54·A_p). That is 0.50 mV for 5 mV, but 11 mV for the 110 mV corner spread of V_G if the servo's zero-error level is fixed. 11 mV is about 20% of the ±55 mV common FVF range ("ibapixelsizer: architecture", section 2), so it belongs in the headroom inequality.

Resolution, case 1: **not built yet**. Rule for the G servo (pixel issue) and
the ac bench: the servo is a proportional error stage with no integrator. R_ps
with the whole capacitance at G (electrode plus C_G) is then the only slow
pole. The sizer prints f_low = (1 + 54·A_p)/(2π·R_ps·Ct) at the least R_ps and
the least electrode capacitance of every corner. It also prints the residual
output error 54·ΔV_G/(1 + 54·A_p) inside the headroom inequality. The ac bench
carries the servo and the electrode model, and makes ac.f_low_hz < 1 Hz and
the servo loop's phase margin ≥ 45° (with one frame of delay) pass/fail rows at
every corner.

## Case 2: hand calculation

The step is 1 V into R·C with τ = 300 ns and T = 1 µs; e^(−T/τ) = e^(−3.333) = 0.035674.

| figure | hand | deck |
|--------|------|------|
| true 0.1% settling (v_final at 12 µs) | −τ·ln(0.001) = 300 ns × 6.9078 = 2072.3 ns | 2072.33 ns |
| end-of-slot method (v_final = v(1 µs)) | e^(−t/τ) = 0.035674 + 0.001 × 0.964326 = 0.036638, so t = −300 ns × ln(0.036638) = 992.0 ns | 991.998 ns |
| error at 1 µs vs the true final value | 100 × 0.035674 = 3.567% | 3.56751% |
| τ = 2 µs, end-of-slot method | e^(−0.5) + 0.001 × 0.3935 = 0.60692, so t = 998.7 ns | 998.703 ns |
| τ = 2 µs, true (v_final read at 29 µs) | −2 µs × ln(0.001) = 13 815.5 ns | 13 814.5 ns. The 1 ns gap is the e^(−14.5) residue at 29 µs |
| slot ends inside the band, eos / true | 1 / 0 for both τ | 1 / 0 for both τ |

"Stays within" searched only up to 1 µs can never report more than 1000 ns.
The search window ends at 1 µs. With v_final = v(1 µs), the error at 1 µs is
exactly 0, so the last crossing always lies inside the slot and the measure
never fails. In this deck, even τ = 2 µs (60.7% from its final value at 1 µs)
reads 998.7 ns and passes row 5.

Verdict on case 2: **the case holds**, and the reviewer's numbers are right
(992 ns, 2.07 µs, 3.6%).

Resolution, case 2: **not built yet**. Rule for the settle bench:
settle.t_settle_ns takes v_final from a companion run with the same held value
and SM kept closed for at least 10 µs (and at least 30 of the sizer's τ). It
reports the last time the companion's waveform, which equals the slot's for the
first 1 µs, leaves the 0.1% band around that value. A waveform outside the band
at the end of the slot therefore reads above 1000 ns and fails row 5. The
bench's own test is an RC fixture with τ = 300 ns, which must read 2072 ns ± 1
ns and fail.
