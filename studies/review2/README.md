# ibapixelsizer: studies of findings R2-1 and R2-2

## 1. Design
The decks in this folder study the two cases found in the second reading of the
plan. They are findings R2-1 (the G servo) and R2-2 (the settle bench's
v_final) of "ibapixelsizer: design review". Each deck is a small ngspice
circuit of ideal elements, a study deck and not a signed-off cell, and prints
its figures as `name = number` lines. Figures ending in `_eq` come from an
equation evaluated inside the deck. The hand column of the tables below was
worked out separately from the same equations.

The decks were run with ngspice-45 and `set num_threads=1` from this folder.
The decks, their commands and the verdicts are listed below.

| case | deck | command | verdict |
|------|------|---------|---------|
| 1 (a), integrator servo as planned | case1a_servo_integrator.sp | `ngspice -b case1a_servo_integrator.sp` | The case holds. The loop has two slow poles, with f_low 2.7-540 Hz and 41-58 dB of peaking. |
| 1 (b), proportional fix | case1b_servo_proportional.sp | `ngspice -b case1b_servo_proportional.sp` | The fix works with the electrode's 2 nF at G (f_low 0.43 Hz, PM 90°). It cannot work with the 1 pF reading of the case as filed. |
| 2, settle v_final | case2_settle_endofslot.sp | `ngspice -b case2_settle_endofslot.sp` | The case holds. The end-of-slot method reports ≤ 1000 ns by construction. |

The figures that each deck prints are listed below.

| deck | figures printed |
|------|-----------------|
| case1a_servo_integrator.sp | servo_int_{rev,elec}_{sc,gm}.{rct_s, ti_s, f0_hz, zeta, zeta_rs, ti_f0_1hz_s, ti_zeta0707_s, f_low_hz, f_low_eq_hz, peak_db, peak_eq_db, zeta_from_peak, f_cross_hz, pm_td4us_deg, pm_td4us_eq_deg, gain_100k_db} |
| case1b_servo_proportional.sp | servo_p_{rev_ap0, rev_ap10, elec_ap10, elec_apmax}.{ap, loop_gain, err_out_mv, err_out_eq_mv, err_g_uv, err_g_eq_uv, rct_s, f_low_hz, f_low_eq_hz, ap_max_1hz, rct_min_1hz_s} |
| case1b_servo_proportional.sp | servo_p_elec_{ap10, apmax}.{f_cross_hz, pm_td4us_deg} |
| case2_settle_endofslot.sp | settle_{tau300n,tau2u}.{tau_ns, t_settle_eos_ns, t_settle_eos_eq_ns, t_settle_true_ns, t_settle_true_eq_ns, err_at_slot_end_pct, err_at_slot_end_eq_pct, in_band_at_slot_end_eos, in_band_at_slot_end_true} |

## 2. Case 1, the G servo (R2-1)

### 2.1 Variants
The variants of case 1 are listed below. In each of them R_ps = 1e11 Ω and
G_int = 54.

| variant | circuit | value |
|---------|---------|-------|
| rev | the reading of the case as filed, in which all of the capacitance at G is 1 pF | R·C = 0.1 s |
| elec | the electrode model of the input spec, table [electrode], plus C_G = 1 pF | R·Ct = 200.1 s |
| sc | a switched-capacitor integrator | Ti = 100 × 4 µs = 0.4 ms |
| gm | a 1 nA transconductor into 0.5 pF, Ti = C/gm with gm = 1 nA/(1.5 × 25.9 mV) = 25.8 nS | Ti = 19.4 µs |
| ap0 | proportional stage with no loop gain | A_p = 0 |
| ap10 | proportional stage | A_p = 10 |
| apmax | proportional stage with the gain that puts f_low at 1 Hz | largest A_p for f_low < 1 Hz (section 2.3) |

The electrode model has Ce = 2000 pF and Rs = 20 kΩ. These are the project's
assumed values.

