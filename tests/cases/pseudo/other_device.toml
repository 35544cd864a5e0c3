#-------------------------------------------------------------------------------
# other_device.toml  an NMOS pair, another device's error
#-------------------------------------------------------------------------------

[pair]
device = "sg13_lv_nmos"
w_um = 0.15
l_um = 10.0
gmin = 1e-16
