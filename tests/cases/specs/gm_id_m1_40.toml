#-------------------------------------------------------------------------------
# gm_id_m1_40.toml  sizing.gm_id_m1_per_v 40, past the table's largest
#-------------------------------------------------------------------------------

[kit]
# The process kit under PDK_ROOT; a kit that is not on this machine is an error.
name = "ihp-sg13g2"

[supply]
# Specification, section 5: judged at VDD 1.2 V.
vdd_v = 1.2

[pixel]
# Specification, section 5, row 1: supply current per pixel, share of bias included.
i_max_ua = 3.0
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

[electrode]
# Bench-only electrode model: a series capacitance and a series resistance.
# Source: assumed values of this project, not measured. The site size, 20 um x 20 um
# TiN, is from the reference design ("Time Multiplexed Active Neural Probe with 1356
# Parallel Recording Sites", Figure 7b); its impedance is not in the reference's
# text, so these two numbers stand until the group's measured impedance replaces them.
c_series_pf = 2000.0
r_series_kohm = 20.0

[sizing]
# The integrator's operating point and the inputs of its table look-ups. M1's and MB's
# widths come from the gm/ID tables at `corner` (the tool's own, data/gmid); M2 and the
# switches keep first-cut sizes until their own look-ups come with the sizer.
corner = "tt_27"
# Architecture, section 2, hand budget: I(M1) = I(MB) 0.5-0.8 uA, M1 in weak inversion,
# gm1 >= 10 uS for noise. gm/ID 28 /V at L = 4 um is 88% of the table's weak-inversion
# plateau (31.7 /V at tt_27, VDS 0.3 V). At 0.5 uA it asks for 15.8 um, drawn as three
# 5 um fingers (the table's width), a gate area of 60 um^2.
i_m1_ua = 0.5
gm_id_m1_per_v = 40.0
m1_l_um = 4.0
# VDS of M1 (the M1-M2 net D1 above S1), set by the cascode bias.
m1_vds_v = 0.3
# MB: long PMOS current source in strong inversion, low gm for its noise at G.
gm_id_mb_per_v = 6.0
mb_l_um = 10.0
# VSD of MB: VDD - V_rst, with V_rst near mid-supply.
mb_vds_v = 0.6
# First cuts: the cascode M2 and the transmission-gate switches SA, SB, SR (NMOS and
# PMOS of one size each).
m2_w_um = 4.0
m2_l_um = 0.5
sw_w_um = 0.5
sw_l_um = 0.13
