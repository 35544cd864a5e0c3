# ibapixelsizer: review table

One row for each finding of "ibapixelsizer: design review" (D1-D10), with the test or
run that must show it closed and its state today; then the cases of the second review
of the plan. "Built" names what exists in this repository; a finding is closed only
when its run passes.

## Design review, D1-D10

| id | finding | shown closed by | state today |
|----|---------|-----------------|-------------|
| D1 | Reset and sampling phases broken | cft bench: reset residue < 0.1% and sample taken before reset; fault ss_past_sb fails gain_model | partly built: SR (INT -> VRST) and SB (D -> VRST) exist as transmission gates in the integrator, with separate phase pins PHA/PHAN, PHB/PHBN, PHR/PHRN; the sizer prints Ron(SR) <= T_reset/(ln(1000)*Cint) = 31.0 kohm (run: `ibapixelsizer size` on the default spec). Open: SS, the timing table, the cft bench and the fault (pending: ibapix:bench:cft, ibapix:fault:ss_past_sb) |
| D2 | Servo pins the output at V_GS(M1) | sizer's headroom table at 6 corners; cft.vds_min_mv >= 100 mV at every corner on the extracted pixel | open: the servo, the headroom table and the cft bench are not built (pending: ibapix:cell:pixel, pixel:spec:m1_sat) |
| D3 | Benches cannot reach the servo's operating point | a bench test with a planted 2 mV G offset: the search removes it and the drift figure is under its bound; without the search it fails | open (pending: ibapix:check:steady_state) |
| D4 | m1_on cannot be measured or fail | fault overlap_gap fails m1_sat; a clean copy passes m1_on and m1_sat | partly built: M1's source is its own port S1 and the M1-M2 net is the port D1, both labelled in the integrator's top cell with G, D and INT; LVS matches all 16 ports (run: `signoff run signoff/pixel.toml`, lvs). Open: the cft bench and the fault (pending: ibapix:bench:cft, ibapix:fault:overlap_gap) |
| D5 | Settling and crosstalk share one 6.9 tau | sizer's printed budget at ss_45/ff_45; settle and xtalk benches at 6 corners | open (pending: ibapix:bench:settle, ibapix:bench:xtalk) |
| D6 | PMOS FVF range narrow and moving | settle.fvf_gain_min >= 0.95 at 6 corners | open (pending: ibapix:cell:sampler, ibapix:view:fvf_choice) |
| D7 | Bias share left out the reference branch | supply bench with N pixels + biasgen; noise trace lists the reference term | open (pending: ibapix:cell:biasgen, ibapix:bench:supply) |
| D8 | Second noise method not repeatable, too long | one-point multitone comparison in the noise bench's post script | open (pending: ibapix:bench:noise) |
| D9 | Gain can be lost without any row failing | gain_model at 6 corners; fault ss_past_sb fails it; ac.gain_1k vs gain.gain within 5% | open; the sizer prints the integrator gain G_int = gm1*T_int/Cint = 76.0 (M1 sized by table look-up) (run: `ibapixelsizer size`), the prediction gain_model will hold the pixel to (pending: pixel:spec:gain_model) |
| D10 | Compute budget over-committed | .ci/run wall time on 2 cores recorded in each issue's closing note | running: .ci/run on a clean clone with an empty HOME took 116 s on 2 cores (taskset -c 0,1) and 77 s on 8, 2026-12-19, crate downloads and builds included; in `signoff run`, DRC 7-9 s, LVS 1 s, extraction 1 s, the trace fault 12 s; no bench runs yet |

## Second review of the plan (cases found by reading; decks in studies/review2)

Each case was run as the shortest simulation that shows it: linear ngspice decks of
ideal elements, in studies/review2 (its README gives every figure beside its hand
calculation).

| case | what held | figures (run: the deck named) | resolution |
|------|-----------|-------------------------------|------------|
| 1. The G servo has two slow poles | Held. An integrating servo behind the pseudo-resistor gives the high-pass denominator s^2*R*Ct*Ti + s*Ti + G_int, where Ct is all of G's capacitance (the electrode's series capacitance included). It rings or cuts into the LFP band for any Ti a pixel can hold; a bench of <= 1 ms from a searched equilibrium cannot show it. The reviewer's 1 pF reading of Ct leaves out the electrode, and with it the proposed fix could not reach 1 Hz; with the electrode it can. | reviewer's reading (1 pF, Ti 0.4 ms): f0 184.9 Hz, damping 0.0043, -3 dB edge 119 Hz (case1a_servo_integrator.sp); with the spec's 2 nF electrode: f0 4.13 Hz, edge 2.66 Hz, 58 dB peaking; proportional stage A_p = 10: edge 0.43 Hz, phase margin 90.1 deg with a 4 us frame delay, A_p <= 23.3 for an edge below 1 Hz (case1b_servo_proportional.sp) | not built yet: the rule is in the pixel's pending row (ibapix:cell:pixel): a proportional error stage with no integrator, f_low = (1 + G_int*A_p)/(2*pi*R_ps*Ct) printed at every corner, the residual output error in the headroom table, and f_low and phase margin as pass/fail checks of the ac bench |
| 2. The settling row cannot fail if v_final is read at the end of the slot | Held. Measured against v(1 us), a tau = 300 ns output reads 992 ns and passes; its true 0.1% settling time is 2072 ns. A tau = 2 us output still reads 998.7 ns. | 991.998 ns vs 2072.33 ns (hand: 992.0 and 2072.3 ns); 3.57% from final at 1 us (case2_settle_endofslot.sp) | not built yet: the rule is in the settle bench's pending row (ibapix:bench:settle): v_final from a companion run with SM closed >= 10 us and >= 30 tau; the bench's own test is an RC fixture with tau = 300 ns that must read 2072 +- 1 ns and fail |
