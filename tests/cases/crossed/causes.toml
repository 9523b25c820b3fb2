# one known cause, for the vcm_out row at ff_low
[[cause]]
row = "vcm_out"
crossing = "ff_low"
text = "vcm sits low at the fast corner"
