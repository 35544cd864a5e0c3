#-------------------------------------------------------------------------------
# garbled_value.toml  pixel.i_max_ua as text, a type error
#-------------------------------------------------------------------------------

[kit]
# The process kit under PDK_ROOT; a kit that is not on this machine is an error.
name = "ihp-sg13g2"

[supply]
# Specification, section 5: judged at VDD 1.2 V.
vdd_v = 1.2

[pixel]
# Specification, section 5, row 1: supply current per pixel, share of bias included.
i_max_ua = "3 uA"
# Specification, section 5, row 6: pixel layout within 30 um x 30 um.
pitch_um = 30.0

[bands]
# Specification, section 1: AP band 300 Hz-7.5 kHz, LFP band 1 Hz-1 kHz.
ap_low_hz = 300.0
ap_high_hz = 7500.0
lfp_low_hz = 1.0
lfp_high_hz = 1000.0

[integrator]
# Integration capacitor Cint (cap_cmim). Architecture, section 2: Cint <= ~0.7 pF,
# since cap_cmim shares the 900 um^2 pixel with Chold. 0.7 pF keeps the integrator
# gain G_int = gm1*T_int/Cint near the architecture's ~54-80 (printed by `size`).
cint_pf = 0.7
# Wiring and junction capacitance at INT beyond the MIM. A probe on the extracted
# integrator at tt_27 read 0.746 pF at INT against the MIM's 0.700 pF.
c_int_wiring_ff = 46.0

[sampler]
# Hold capacitor Chold (cap_cmim); its kT/C reaches G divided by the gain.
chold_pf = 0.1
# PMOS FVF: the follower Mf near weak inversion for its gm per current and a small
# Vdsat; the shunt Ms short and in strong inversion, because the linear range is
# about VSG(Ms) - Vdsat(Ms) - Vdsat(Mf), close to Ms's threshold.
follower_l_um = 0.5
gm_id_follower_per_v = 18.0
shunt_l_um = 0.13
gm_id_shunt_per_v = 4.0

[servo]
# Largest residual output error of the proportional servo at any corner: the held
# output's offset from V_rst, which the headroom table carries.
residual_max_mv = 15.0

[bias]
# The chip's reference current into the biasgen and its tolerance. Assumed values of
# this project, like the electrode's; the least and greatest current budgets use them.
i_ref_ua = 1.0
i_ref_tol_pct = 10.0
# The biasgen's unit current I_u = sizing.i_m1_ua / units_per_mb: its mirrors are
# whole numbers of units of I_u.
units_per_mb = 5
# Capacitance of the V_rst line that the V_rst buffer drives: the wire along the N
# pixels and to the biasgen and the SR and SB junctions on it. Assumed value of this
# project until the extracted column replaces it.
vrst_line_ff = 200.0

[signal]
# Largest input at G, peak, that the held output must follow (an LFP amplitude).
# Assumed value of this project; it sets the swing at INT for the headroom table.
# The frames testbench holds it either side of the servo's resting point, where
# the held output is steady from frame to frame (frames.spread_pct).
input_peak_uv = 500.0

[limits]
# Specification, section 6: rows 2 to 5 (rows 1 and 6 are pixel.i_max_ua and
# pixel.pitch_um). The sizer keeps 20% margin against each at its worst corner.
noise_ap_uvrms = 9.0
gain_spread_pct = 3.0
crosstalk_db = -60.0
settle_ns = 1000.0
# Specification, section 11: band_low, the servo's high-pass corner.
band_low_hz = 1.0

[readout]
# Architecture, section 2: read slot 1 us, N pixels per line (start point 4).
slot_us = 1.0
pixels_per_line = 4
# Specification, section 5, row 5: the held output settles into 1 pF.
line_load_pf = 1.0

[timing]
# Architecture, section 2, switch table and edge order: SA/SB overlap t_ov >= 10 ns,
# non-overlap gaps t_nov, SR reset pulse ~150 ns, SS tracks the last ~0.2 us.
t_ov_ns = 10.0
t_nov_ns = 10.0
t_reset_ns = 150.0
t_track_ns = 200.0
# The column precharges the line to VSS at the start of every slot, before SM closes,
# so that the PMOS FVF always pulls up through its shunt device.
t_precharge_ns = 100.0

[electrode]
# Bench-only electrode model: a series capacitance and a series resistance.
# Source: assumed values of this project, not measured. The site size, 20 um x 20 um
# TiN, is from the reference design ("Time Multiplexed Active Neural Probe with 1356
# Parallel Recording Sites", Figure 7b); its impedance is not in the reference's
# text, so these two numbers stand until the group's measured impedance replaces them.
c_series_pf = 2000.0
r_series_kohm = 20.0

[sizing]
# The integrator's operating point and the inputs of its table look-ups at `corner`
# (the tool's own tables, data/gmid). The sizer searches M1's L and fingers and the
# mirror's unit for the least area that meets rows 2 and 3 with 20% margin.
corner = "tt_27"
# Architecture, section 2, hand budget: I(M1) = I(MB) 0.5-0.8 uA, M1 in weak inversion.
i_m1_ua = 0.5
# Least gm/ID of M1 that the search accepts, to keep M1 in weak inversion.
gm_id_m1_min_per_v = 22.0
# VDS of M1 (the M1-M2 net D1 above S1), set by the cascode bias. Low enough
# that M1's gate current flows into the gate at every corner, the sense in which
# the servo's pseudo-resistor chain conducts; a higher D1 draws it out through
# the drain's overlap at the fast corners.
m1_vds_v = 0.2
# VSD of MB and of the mirror's units: VDD - V_rst, with V_rst near mid-supply.
mb_vds_v = 0.6
# Cascode M2: its gm/ID sets its width; its L is the least that keeps gm/gds >= 20.
gm_id_m2_per_v = 20.0
