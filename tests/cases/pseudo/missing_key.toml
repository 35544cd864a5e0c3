#-------------------------------------------------------------------------------
# missing_key.toml  end_fs removed, a missing-key error
#-------------------------------------------------------------------------------

[pair]
device = "sg13_lv_pmos"
w_um = 0.15
l_um = 10.0
gmin = 1e-16

[[corner]]
name = "tt_27"
pair_gohm = 1700.9243