### 2.2 Integrating servo
The derivation takes Rs = 0 and the small-signal V_rst = 0.
- KCL at G gives sCe(Vin − VG) + (Vs − VG)/R − sC_G·VG = 0, with
  Vs = −54·VG/(s·Ti).
- Multiplying by s·Ti·R gives
  out/Vin = 54·(Ce/Ct)·s²·R·Ct·Ti / (s²·R·Ct·Ti + s·Ti + 54), where
  Ct = Ce + C_G.
- The denominator of the case as filed is therefore right, provided that "C" is
  the whole capacitance from G to AC ground, the electrode's included.
- ω0 = √(54/(R·Ct·Ti)) and ζ = ½·√(Ti/(54·R·Ct)).
- For ζ → 0, the −3 dB edge is √(√2 − 1)·f0 = 0.6436·f0 and the peak is
  1/(2ζ√(1−ζ²)).
- With Rs included, the s term becomes Ti + 54·Rs·Ce, and ζ_rs = ζ + ω0·Rs·Ce/2.
- With a delay Td, the phase margin at the crossing (ω ≈ ω0) is
  PM ≈ 1/(ω·R·Ct) + ω·Rs·Ce − ω·Td rad.

The hand figures are given below beside the deck figures.

| figure | hand | deck |
|--------|------|------|
| rev_sc f0 | √(54/(0.1·4e-4))/2π = 184.92 Hz | 184.921 Hz |
| rev_sc ζ | ½√(4e-4/5.4) = 0.004303 | 0.00430331 |
| rev_sc f_low | 0.6436 × 184.92 = 119.02 Hz | 119.016 Hz |
| rev_sc peak | −20·log10(2 × 0.004315) = 41.28 dB | 41.28 dB |
| rev_sc PM, Td = 4 µs | (1/116.2 + 1162 × 2e-8 − 1162 × 4e-6) rad = 0.228° | 0.22817° |
| rev_gm f0 | 839.7 Hz | 839.685 Hz |
| rev_gm f_low | 540.4 Hz | 540.428 Hz |
| rev_gm peak | 53.98 dB (ζ_rs = 0.0010005) | 53.9747 dB |
| rev_gm PM, Td = 4 µs | 0.0019 + 0.0001 − 0.0211 rad = −1.09° (unstable) | −1.0945° |
| elec_sc f0 | √(54/(200.1·4e-4))/2π = 4.134 Hz | 4.13393 Hz |
| elec_sc ζ | 9.62e-5 | 9.6201e-5 |
| elec_sc ζ_rs | 9.62e-5 + 25.97 × 4e-5/2 = 6.16e-4 | 6.157e-4 (6.154e-4 from the peak) |
| elec_sc f_low | 0.6436 × 4.134 = 2.661 Hz | 2.66052 Hz |
| elec_sc peak | −20·log10(2 × 6.157e-4) = 58.19 dB | 58.1966 dB |
| elec_sc PM, Td = 4 µs | 1.92e-4 + 1.039e-3 − 1.04e-4 rad = 0.0646° | 0.0645698° |
| elec_gm f0 | 18.77 Hz | 18.7712 Hz |
| elec_gm f_low | 12.08 Hz | 12.0808 Hz |
| elec_gm peak | 46.45 dB (ζ_rs = 0.00238) | 46.4527 dB |
| elec_gm PM, Td = 4 µs | 4.2e-5 + 4.72e-3 − 4.7e-4 rad = 0.246° | 0.245567° |
| rev, Ti for f0 = 1 Hz | 54/(R·Ct·(2π)²) = 13.68 s | 13.6784 s |
| elec, Ti for f0 = 1 Hz | 54/(R·Ct·(2π)²) = 6.84 ms | 0.00683576 s |
| rev, Ti for ζ = 0.707 | 108·R·Ct = 10.8 s | 10.8 s |
| elec, Ti for ζ = 0.707 | 108·R·Ct = 21 600 s | 21610.8 s |

