#-------------------------------------------------------------------------------
# pelgrom_misses.toml  known misses of the Pelgrom checks against the kit
#-------------------------------------------------------------------------------

# The project's list of known misses of the comparisons of the Pelgrom results
# with the kit's mismatch file. Each entry is a kit-file value that lies outside
# the interval it is compared with. A miss that is not listed fails its test, and
# so does a listed miss that is met or whose numbers are not those of the run.
# comparison "kit_coefficients": the test fitted_coefficients_against_the_kit_mismatch_file,
#   name is the key in data/pelgrom.toml.
# comparison "current_at_size": the test the_current_spread_of_narrow_and_short_pairs_from_the_kit_file,
#   name is sigma_di_pct and the pair size W/L in um.
# The sensitivities s_W = d ln I/d ln W and s_L = -d ln I/d ln L in the reasons
# are those printed by the second test, at |VGS| = 0.9 V and |VDS| = 0.6 V.

[[miss]]
comparison = "kit_coefficients"
device = "sg13_lv_nmos"
name = "s_l_beta_nm"
kit = 2.8284
ci95 = [1.3824, 1.6999]
reason = "The drawn-L spread dl_mm moves the NMOS current with s_L = -0.16, 0.15 and 0.43 at L = 0.13, 0.2 and 0.3 um instead of 1, so the fitted length term is smaller than sqrt(2) dl_mm."

[[miss]]
comparison = "kit_coefficients"
device = "sg13_lv_pmos"
name = "s_w_beta_nm"
kit = 5.6569
ci95 = [4.8397, 5.3601]
reason = "The PMOS current follows drawn W with s_W = 0.87 to 0.88 on the narrow pairs, so the fitted width term lies near 0.88 sqrt(2) dw_mm = 5.0 nm."

[[miss]]
comparison = "kit_coefficients"
device = "sg13_lv_pmos"
name = "s_l_beta_nm"
kit = 2.8284
ci95 = [3.1473, 3.5637]
reason = "The drawn-L spread dl_mm moves the PMOS current with s_L = 1.60, 0.86 and 0.81 at L = 0.13, 0.2 and 0.3 um, so the short pairs do not follow 1/L and the fitted length term lies above sqrt(2) dl_mm."
