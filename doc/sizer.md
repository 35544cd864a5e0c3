# ibapixelsizer: pixel sizer

## 1. Design
The sizer sizes every device of the pixel (integrator, sampler and servo) and
of the line's bias generator from the tool's own gm/ID and noise tables, its
Pelgrom fit and a fixture of the pseudo-resistor's junctions. Every MOS is
drawn in fingers of a characterised width, because the kit's current per width
moves with the finger width: 5 µm (the wide table), 1 µm (the narrow table) or
0.15 µm (the minimum-width table, for the pseudo-resistors and the V_rst
buffer's shunt). The tables' own widths then hold every look-up, and
check-sizes meets ngspice at every printed bias.

The table below lists how each device is sized.

| cell | device | sized by |
|------|--------|----------|
| integrator | M1 (NMOS) | least-footprint search with MB: L of 1 to 10 µm, 1 to 8 fingers of 5 µm, rows 2 and 3 with 20% margin at every judged corner, gm/ID at least sizing.gm_id_m1_min_per_v |
| integrator | MB (PMOS, gate on the line's VB) | the same search: 1 to 12 narrow fingers at 2, 4 or 10 µm, for each k_d of the VB diode |
| integrator | M2 | fingers for sizing.gm_id_m2_per_v at the least L whose gm/gds is at least 20 at every judged corner |
| integrator | SA, SB | one finger each, because they carry the integration current only |
| integrator | SR | the V_rst buffer's search, from the least fingers with Ron at most T_reset / (ln(1000) C_INT) / 1.2 |
| integrator | Cint | the whole number of unit cap_cmims (a quarter of Chold, 4.03 µm square) nearest integrator.cint_pf, 28 units |
| sampler | SS | least fingers with Ron at most t_track / (ln(1000) C_series) / 1.2 |
| sampler | Chold | four unit cap_cmims of sampler.chold_pf, so that Cint and Chold share one unit and their ratio is matched |
| sampler | MF, MS | fingers for the spec's gm/ID of the follower and the shunt |
| sampler | MK | fingers of the biasgen's VBF diode and their L: the least current at its greatest corner whose settling meets rows 4 and 5 with margin and whose range fits the headroom window at every corner |
| sampler | SM | least fingers with Ron C_L at most a tenth of the settling budget's tau |
| servo | MP1, MP2, MN1, MN2, RA/RB pairs | the least drawn area over the count of pairs, with the residual and three sigma of offset under servo.residual_max_mv / 1.2 and f_low at most 0.8 limits.band_low_hz; the input pair and the load in two or four fingers each, drawn A B B A |
| biasgen | NMOS unit (MNREF, MNB, MNP) | least footprint whose VB diode feed at k_d = 2 keeps its sigma(I)/I against the reference diode under half of row 3's budget |
| biasgen | MBD | k_d copies of MB, the VB diode |
| biasgen | PMOS unit (MPB, MPC, MPF, MPR, the servo's tail) | two narrow fingers at 4 µm, so that every device of the VBP mirror shares its centroid |
| biasgen | M2R, MD | the VCAS stack at one unit whose V(D1) strays least from sizing.m1_vds_v over the judged corners |
| biasgen | MRV, MLS, MNR | the V_rst diode's L and the least current whose least headroom margin at all ten table corners is within a tenth of the greatest, and the level shift, one narrow finger per unit |
| biasgen | MVF, MVS, MVK, MNRB, CRI | the V_rst buffer's search (section 2) |
| biasgen | MPRE | least fingers whose Ron C_L erases the line within t_precharge to 1.1 times the crosstalk limit in dB |

Every size is a trace entry with its equation or look-up and its inputs, and
check-trace holds every cell's netlist to the trace.

## 2. Circuit choices
M1 is an NMOS. At the drawn M1, the NMOS is the quieter type at every judged
corner, and the integrator is drawn for it. The sizer prints both types' noise
and gate voltage (table "M1's type").

The gain is G = (gm1/g_INT)(1 − e^(−T_int/τ)) with τ = C_INT/g_INT. C_INT is the
MIM's capacitance plus integrator.c_int_wiring_ff, and g_INT is MB's output
conductance plus the cascode's, gds1 gds2/gm2. The MIM is taken at each
corner's factor from the kit's cornerCAP.lib: 0.9 of the typical (cap_bcs) at
the fast corners, 1.1 (cap_wcs) at the slow ones, so that C_INT is 676.2 fF,
746.2 fF and 816.2 fF. The gain, the kT/C terms and the reset's time constant
all use it.

MB's gate takes the line's VB, which is the output of a diode array of k_d
copies of MB in the biasgen, fed by an NMOS mirror of the chip's reference. The
diode adds 1/k_d of MB's noise power at G, and its feed's noise current reaches
MB divided by k_d. For each k_d from 2 to 6 the search finds the least-area M1
and MB, and the least k_d whose area is within 20% of the least is taken,
because every step of k_d costs I(MB)/N of row 1 while the area it saves is
M1's alone. MB and its diode lie a line apart and cannot be common-centroid, so
the sizer prints the distance and MB's current error per 1 mV of threshold
difference.

The servo is a five-transistor stage with a PMOS input pair on HOLD and VRST and
an NMOS mirror load, driving G through a chain of PMOS pairs. In each pair the
two devices meet at their sources, and both gates sit on the pair's end towards
G. Current towards G turns both devices on, so the chain can carry M1's gate
current into G at every corner; current away from G passes only one device's
off current. At zero bias each device conducts as one at VGS = 0. The load's
VGS at half the tail current sits near M1's VGS, so the residual
(VGS(M1) − VGS(MN1))/A_p stays small at every corner. The stage's input offset
reaches the held output undivided, so three sigma of it enter the headroom
inequality. The chain sits in one NWell on SO, where it starts. R_ps is the
ladder of the pairs' series resistance with every drain's junction to the well
as a shunt, from a committed fixture that ngspice reads of one pair at each
table corner (gmin 1e-16). At 45 °C the junctions carry 50 fS to 60 fS, which
takes R_ps at ss_45 from 21881 GΩ (series only) to 6988 GΩ. The count of pairs
and A_p are traded for the least drawn area, a pair at 16.03 µm² of the
chain's well ("ibapixelsizer: pixel layout", section 2).

M1's thin oxide tunnels at G's balance, and the sense of that current follows
V(D1): with the drain high above G, its overlap draws current out of the gate
at the fast corners, which the chain passes only through its off current, with
SO no lower than VSS. The spec key sizing.m1_vds_v is therefore 0.2 V, which
puts V(D1) at 0.142 V to 0.253 V over the judged corners (`make size`) and the
current into the gate at every judged corner, the sense in which the chain
conducts. The sizer does not model this current. The servo testbench measures
its effect on the extracted pixel: G's resting level with SO at either rail
lies at least 19.4 mV from G's balance (servo.reach_mv at ff_45, `signoff
run`), and the held output rests +0.45 mV (ff_45) to +17.4 mV (ss_27) above
V_rst, where the sizer's residual is −0.27 mV to −0.78 mV. That offset, the
chain's drop over A_p, is a listed miss.

The line is precharged to VSS for t_precharge at the start of every slot, and
the 150 ns boost is not built. The precharge erases B's charge, so row 4 does
not rest on the FVF's settling, and the PMOS FVF always pulls the line up
through its shunt device.

The FVF's settling is predicted as the line's rise from VSS at Ms's full
current (VSG = VDD, while Mf is off and the sink holds X low) and then
ln(1000) times the two-node loop's slowest time constant into the line. The
loop's small-signal overshoot (about half the step) is printed only, because
the settle testbench reads about 1% of overshoot on the full step. The FVF's
current is the least at its greatest corner that settles and whose range fits
the rest of the headroom window with 20% margin, which puts the sink at L =
4 µm with little drain-induced excess.

V_rst comes from one PMOS diode in the biasgen, buffered by a PMOS flipped
voltage follower. The window that V_rst must stay in moves with the PMOS
threshold (the FVF's range and the servo's input range), and one PMOS VSG
follows it. A level shift MLS under the diode, at the follower's current
density, lets the buffer's output sit where the diode puts it. The reset must
leave less than e^(−7.6) of the previous sample on Cint for a step of either
sign. The sizer predicts the residue from a transient of INT, SR, VRST, the
buffer's internal node and the replica's nodes, integrated with the tables'
currents and capacitances, and requires it under the limit from T_reset / 1.2
on, with one sign. The buffer's sink has a diode of its own at L = 1 µm (VBR),
and VRI carries a MOS capacitor that holds it against the follower's gate
charge. The follower sinks at most its bias current when INT was above V_rst,
so the residue differs with the sign of the step.

The FVF's range, where its gain stays at 0.95, is taken from
lo = VDD − VSG(Ms) − VSG(Mf) + Vdsat(Mf) + kT/q to hi = VDD − 2 kT/q − VSG(Mf).
DC sweeps of the drawn FVF ("ibapixelsizer: FVF choice", section 4) place the
gain of 0.95 13 mV to 26 mV past Mf's Vdsat and 1.3 to 1.4 kT/q below
VDD − VSG(Mf), so both edges lie inside the simulated range. The settle
testbench's gain at both step ends is the judge of this range.

The integrator's and the sampler's switches are drawn as an NMOS alone where
the NMOS meets the switch's Ron bound with 20% margin at every judged corner,
read at the worst point of the switch's node range, with at most twice the
fingers of the gate. Otherwise they are transmission gates, and the printed
table gives the reason. A switch without a Ron bound (SA and SB) keeps its gate,
and so does a switch whose node rises above the tables' greatest VSB. With the
committed tables all four switches stay gates. A switch drawn alone removes its
PMOS and, where it drove nothing else, its complementary clock from the cell's
and the pixel's ports.

## 3. Output
`ibapixelsizer size` prints the trace and then these tables, each once: the VB
diode's k_d against noise and current, MB against its diode a line away, the
servo's trade of pairs against A_p, the timing table, M1's type, the switches'
Ron per corner, the choice of each switch between an NMOS alone and a
transmission gate, the headroom at all ten table corners with V_rst and VRI, the
FVF's range per corner, the servo per corner, the V_rst buffer and the reset
residue per corner, the current budget of row 1 (with ss_45 at the least and
ff_45 at the greatest reference current), settling and crosstalk, the noise
budget with each term, the gain and gain spread per corner, the MIM area
against the pitch, the faults' predicted effects (for information only) and
every row's margin at its worst corner. `emit-netlists` writes
cells/integrator.spice, sampler.spice, servo.spice, pixel.spice (the top with
its hierarchy) and biasgen.spice, and benches/phases.sp and settle.sp.

A spec that cannot be met fails before any view is written, with an error that
names the row and the spec key, in these cases: Cint's and Chold's MIMs over
the pitch squared (row 6), no M1 and MB that meet rows 2 and 3, predicted
current over row 1 at ff_45 with the greatest reference current, predicted
noise over row 2, a headroom window narrower than the swing and the servo's
offset at any corner (no V_rst meets it), and a reset residue over e^(−7.6)
(timing.t_reset_ns, integrator.cint_pf, bias.vrst_line_ff).

## 4. Figures
The table below gives the predicted rows at their worst corners (run: `make
size` on the embedded spec with the committed tables, Pelgrom fit and
pseudo-resistor fixture, at this sizer's landing).

| row | predicted | worst corner | limit | margin |
|-----|-----------|--------------|-------|--------|
| 1 supply current | 2.55 µA | ff_45, greatest reference | 3 µA | 18% |
| 2 noise, AP band | 7.45 µVrms | ss_45 | 9 µVrms | 21% |
| 3 gain spread, at HOLD | 1.189% | ff_27 | 3% | 152% |
| 5 settling | 392.8 ns | ss_45, least reference | 1000 ns | 155% |
| band_low | 0.787 Hz | ff_45 | 1 Hz | 27% |
| m1_sat | 0.1418 V | ff_45 | 0.1 V | 42% |
| LFP noise (stretch) | 9.417 µVrms | ss_45 | 12 µVrms | 27% |
| reset residue | 4.51 × 10⁻⁴ | ss_45, step up | 5.0 × 10⁻⁴ | 11% |

Row 1 at ff_45 with the greatest reference is made of MB (0.55 µA), the FVF
on for one slot of four (0.15 µA), the line (0.27 µA), the servo's tail
(0.11 µA) and, shared by the four pixels of the line, the VB diode (0.275 µA),
the V_rst buffer (0.45 µA) and the rest of the biasgen (0.74 µA). The V_rst
buffer takes 11 units (1.1 µA) per line. The VB diode is k_d = 2 copies of MB,
one finger of 1 µm × 10 µm. Row 4's line residue is under −200 dB after the
precharge, so the row rests on the other coupling paths, which only the xtalk
testbench measures. Those paths, the lines that the pixels of a column share
(V_rst among them), fail row 4 on the pixel and biasgen as built. Row 3's
figure is the spread of the gain at HOLD; the read through the FVF and SM
onto the line is not predicted (section 5). M1 (4.3 µVrms at ss_45) and MB
(4.0 µVrms) are the largest noise terms, ahead of the VB diode's feed
(3.0 µVrms) and the diode (2.8 µVrms).
The pixel's devices take 266.0 µm² of footprint, 30% of the pitch squared,
before rings, dummies and routing.

The sizer's figures that signoff does not re-simulate are held at one point
against a hand calculation or a second simulation, as listed below.

| figure | check | run |
|--------|-------|-----|
| gain at ss_45 with the cap_wcs MIM | hand calculation within 0.5% | `cargo test --test sizing the_gain_at_ss_45` |
| M1, M2 and MB at G | .noise of the three alone at tt_27 (ratio 0.962 at 1 kHz and in the AP band; M2's share, 1.424, is a listed miss) | `cargo test --test second_calc -- --nocapture` |
| f_low of the servo loop | linear AC loop at tt_27 (ratio 1.000) | the same |
| R_ps of the drawn chain | ngspice at zero bias, tt_27, ss_45 and ff_45, within 0.9 to 1.1 (5583.3, 6749.6 and 200.6 GΩ against 5940.8, 6988.0 and 202.8 GΩ) | `cargo test --test servo` |
| reset residue at ss_45 | the buffer and SR on Cint in ngspice, within a factor of 1.5 for each sign (ratios 0.963 up and 1.101 down) | `cargo test --test vrst -- --nocapture` |
| FVF's sink current and tau | drawn mirror (0.5491 µA against 0.5268 µA) and a 5 mV step (tau 22.84 ns against 31.39 ns, ratio 1.374) | `cargo test --test second_calc -- --nocapture` |
| timing table edges | PULSE crossings of benches/phases.sp, within 0.1 ns | the same |

The settle testbench runs on the sampler. On the schematic at ss_45 it reads
326.4 ns of settling and a FVF gain of at least 0.985, where the sizer predicts
392.8 ns (run: `signoff sim signoff/pixel.toml settle --corner ss_45
--schematic`; `make size`).

## 5. Limits of the predictions
- The band noise integrates S = S_w + K/f fitted through the densities at 10 Hz
  and 1 kHz, both mostly flicker, so the white floor is poorly set.
- The FVF's settling takes the line's rise at Ms's full current and the loop's
  tau, and leaves out the overshoot that comes down at the sink's current. At
  ss_45 it reads 20% over the settle testbench on the schematic. The kT/C of
  Chold is taken as kT/Chold.
- The current budget scales every bias with the chip's reference and takes
  the drain-induced excess only for the FVF's and the V_rst buffer's sinks.
- The reset residue is predicted for the buffer with VBF and VBR held; kicks
  on those lines are not modelled, and the follower's n-well capacitance is
  not in the kit's MOS model.
- Row 4 is predicted for the line's residue only.
- Row 3 is predicted for the gain at HOLD only; the read onto the line, whose
  gain spreads more, is not.
- The headroom takes the swing as G times signal.input_peak_uv in either sense.
  The frames testbench holds the input 500 µV either side of the servo's
  resting point on the extracted pixel, and the line sample is steady from
  frame to frame at every corner (frames.spread_pct, `signoff run`).