### 2.3 Proportional stage
With a proportional stage the servo output is Vs = −A_p·(out − V_rst).
- out/Vin = 54·(Ce/Ct)·s·R·Ct/(s·R·Ct + 1 + 54·A_p), which has one pole, and
  f_low = (1 + 54·A_p)/(2π·R·Ct).
- f_low < 1 Hz requires A_p < (2π·R·Ct·1 Hz − 1)/54, or equivalently
  R·Ct > (1 + 54·A_p)/(2π·1 Hz).
- An offset Vos leaves a DC error of Vos/(1 + 54·A_p) at G and
  54·Vos/(1 + 54·A_p) at the output.

The hand figures are given below beside the deck figures.

| figure | hand | deck |
|--------|------|------|
| elec, A_p = 10, f_low | 541/(2π·200.1) = 0.4303 Hz | 0.430185 Hz (eq 0.430299) |
| elec, largest A_p for f_low < 1 Hz | (1257.3 − 1)/54 = 23.26 | 23.2642, with f_low 0.999592 Hz at that A_p |
| least R·Ct at A_p = 10 | 541/2π = 86.1 s | 86.1028 s |
| rev, A_p = 0, f_low | 1/(2π·0.1) = 1.592 Hz | 1.59155 Hz |
| rev, A_p = 10, f_low | 861.0 Hz | 860.871 Hz |
| rev, largest A_p for f_low < 1 Hz | (0.628 − 1)/54 = −0.0069, and no A_p works | −0.00688299 |
| elec, A_p = 10, PM with Td = 4 µs | 90° + 0.106° (the pole at 1/(2π·R·Ct)) | 90.1117° |
| 5 mV offset, A_p = 10, error at out | 270 mV/541 = 0.4991 mV | 0.499076 mV (.op) |
| 5 mV offset, A_p = 10, error at G | 5 mV/541 = 9.242 µV | 9.24214 µV (.op) |
| 5 mV offset, A_p = 0, error at out | 270 mV (no correction) | 270 mV |
| V_G needed across corners, 0.07-0.18 V ("ibapixelsizer: design review", finding D2), A_p = 10, error at out | 54 × 110 mV/541 = 11.0 mV | not simulated |

### 2.4 Verdict
**The case holds.** The planned loop has two slow poles. With any Ti that a
pixel can hold, it rings (ζ ≤ 0.0043) or cuts into the LFP band (f_low
2.7-540 Hz). A clocked bench that runs ≤ 1 ms from a searched equilibrium does
not show a 4-840 Hz ring, and the first plan only recorded
ac.f_low_hz ("ibapixelsizer: architecture", section 6). The algebra of the case
as filed is right. Its numbers contain the errors below.
1. The case as filed takes "the capacitance at G" as 1 pF. The electrode's
   series capacitance (2000 pF in the input spec) is also on G, which makes
   R·Ct 200.1 s rather than 0.1 s. The switched-capacitor servo then has
   f0 = 4.13 Hz and ζ = 6.2e-4. The conclusion does not change.
2. 185 Hz is f0. The −3 dB edge is 119 Hz.
3. "Oscillates given the frame delay" holds only for the 1 pF reading
   (PM −1.09°). With the electrode, the lead of 20 kΩ × 2 nF gives PM +0.25°.
   The loop then rings (46 dB of peaking at 18.8 Hz) but does not oscillate in
   this linear model. This margin rests on the assumed Rs.
4. The proposed fix fails with the R and C of the case as filed.
   1/(2π·0.1 s) = 1.59 Hz already exceeds 1 Hz with zero loop gain. The fix
   works only because the electrode's capacitance dominates Ct. With the
   electrode, A_p ≤ 23.3 meets f_low < 1 Hz with PM ≈ 90°.
