=============================
ibapixelsizer: review table
=============================

1. Findings
===========

The pixel's plan was read four times before and during the first steps of the
work ("ibapixelsizer: design review"). Each finding is a case in which a row of
the specification could fail or pass wrongly. The table below gives, for every
finding, the failing case, its severity, the fix in the plan or the reason for
none, the test or run that covers it and its state in this repository. A
finding is closed only when its test or run passes. Every open item is a row of
signoff/pending, named here by its key.

Severity is *high* where a binding row of the specification could pass on a
pixel that does not meet it, or fail on one that does. It is *medium* where a
check or figure is weakened but a binding row still guards the pixel, and
*low* where only the plan's bookkeeping is affected.

.. list-table:: Findings of the plan's readings
   :header-rows: 1
   :widths: 6 30 7 25 16 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state today
   * - D1
     - Cint was reset only while SA and SB overlapped (2 x 10 ns), which left
       26% to 65% of the last frame on Cint, and SS sampled during the overlap,
       so Chold took V_rst.
     - high
     - SR resets INT to V_rst only while SA is open, SB is D's make-before-break
       dump path and SS opens before SB closes. The sizer prints the timing
       table.
     - cft testbench (reset residue below 0.1%, sample before reset) and the
       fault ss_past_sb on gain_model
     - Partly built. The sizer prints the timing table with every edge
       (T_int = 3800 ns, SS opens at the frame's start and SB closes 10 ns
       later), and SR of two fingers has at most 20.26 kOhm (ss_27) against its
       bound of 29.11 kOhm (run: ``make size``, this sizer's landing).
       benches/phases.sp carries the table into testbenches. Open in
       ibapix:bench:cft and ibapix:fault:ss_past_sb.
   * - D2
     - The pseudo-resistor from G to the output pinned the output at
       V_GS(M1), 0.07 V to 0.18 V, with M2 in triode and the FVF input out of
       range.
     - high
     - The servo senses the held sample against V_rst and drives G through the
       pseudo-resistor. V_rst comes from a replica inside every device's
       saturation range, and the sizer prints the headroom per corner.
     - the sizer's headroom table at six corners and cft.vds_min_mv of at
       least 100 mV on the extracted pixel
     - Partly built. The sizer prints the headroom at all ten table corners.
       V_rst comes from a PMOS diode replica in the biasgen through a level
       shift and the V_rst buffer, and moves from 0.6316 V (ss_27) to
       0.7237 V (ff_45) with the window. The held output, with the swing, the
       servo's residual and three sigma of its offset, keeps at least 5.7 mV
       from the window's edges (ss_27), down from 29.1 mV, because the FVF's
       trimmed current narrows its range; the FVF's search holds its range to
       1.2 times the held span. V(D1) = VDS(M1) is at least 0.221 V (ff_45)
       with the VCAS stack at one biasgen unit (run: ``make size``). Open in
       ibapix:cell:pixel and pixel:spec:m1_sat.
   * - D3
     - The servo's time constant of at least 159 ms is 2e5 frames, so no
       testbench can wait for it, and a 1.6 mV error at G reads as -30 dB of
       crosstalk.
     - high
     - Each clocked testbench runs a secant search for the periodic steady
       state, starts with .ic on G, prints its drift with a failing bound and
       takes the tone run minus the quiet run.
     - a testbench test with a planted 2 mV offset at G, with and without the
       search
     - Open in ibapix:check:steady_state.
   * - D4
     - Extraction renumbers the devices and no port carried I(M1), so m1_on
       could neither be measured nor fail.
     - medium
     - M1's source has its own pin (S1), the M1-M2 net (D1) and D are
       labelled, and the locked rows m1_on and m1_sat hold the figures.
     - the fault overlap_gap on m1_sat, with the clean copy passing both rows
     - Partly built. S1, D1, D, INT and HOLD are labelled ports of the pixel's
       top cell, and LVS matches all 25 of its ports and the integrator's 16
       (run: ``signoff run signoff/pixel.toml``, group lvs). Open in
       ibapix:bench:cft and ibapix:fault:overlap_gap.
   * - D5
     - Settling and crosstalk share one budget of 6.9 tau. At ss_45 the plan
       gave 1003 ns and a residue of -59.8 dB, and more current would cost
       row 1.
     - high
     - tau is set from row 4 at ss_45 with the least bias current, rows 5 and
       1 are checked at ss_45 and ff_45, and slew is removed by a line
       precharge or a current boost.
     - the sizer's printed budget and the settle and xtalk testbenches at six
       corners
     - Partly built. The line is precharged to VSS for 100 ns. The FVF's
       settling is now predicted as the line's rise at Ms's full current and
       ln(1000) tau, which let its current be trimmed to 0.5 µA (5 units, sink
       at L = 4 µm): at ss_45 with the least reference tau = 33.21 ns, the rise
       takes 7.6 ns and t_settle = 367.6 ns; the line's residue of B is under
       -200 dB (run: ``make size``). The settle testbench on the extracted
       sampler reads 444.9 ns to 483.5 ns at six corners and an FVF gain of at
       least 0.9658 (run: ``signoff run signoff/pixel.toml``). The prediction
       at ss_45 now reads 24% short of the testbench, where the small-signal
       overshoot's slew read 2.5 times long, because the overshoot of about
       20 mV comes down at the sink's current. The 150 ns boost is not built. Open in
       pixel:spec:settling (the row names the pixel) and ibapix:bench:xtalk.
   * - D6
     - The PMOS FVF's linear range is 0.46 V to 0.74 V at tt and only 0.58 V to
       0.69 V common to six corners, and a clipped FVF still settles.
     - medium
     - The sizer prints the range per corner and places V_rst within it, the
       settle testbench prints the FVF gain at both ends of the step, and SM
       is a PMOS or a transmission gate.
     - settle.fvf_gain_min of at least 0.95 at six corners
     - Met on the sampler. The sizer prints the FVF's range per corner, 0.1596 V
       wide at ff_45 to 0.3271 V at ss_27, and places the held output inside
       it at every corner (run: ``make size``). Its edges at Vdsat alone left
       the low end at ff_45 where the settle testbench read a gain of 0.9465;
       with kT/q past Vdsat at lo and 2 kT/q at hi, from the FVF study's DC
       sweeps ("ibapixelsizer: FVF choice", section 4), settle.fvf_gain_min is
       at least 0.9699 (ff_45) on the extracted sampler at six corners (run:
       ``signoff run signoff/pixel.toml``). SM is a PMOS. The PMOS FVF is kept
       against the NMOS FVF in an isolbox ("ibapixelsizer: FVF choice",
       section 8). The pixel's own settle run is open in pixel:spec:settling.
   * - D7
     - A 1:1 local mirror puts I(MB) into each pixel twice (3.2 µA, row 1
       fails at tt), and a plain k:1 mirror multiplies the reference's noise
       by k.
     - high
     - A k:1 (k of at least 5) common-centroid mirror with a filtered gate.
       The reference branch, the biasgen's share and the servo count in row 1.
     - the supply testbench with N pixels and the biasgen, and the reference
       term in the noise trace
     - Superseded by R5-1 and R5-2. The pixel's k:1 mirror and gate filter
       are gone, and MB takes the line's VB from a diode array of k_d = 2
       copies of MB, fed by an NMOS mirror of the reference. The diode's and
       its feed's terms at G are 2.8 µVrms and 3.0 µVrms at ss_45 (run:
       ``make size``). Row 1 counts MB (0.55 µA), the FVF (0.17 µA), the line
       (0.27 µA), the servo (0.11 µA) and over N the VB diode (0.275 µA), the
       V_rst buffer (0.49 µA) and the rest of the biasgen (0.50 µA), 2.361 µA
       at ff_45 with the greatest reference, 27% inside row 1. Open in
       ibapix:bench:supply.
   * - D8
     - A trnoise second method of the noise does not repeat and needs 14 ms to
       31 ms of transient.
     - medium
     - A coherent multitone through the clocked pixel gives the sampled
       transfer, and the .noise density folded through it must agree within
       20%.
     - the one-point comparison in the noise testbench
     - Open in ibapix:bench:noise.
   * - D9
     - Rows 3 and 4 are ratios, so a pixel whose gain fell a hundredfold passes
       both.
     - high
     - The locked row gain_model holds the measured gain to the sizer's
       prediction within 0.8 to 1.25, and the ac and noise testbenches use the
       reset's conductance Cint/T_int.
     - gain_model at six corners, the fault ss_past_sb, and ac.gain_1k against
       gain.gain within 5%
     - Open in pixel:spec:gain_model. The sizer predicts
       G = (gm1/g_INT)(1 - exp(-T_int/tau)) with C_INT and g_INT at every
       corner, 68.80 to 73.08 (run: ``make size``), the prediction that
       gain_model will hold.
   * - D10
     - The plan's compute caps summed to 37 minutes on 2 cores before DRC, LVS,
       extraction and five faults.
     - medium
     - Budgets come from measured costs recorded per issue, and each fault
       points at the cheapest row that catches it.
     - the wall time of .ci/run on 2 cores in each issue's closing note
     - Running. Section 3 gives the recorded costs.
   * - R2-1
     - An integrating servo behind the pseudo-resistor gives two slow poles.
       With the 2 nF electrode the corner is 4.1 Hz with 58 dB of peaking, and
       a bench of 1 ms from a searched equilibrium cannot show it.
     - high
     - A proportional error stage with no integrator leaves one slow pole,
       f_low = (1 + G_int A_p)/(2 pi R_ps C_G), printed per corner. The locked
       rows band_low, band_high and band_peak judge the ac testbench.
     - the ac testbench at six corners and the sizer's printed f_low and phase
       margin
     - Partly built. The servo is a proportional five-transistor stage with
       A_p of 24.05 to 27.45 and 4 pseudo-resistor pairs; its input pair and
       load have two and four fingers each, drawn A B B A with dummies. The
       sizer prints f_low of at most 0.685 Hz (ff_45), a phase margin of 90.0
       degrees with one frame of delay, and a residual of at most 0.8899 mV
       with a one-sigma offset of at most 3.61 mV (run: ``make size``). Open in pixel:spec:band_low,
       pixel:spec:band_high, pixel:spec:band_peak, ibapix:bench:ac and
       ibapix:cell:pixel.
   * - R2-2
     - With v_final read at the end of the 1 µs slot, an output with tau =
       300 ns reads 992 ns and passes, although it settles in 2072 ns.
     - high
     - v_final comes from a companion run with SM closed for at least 10 µs and
       30 tau, and t_settle is the last time the slot leaves the 0.1% band.
     - the measurement's RC fixture (tau = 300 ns reads 2072 +- 1 ns and
       fails row 5)
     - Closed for the measurement. ``measure-settle`` reads the slot against a
       line fitted through the companion run's last 2 µs (the held value
       drifts by 2.4 µV/µs to 22.1 µV/µs with leakage into Chold), and its RC
       fixture of tau = 300 ns reads 2072.3 ns, just inside and just past
       1000 ns read on their sides, and a garbled or truncated waveform fails
       (run: ``cargo test --lib measure``). The settle testbench applies it at
       six corners on the extracted sampler; the row itself is open in
       pixel:spec:settling until the pixel exists. Its settle.droop_uv over a
       whole frame, 2.6 mV (ss_27) to 13.5 mV (ff_45), is mostly the FVF's
       floating output after its slot and the follower's gate leakage; the
       held value is read in the slot right after SS opens, where the drift
       above applies.
   * - R3-1
     - Four of the specification's five faults were missing from the plan,
       so nothing would build them.
     - high
     - The five faults head the plan's fault table, each with the row or check
       that must catch it. A survivor stays listed with its figure.
     - each fault's entry in signoff/pixel.toml, added with its part
     - Listed. The seven faults of the plan that are not built are pending
       rows (``ibapix:fault:*``). The faults trace_entry_dropped,
       g_shield_removed and guard_ring_removed are built and caught (run:
       ``signoff run signoff/pixel.toml``, group faults); the last two run the
       layout rule script on the pixel. tables_swapped now stops ``make
       size`` at the V_rst replica before check-sizes runs, and is open in
       pixel:faults:tables_swapped.
   * - R3-2
     - The trnoise check of sampled kT/C noise had been dropped from the plan.
     - medium
     - trnoise is kept as a statistical check in ``make test`` within 15%,
       with an estimate spread below 3%.
     - the trnoise check's test on the static case
     - Open in ibapix:check:trnoise_ktc.
   * - R3-3
     - Only the gain had a prediction row, so the predictions of gm, noise and
       sigma went unchecked and a swapped table would not be seen.
     - high
     - Locked rows gm_model (0.9 to 1.1) and noise_model (0.8 to 1.25),
       check-sizes on every sized device, and the sigma comparison from
       signoff's report (0.67 to 1.5).
     - the fault tables_swapped on check-sizes and the two rows at six corners
     - Partly built. check-sizes holds 26 devices of every cell (the searches'
       devices, the biasgen's diodes and copies, the V_rst buffer, SR's Ron
       point and the pseudo-resistors' off current) to ngspice within 0.95 to
       1.05 (run: ``make check-sizes``, 52 figures). With the operating-point
       look-up reading the other device's table, ``make size`` now stops
       before check-sizes (pixel:faults:tables_swapped). The sizer's noise of
       M1, M2 and MB at G is 0.985 of a direct .noise at 1 kHz and 0.987 in
       the AP band at tt_27 (run: ``cargo test --test second_calc --
       --nocapture``). Open in pixel:spec:gm_model, pixel:spec:noise_model
       and ibapix:check:sigma.
   * - R3-4
     - The next release was not on the pending list.
     - low
     - One pending row for each part of the next release.
     - signoff/pending
     - Listed in ibapix:next:bias_region, ibapix:next:local_biasgen,
       ibapix:next:tree_supply, ibapix:next:mode_switch and ibapix:next:proof.
   * - R4-1
     - M1 of 20/4 µm with MB of 2/20 µm sits at 4.5 µVrms to 4.8 µVrms, and its
       quartered copy at 7.1 µVrms to 7.6 µVrms still meets row 2.
     - medium
     - The sizing objective takes the least area per device with a margin of at
       least 20% at the worst corner. A probe gives M1 of 10/4 µm at 6.3 µVrms
       to 6.8 µVrms and 10.6 µVrms to 11.4 µVrms quartered. The design is
       never weakened to catch a fault.
     - the fault's entry on the noise row
     - Open in ibapix:fault:m1_w_quartered. The sizer searches M1 and the
       mirror's unit for the least footprint with 20% margin and draws M1 at
       35/2 µm (7 fingers). The whole pixel's AP noise is predicted at
       6.884 µVrms to 7.474 µVrms over the six corners, and 9.662 µVrms with
       M1's W quartered, which would fail row 2 (run: ``make size``, keys
       predict.CORNER.noise_ap_uvrms and fault.m1_w_quartered.noise_ap_uvrms).
   * - R4-2
     - A 5:1 mirror of 0.4/20 µm units reads 1.09% and 2.39% when its area is
       cut fourfold, under the 3% of row 3.
     - medium
     - The sizer prints the cut copy's predicted sigma. A survivor is a listed
       miss with its figure.
     - the fault's entry on row 3
     - Open in ibapix:fault:mirror_area_cut. The sizer predicts 2.356% at the
       worst corner for the 5:1 mirror of 1/4 µm units with the biasgen's sink,
       and 4.133% with the unit's area cut fourfold, which would fail row 3
       (run: ``make size``, key fault.mirror_area_cut.spread_pct).
   * - R4-3
     - A netlist-only bypass of the cascode leaves M2 in the layout, and
       crosstalk barely moves. M1's own output resistance halves the gain.
     - high
     - The patch acts on the cell description, so netlist and layout follow,
       and a second entry points at gain_model.
     - the entries cascode_bypassed and cascode_bypassed_gain
     - Open in ibapix:fault:cascode_bypassed and
       ibapix:fault:cascode_bypassed_gain.
   * - R4-4
     - The kit draws W with 4 nm of random error per device. A/sqrt(WL) on
       square pairs predicts 0.49% for a mirror that measures 1.09%.
     - high
     - Fit sigma^2 = A^2/(WL) + (sigma_W/W)^2 + (sigma_L/L)^2 on narrow, short
       and square pairs, against delvto_mm, dw and dl of the kit.
     - the refit's test against the kit file and the sigma comparison at six
       corners
     - Built, with three listed misses. The refit on 14 pair sizes a device
       gives A_VT on wide pairs of 5.34 and 3.02 mV um (kit 5.52 and 3.11,
       inside). The fitted sigma_W and sigma_L of beta miss sqrt(2) dw and
       sqrt(2) dl for three of four values, because the model's current does
       not follow a drawn W or L change as 1/W or 1/L. With the measured
       sensitivities the kit file predicts every narrow and short pair's
       spread inside its interval ("ibapixelsizer: Pelgrom coefficients", section 3). The 5:1 mirror
       of 0.4/20 um units measures 0.927% [0.844, 1.028] in 200 samples, and
       the full form predicts 1.013% where the square-only coefficients
       predicted 0.274% (run: ``cargo test --test pelgrom the_mirror --
       --nocapture``). The finding as filed quoted 1.09% and 0.49%, which this
       run does not reproduce. Open in ibapix:miss:pelgrom_kit_*. The sizer's
       gain spread now holds the k:1 mirror and the biasgen's sink.
   * - R4-5
     - signoff runs a samples row at the typical corners unless the row names
       its corners, so row 3 was judged at two of six.
     - high
     - The locked gain_spread row names all six corners, and the Monte Carlo
       with its fault has 12 minutes on 2 cores.
     - signoff's row 3 at six corners and its recorded cost
     - The lock names the six corners (signoff's lock check passes). The row
       is open in pixel:spec:gain_spread.
   * - L1
     - Found while drawing the pixel, not in a reading: the plan's 900 µm²
       pixel cannot hold its own parts. The guard rings' outlines alone add up
       to 1132.8 µm² in 12 rings at the rules' least ring sizes, and the MB
       gate filter's take 310 µm² of it.
     - high
     - None within the plan. One well per pseudo-resistor chain and rings at
       the rules' least sizes took the height from 79.665 µm to 62.905 µm; the
       common-centroid servo pairs and the three-row mirror (invariant 5) then
       took it to 68.515 µm. A 30 µm × 30 µm pixel needs a change of the
       circuit or of the area its parts may take.
     - the ring outlines printed by the layout rule script and signoff's
       height row
     - Open in pixel:spec:height, with three attempts recorded in
       "ibapixelsizer: pixel layout", section 4 (runs: ``make
       check-layout-rules`` and ``signoff run signoff/pixel.toml``).

   * - R5-1
     - The pixel cannot fit 30 µm × 30 µm with a k:1 mirror, a gate filter
       and a ring per group (finding L1 above).
     - high
     - MR, the gate filter's chain and CF left the pixel. MB's gate takes the
       line's VB, and the pixel holds no devices of its own beyond the
       integrator, the sampler and the servo. The floorplan is now
       two-dimensional and routed over its rows: rings shared by well, MB,
       the FVF's sink and the servo's tail drawn as stacks of unit fingers,
       Metal4 tracks over the rings instead of channels, and the capacitor
       grid over the devices round the pad's VSS plate. Eight attempts took
       the pixel from 2053.1 µm² to 1068.6 µm² (37.645 µm × 28.385 µm, run:
       ``signoff run signoff/pixel.toml``, clean in DRC, LVS and PEX),
       recorded in "ibapixelsizer: pixel layout", section 4, with the part
       table that emit-layout prints. The height is met. The width is set by
       the capacitor grid: 34 slots of units and landings and 9 slots that
       the pad's VSS TopMetal1 plate keeps empty need 43 slots of 4.63 µm,
       where 30 µm holds 36.
     - rows width and height in signoff; the part table of the pixel layout
       document
     - Height met. Width open in pixel:spec:width, out of reach under the
       present capacitor plan; the next review weighs the plan's options.
   * - R5-2
     - A filtered, high-impedance VB divides a kick from D by Cgd over the
       line's capacitance at every frequency.
     - medium
     - VB is the output of a diode array of k_d = 2 copies of MB in the
       biasgen, with no filter. The sizer prints k_d against noise and current
       (table "VB diode: k_d between noise and current") and the diode's and
       its feed's noise terms (4.15 µVrms together at ss_45, run: ``make
       size``). COL's track has a VSS shield track on each side across the
       switch band, tied to the VSS trunk, so VB, V_rst and VCAS meet COL
       only past a grounded wire.
     - the xtalk testbench on the column
     - Open in ibapix:bench:xtalk.
   * - R5-3
     - mirror_area_cut cannot be caught by an MB that keeps row 2.
     - medium
     - MB is sized for row 2 (one finger of 1 µm × 10 µm) and never shrunk for
       the fault. The sizer predicts MB's gain spread against its diode and
       feed at 1.19% and, with MB's and the diode's unit area cut fourfold,
       1.48% (run: ``make size``, table "Faults, predicted effect"), under the
       row's 3%, so the fault is expected to survive.
     - the fault's [[fault]] entry with the gain Monte Carlo
     - Open in ibapix:fault:mirror_area_cut, with the predicted figure.
   * - R5-4
     - A diode-driven V_rst leaves 17% to 53% of the previous sample on Cint.
     - high
     - V_rst is driven by a PMOS flipped voltage follower in the biasgen
       behind a level shift matched to its follower, with VRI decoupled and a
       sink of its own at L = 1 µm. The sizer prints R_out (4.0 kΩ to
       4.6 kΩ), the reset time constant and the residue per corner for a step
       of each sign, and the worst residue is 2.99 × 10⁻⁴ of the step at
       ss_45 against e^(−7.6) = 5.0 × 10⁻⁴ (run: ``make size``, table "V_rst
       buffer and reset residue per corner"). A second simulation of the
       buffer and SR on Cint at ss_45 reads −2.45 × 10⁻⁴ (step up) and
       −1.41 × 10⁻⁴ (step down) against the printed −2.99 × 10⁻⁴ and
       −1.69 × 10⁻⁴, ratios 1.22 and 1.20 inside the factor of 1.5 (run:
       ``cargo test --test vrst -- --nocapture``). Its DC V_rst is 0.6437 V
       against the sizer's 0.6351 V.
     - the sizer's printed residue and its second simulation; xtalk and
       gain_model on the column
     - The residue is met at every judged corner. The column's rows are open
       in pixel:spec:crosstalk and pixel:spec:gain_model.
   * - R5-5
     - MB and its diode share VB and VDD but lie a line apart, and a gradient
       along the line is not in the kit's random mismatch.
     - medium
     - The biasgen's VBN, VBP and VBF mirrors are common-centroid arrays with
       dummies, and MB is drawn with a dummy at each end. The sizer prints the
       distance to the farthest pixel (120 µm at N = 4) and MB's current error
       per 1 mV of threshold difference, 0.56%/mV to 0.59%/mV (run: ``make
       size``, table "MB against the VB diode a line away").
     - the printed figure; the next release's local bias generator
     - The figure is printed. The distance is open in ibapix:next:local_biasgen.
   * - L2
     - A planted fault whose patch no longer applies to the reformatted
       source tests nothing. The rustfmt pass of the circuit-after-review
       issue left tables_swapped failing without fuzz and trace_entry_dropped
       applying only with fuzz.
     - medium
     - Both patches were regenerated on the present source, and a test
       applies every [[fault]] patch of signoff/pixel.toml with no fuzz and
       checks its first words.
     - ``cargo test --test fault_patches``
     - Closed. tables_swapped still stops ``make size`` before check-sizes
       and stays open in pixel:faults:tables_swapped.
   * - L3
     - The plan draws a switch as an NMOS alone where the Ron table leaves
       margin at ss_45, but the sizer cannot judge every switch.
     - low
     - The sizer judges an NMOS alone over each switch's node range against
       the switch's bound with 20% margin, at most twice the gate's fingers,
       and prints the choice (table "Switches: NMOS alone or transmission
       gate", run: ``make size``). SA and SB have no Ron bound, SR misses its
       bound at 4 fingers (140.5 kΩ at ss_27 against 24.25 kΩ), and SS
       misses its bound at 2 fingers (280.9 kΩ against 273.6 kΩ) on a read
       that the narrow tables' VSB of 0.6 V clamps low, so all four stay
       gates.
     - ``cargo test --test switches`` (one switch just inside and one just
       past its bound at ss_45)
     - Open in ibapix:miss:switch_ss_vsb and ibapix:miss:switch_sa_sb_bound.
   * - L4
     - The biasgen within its budget routes its tracks on Metal4 over the
       mirror rows, and a track stops at its net's last stub, so the fingers
       of one mirror do not all see the same wiring over them.
     - low
     - None yet. The mismatch this adds is not simulated, and the extracted
       wiring rose from 420.6 fF to 508.1 fF (run: ``signoff run
       signoff/pixel.toml --only drc,lvs,pex``, figure of the biasgen's
       extraction).
     - the gain Monte Carlo on the column, which includes the extracted
       biasgen
     - Open in pixel:spec:gain_spread.
   * - L5
     - The sizer's row-6 check passes a capacitor plan that no layout can
       hold: it weighs the units' area (519.7 µm², 57.75% of the pitch
       squared), while the grid needs slots for the units, two landings, the
       pad's VSS TopMetal1 plate and Chold's separation.
     - high
     - None yet. The pixel layout document gives the count: 43 slots of
       4.63 µm at the least, 47 drawn, where 30 µm holds 36.
     - a check of the sizer that counts slots against the pitch
     - Open in ibapix:miss:mim_grid_check.
   * - L6
     - The servo's back-to-back chain could not carry M1's gate current; G
       left its balance at ss_27 and ff_45.
     - high
     - Pairs conduct towards G; V(D1) lowered.
     - servo testbench, servo.reach_mv
     - Closed; the held offset stays in ibapix:miss:servo_gate_current.
   * - L7
     - HOLD's track lay beside SO's: 5.0 fF made the held output alternate
       frame to frame at the servo's rest.
     - high
     - HOLD on the servo band's top lane; 0.33 fF.
     - frames testbench, frames.spread_pct
     - Closed.
   * - L8
     - Row 3's pending row and the sizer document said the line's gain
       spreads past row 3; no run of the present pixel shows it.
     - low
     - Claim withdrawn in both.
     - the gain Monte Carlo
     - Closed; row 3 stays open.

2. Cases of the second reading
==============================

Findings R2-1 and R2-2 were filed as cases from a reading of the plan, with no
simulation. Each was run as the shortest linear ngspice deck that shows it,
and both held. The decks and their hand calculations are in studies/review2.
The figures below come from those decks (run: ``ngspice -b DECK`` in that
folder, ngspice-45).

.. list-table:: Study figures of the two cases
   :header-rows: 1
   :widths: 10 45 45

   * - case
     - figure
     - value
   * - R2-1
     - corner of the integrating servo with 1 pF at G (Ti = 0.4 ms)
     - f0 = 184.9 Hz, damping 0.0043, -3 dB edge at 119 Hz
   * - R2-1
     - the same servo with the spec's 2 nF electrode
     - f0 = 4.13 Hz, edge at 2.66 Hz, 58 dB of peaking
   * - R2-1
     - proportional stage, A_p = 10, with the electrode
     - edge at 0.43 Hz, phase margin 90.1 degrees with 4 µs of frame delay
   * - R2-1
     - largest A_p for an edge below 1 Hz
     - 23.3
   * - R2-2
     - tau = 300 ns, v_final read at 1 µs
     - 992.0 ns (passes row 5 wrongly)
   * - R2-2
     - tau = 300 ns, v_final read at 12 µs
     - 2072.3 ns (fails row 5)

The case R2-1 as filed took all of G's capacitance as 1 pF. With that value
the proposed fix cannot meet 1 Hz, because 1/(2 pi x 0.1 s) is already 1.59 Hz
at zero loop gain. The fix works because the electrode's series capacitance is
also on G. A proportional loop leaves a residual output error of
54 dV_G/(1 + 54 A_p), which is 11 mV for the 110 mV spread of V_G over corners
at A_p = 10, so the sizer must carry it in the headroom inequality.

3. Recorded costs
=================

The wall times below were measured on clean clones with an empty HOME, with
crate downloads and builds included.

.. list-table:: Cost of CI
   :header-rows: 1
   :widths: 50 20 30

   * - run
     - cores
     - wall time
   * - ``.ci/run``, integrator issue (taskset -c 0,1)
     - 2
     - 116 s
   * - ``.ci/run``, integrator issue
     - 8
     - 77 s
   * - ``.ci/run``, plan-changes issue (taskset -c 0,1)
     - 2
     - 135 s
   * - ``.ci/run``, device-data issue (taskset -c 0,1)
     - 2
     - 149 s
   * - ``.ci/run``, sizer issue (taskset -c 0,1)
     - 2
     - 241 s
   * - ``.ci/run``, sizer issue
     - 8
     - 164 s
   * - ``signoff run signoff/pixel.toml``, groups drc, lvs, pex and faults
     - 8
     - DRC 5 s to 9 s, LVS 1 s, extraction 1 s, the two faults 20 s to 30 s
   * - ``signoff run signoff/pixel.toml`` in ``.ci/run``, sizer issue (taskset -c 0,1)
     - 2
     - DRC 9 s, LVS 1 s, extraction 1 s, the two faults 38 s
   * - ``.ci/run``, sampler issue (taskset -c 0,1)
     - 2
     - 333 s
   * - ``signoff run signoff/pixel.toml`` in ``.ci/run``, sampler issue (taskset -c 0,1), integrator and sampler
     - 2
     - DRC 21 s, LVS 1 s, extraction 1 s, the two faults 37 s, the settle testbench at six corners in the spec group
   * - ``.ci/run``, pixel-layout issue (taskset -c 0,1)
     - 2
     - 466 s
   * - ``signoff run signoff/pixel.toml`` in ``.ci/run``, pixel-layout issue (taskset -c 0,1), four cells
     - 2
     - DRC 26 s, LVS 10 s, extraction 10 s, spec group 56 s, the four faults 103 s
   * - ``.ci/run``, pixel-layout issue, second session (taskset -c 0,1)
     - 2
     - 546 s
   * - ``signoff run signoff/pixel.toml`` in ``.ci/run``, pixel-layout issue, second session (taskset -c 0,1), four cells
     - 2
     - DRC 31 s, LVS 26 s, extraction 26 s, spec group 66 s, the four faults 126 s
   * - ``.ci/run``, circuit-after-review issue
     - 8
     - 786 s
   * - ``.ci/run``, circuit-after-review issue (taskset -c 0,1)
     - 2
     - 942 s
   * - ``signoff run signoff/pixel.toml`` in ``.ci/run``, circuit-after-review issue (taskset -c 0,1), four cells
     - 2
     - DRC 57 s, LVS 51 s, extraction 51 s, spec group 117 s, the four faults 149 s
   * - ``.ci/run``, pixel-floorplan issue (taskset -c 6,7, beside a layout run on other cores)
     - 2
     - 1348 s
   * - ``signoff run signoff/pixel.toml`` in ``.ci/run``, pixel-floorplan issue (taskset -c 6,7), four cells
     - 2
     - DRC 64 s, LVS 56 s, extraction 56 s, spec group 131 s, the four faults 274 s
   * - ``signoff run signoff/pixel.toml``, pixel-floorplan issue, four cells
     - 8
     - DRC 20 s, LVS 2 s, extraction 2 s, the four faults 166 s, 211 s in all
   * - ``.ci/run``, pixel-floorplan issue, after the routing over the rows
     - 8
     - 966 s
   * - ``signoff run signoff/pixel.toml`` in ``.ci/run``, pixel-floorplan issue, after the routing over the rows, four cells
     - 8
     - DRC 16 s, LVS 2 s, extraction 2 s, spec group 41 s, the four faults 159 s
