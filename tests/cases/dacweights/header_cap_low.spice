* a corner header that names the low capacitor corner
.param MC_PR_SWITCH=0
.param corner_factor=1
.include parameters_cap_low.spice
.temp 100
