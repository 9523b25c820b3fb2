# two crossings and the benches that the table tests use
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ff_low"
process = "ff"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "bcs"

[[corner]]
name = "ss_high"
process = "ss"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[bench]]
name = "vcm_out"
deck = "benches/vcm_out.sp"

[[bench]]
name = "zterm"
deck = "benches/zterm.sp"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 benches/settled.py loop"
