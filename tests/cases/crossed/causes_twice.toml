[[cause]]
row = "vcm_out"
crossing = "ff_low"
text = "first"

[[cause]]
row = "vcm_out"
crossing = "ff_low"
text = "second"