5. A proportional loop leaves a DC error of 54·ΔV_G/(1 + 54·A_p) at the
   output. This is 0.50 mV for 5 mV, but 11 mV for the 110 mV corner spread of
   V_G if the zero-error level of the servo is fixed. 11 mV is about 20% of the
   ±55 mV common FVF range ("ibapixelsizer: architecture", section 2.6), and it
   therefore belongs in the headroom inequality.

### 2.5 Resolution
The resolution is **not built yet**. The plan now holds the rule below
("ibapixelsizer: architecture", section 2.3).
- The servo senses the held sample against V_rst and drives G through the
  pseudo-resistor from a proportional error stage of gain A_p. It holds no
  integrator.
- The pseudo-resistor with all of the capacitance at G (Ct here, the
  electrode's series capacitance included) is the loop's only slow pole. Note
  that the plan writes this whole capacitance as C_G.
- The sizer prints f_low = (1 + G_int·A_p)/(2π·R_ps·Ct) at every corner, and
  f_low must stay below 1 Hz.
- The sizer prints the residual output error 54·ΔV_G/(1 + 54·A_p) in the
  headroom table.

The ac testbench holds f_low, the upper band edge and the peaking at every
corner through the locked rows band_low (≤ 1 Hz), band_high (≥ 7.5 kHz) and
band_peak (≤ 1 dB) ("ibapixelsizer: architecture", section 6.1).

## 3. Case 2, the settle bench's v_final (R2-2)

### 3.1 Hand calculation
The step is 1 V into R·C with τ = 300 ns, and the slot is T = 1 µs. Then
e^(−T/τ) = e^(−3.333) = 0.035674. The hand figures are given below beside the
deck figures.

| figure | hand | deck |
|--------|------|------|
| true 0.1% settling (v_final at 12 µs) | −τ·ln(0.001) = 300 ns × 6.9078 = 2072.3 ns | 2072.33 ns |
| end-of-slot method (v_final = v(1 µs)) | e^(−t/τ) = 0.035674 + 0.001 × 0.964326 = 0.036638, which gives t = −300 ns × ln(0.036638) = 992.0 ns | 991.998 ns |
| error at 1 µs against the true final value | 100 × 0.035674 = 3.567% | 3.56751% |
| τ = 2 µs, end-of-slot method | e^(−0.5) + 0.001 × 0.3935 = 0.60692, which gives t = 998.7 ns | 998.703 ns |
| τ = 2 µs, true (v_final read at 29 µs) | −2 µs × ln(0.001) = 13 815.5 ns | 13 814.5 ns |
| slot ends inside the band, end-of-slot method | 1 for both τ | 1 for both τ |
| slot ends inside the band, true | 0 for both τ | 0 for both τ |

The 1 ns gap between hand and deck at τ = 2 µs is the e^(−14.5) residue at
29 µs.

A "stays within" search that ends at 1 µs cannot report more than 1000 ns.
With v_final = v(1 µs) the error at 1 µs is zero. The last crossing therefore
lies inside the slot, and the measure cannot fail. In this deck even the
τ = 2 µs output, 60.7% from its final value at 1 µs, reads 998.7 ns and passes
row 5.

### 3.2 Verdict
**The case holds**, and the numbers of the case as filed are right (992 ns,
2.07 µs, 3.6%).

### 3.3 Resolution
The resolution is **not built yet**. The plan now holds the rule below for the
settle testbench ("ibapixelsizer: architecture", section 6.3).
- v_final comes from a companion run with the same held value and SM closed
  for at least 10 µs and 30 τ.
- settle.t_settle_ns is the last time that the companion's waveform, which
  equals the slot's for the first 1 µs, leaves the 0.1% band around v_final.
  A slot that ends outside the band therefore reads above 1000 ns and fails
  row 5.
- The measurement's own test is an RC fixture with τ = 300 ns that must read
  2072 ± 1 ns and fail the row.
