[[cause]]
row = "vcm_out"
text = "no crossing"
