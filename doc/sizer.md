# ibapixelsizer: pixel sizer

## 1. Design
The sizer sizes every device of the pixel (integrator, sampler, servo, the
local k:1 mirror and MB's gate filter) and of the line's bias generator from
the tool's own gm/ID and noise tables and its Pelgrom fit. Every MOS is drawn
in fingers of a characterised width, because the kit's current per width moves
with the finger width: 5 µm (the wide table), 1 µm (the narrow table) or
0.15 µm (the minimum-width table, for the pseudo-resistors). The tables' own
widths then hold every look-up, and check-sizes meets ngspice at every printed
bias.

The table below lists how each device is sized.

| cell | device | sized by |
|------|--------|----------|
| integrator | M1 (NMOS) | least-footprint search with the mirror unit: L of 1 to 10 µm, 1 to 8 fingers of 5 µm, rows 2 and 3 with 20% margin at every judged corner, gm/ID at least sizing.gm_id_m1_min_per_v |
| integrator | M2 | fingers for sizing.gm_id_m2_per_v at the least L whose gm/gds is at least 20 at every judged corner |
| integrator | MB | k mirror units of the search |
| integrator | SA, SB | one finger each, because they carry the integration current only |
| integrator | SR | least fingers with Ron at most T_reset / (ln(1000) C_INT) / 1.2 |
| integrator | Cint | the whole number of unit cap_cmims (a quarter of Chold, 4.03 µm square) nearest integrator.cint_pf, 28 units |
| sampler | SS | least fingers with Ron at most t_track / (ln(1000) C_series) / 1.2 |
| sampler | Chold | four unit cap_cmims of sampler.chold_pf, so that Cint and Chold share one unit and their ratio is matched |
| sampler | MF, MS | fingers for the spec's gm/ID of the follower and the shunt |
| sampler | MK | fingers of the biasgen's VBF diode and their L, the least footprint whose settling meets rows 4 and 5 with margin at every judged corner with the least reference current |
| sampler | SM | least fingers with Ron C_L at most a tenth of the settling budget's tau |
| servo | MP1, MP2, MN1, MN2, RA/RB pairs | least-footprint search on the residual and three sigma of offset under servo.residual_max_mv / 1.2 and f_low under limits.band_low_hz / 1.2; the input pair and the load in two or four fingers each, to be drawn A B B A |
| pixel | MR | one mirror unit |
| pixel | FA/FB pairs, CF | least-footprint filter with its corner under limits.band_low_hz / 1.2 |
| biasgen | NMOS unit (MNIB, MNREF) | least footprint whose sigma(I)/I is under half of row 3's budget |
| biasgen | M2R, MD | M2's copy, and the diode nearest sizing.m1_vds_v at I(M1) |
| biasgen | MRV, MNR | the V_rst diode's L and the least current whose least headroom margin at all ten table corners is within a tenth of the greatest |
| biasgen | MPRE | least fingers whose Ron C_L erases the line within t_precharge to 1.1 times the crosstalk limit in dB |

Every size is a trace entry with its equation or look-up and its inputs, and
check-trace holds every cell's netlist to the trace.

## 2. Circuit choices
M1 is an NMOS. At the drawn M1, the NMOS is the quieter type at every judged
corner, and the integrator is drawn for it. The sizer prints both types' noise
and gate voltage (table "M1's type").

The gain is G = (gm1/g_INT)(1 − e^(−T_int/τ)) with τ = C_INT/g_INT. C_INT is the
MIM's capacitance plus integrator.c_int_wiring_ff, and g_INT is MB's output
conductance plus the cascode's, gds1 gds2/gm2.

The servo is a five-transistor stage with a PMOS input pair on HOLD and VRST and
an NMOS mirror load, driving G through back-to-back PMOS pairs at VGS = 0. The
load's VGS at half the tail current sits near M1's VGS, so the residual
(VGS(M1) − VGS(MN1))/A_p stays small at every corner. The stage's input offset
reaches the held output undivided, so three sigma of it enter the headroom
inequality.

Each pseudo-resistor chain, the servo's from SO to G and the filter's from IB to
VB, sits in one NWell on the net where it starts. A chain carries no DC
current, so every node sits at its start's DC level and each device works at
VGS = 0 and VSB = 0, where the minimum-width table gives I0 and R_ps. One well
per chain costs a pair about 16.4 µm² of drawn area, close to the 16.8 µm² of
its footprint in the searches ("ibapixelsizer: pixel layout", section 4).

The line is precharged to VSS for t_precharge at the start of every slot, and
the 150 ns boost is not built. The precharge erases B's charge, so row 4 does
not rest on the FVF's settling, and the PMOS FVF always pulls the line up
through its shunt device.

The FVF's settling is predicted from its two-node loop into the line: the
output and Ms's gate X, whose capacitance is Ms's gate and Mf's and MG's drains
from the tables. MG, with its gate at VDD and its source near V(X), cascodes the
sink. The loop rings, and an overshoot of the step from VSS can only come down
at the sink's current, so the settling time is that slew plus ln(1000) tau. The
sink's current is read where the mirror puts it: the VBF diode sets VGS at its
own VDS, and the sink's fingers carry that VGS's density at their VDS, which
is about 43% above the nominal ratio at L = 1 µm.

V_rst comes from one PMOS diode in the biasgen. The window that V_rst must stay
in moves with the PMOS threshold (the FVF's range and the servo's input range),
and one PMOS VSG follows it. A replica of both FVF devices in series was tried
first; it moves twice as far as the window and misses at ss_27 and ff_45.

The FVF's range, where its gain stays at 0.95, is taken from
lo = VDD − VSG(Ms) − VSG(Mf) + Vdsat(Mf) + kT/q to hi = VDD − 2 kT/q − VSG(Mf).
DC sweeps of the drawn FVF ("ibapixelsizer: FVF choice", section 4) place the
gain of 0.95 13 mV to 26 mV past Mf's Vdsat and 1.3 to 1.4 kT/q below
VDD − VSG(Mf), so both edges lie inside the simulated range. An edge at Vdsat
alone left the held output's low end at ff_45 where the settle testbench read
a gain of 0.9465. The settle testbench's gain at both step ends is the judge of
this range.

## 3. Output
`ibapixelsizer size` prints the trace and then these tables, each once: the
timing table, M1's type, the switches' Ron per corner, the headroom at all ten
table corners with V_rst, the FVF's range per corner, the servo per corner, MB's
gate filter, the current budget of row 1 (with ss_45 at the least and ff_45 at
the greatest reference current), settling and crosstalk, the noise budget with
each term, the gain and gain spread per corner, the MIM area against the pitch,
the faults' predicted effects (for information only) and every row's margin at
its worst corner. `emit-netlists` writes cells/integrator.spice,
sampler.spice, servo.spice, pixel.spice (the top with its hierarchy) and
biasgen.spice, and benches/phases.sp (the phase sources of the timing table).

A spec that cannot be met fails before any view is written, with an error that
names the row and the spec key, in these cases: Cint's and Chold's MIMs over
the pitch squared (row 6), no M1 and mirror unit that meet rows 2 and 3,
predicted current over row 1 at ff_45 with the greatest reference current,
predicted noise over row 2, and a headroom window narrower than the swing and
the servo's offset at any corner (no V_rst meets it).

## 4. Figures
The table below gives the predicted rows at their worst corners (run: `make
size` on the embedded spec with the committed tables and Pelgrom fit, at this
sizer's landing).

| row | predicted | worst corner | limit | margin |
|-----|-----------|--------------|-------|--------|
| 1 supply current | 2.028 µA | ff_45, greatest reference | 3 µA | 48% |
| 2 noise, AP band | 7.474 µVrms | ss_45 | 9 µVrms | 20% |
| 3 gain spread | 2.356% | ff_27 | 3% | 27% |
| 5 settling | 718.4 ns | ss_45, least reference | 1000 ns | 39% |
| band_low | 0.685 Hz | ff_45 | 1 Hz | 46% |
| m1_sat | 0.2664 V | ff_45 | 0.1 V | 166% |
| LFP noise (stretch) | 10.15 µVrms | ss_45 | 12 µVrms | 18% |

Row 4's line residue is under −200 dB after the precharge, so the row rests on
the other coupling paths, which only the xtalk testbench measures. MB's
current noise is the largest noise term (5.8 µVrms to 6.2 µVrms of the AP total
at G), ahead of M1 (3.5 µVrms to 3.8 µVrms). The pixel's devices take
550.6 µm² of footprint, 61% of the pitch squared, before rings, dummies and
routing.

The sizer's figures that signoff does not re-simulate are held at one point
against a second simulation at tt_27 (run: `cargo test --test second_calc --
--nocapture`), as listed below.

| figure | sizer | second simulation | ratio |
|--------|-------|-------------------|-------|
| M1, M2 and MB at G, 1 kHz | 111.95 nV/√Hz | 115.39 nV/√Hz (.noise of the three alone) | 0.970 |
| M1, M2 and MB at G, 300 Hz to 7.5 kHz | 6.804 µVrms | 6.987 µVrms | 0.974 |
| f_low of the servo loop | 0.02132 Hz | 0.02132 Hz (linear AC loop) | 1.000 |
| FVF's sink current | 1.435 µA | 1.475 µA (drawn mirror) | 0.973 |
| FVF's tau into 1 pF | 13.20 ns | 9.21 ns (5 mV step, transient) | 1.434 |
| timing table edges | every edge | PULSE crossings of benches/phases.sp | within 0.1 ns |

The settle testbench runs on the extracted sampler at the six judged corners
(run: `signoff run signoff/pixel.toml`). It reads 272 ns to 288 ns of settling,
where the sizer predicts 532.1 ns to 718.4 ns, because its small-signal overshoot
on the full step from VSS is pessimistic. The FVF's gain at both ends of the
held range is at least 0.9699 (ff_45).

## 5. Limits of the predictions
- The band noise integrates S = S_w + K/f fitted through the densities at 10 Hz
  and 1 kHz, both mostly flicker, so the white floor is poorly set.
- The FVF's tau reads 43% long against the transient, and its overshoot on a
  full step from VSS is the small-signal fraction, which makes the predicted
  settling about 2.5 times the settle testbench's and the FVF's current larger
  than the rows need. The kT/C of Chold is taken as kT/Chold.
- The current budget scales every bias with the chip's reference and leaves
  out the systematic errors of the mirrors other than the FVF's sink.
- V_rst's output resistance and the kick of a pixel's reset on it are not
  predicted.
- Row 4 is predicted for the line's residue only.
