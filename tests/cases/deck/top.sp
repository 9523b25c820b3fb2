top deck
.include sub/leaf.spice
.include sub/level.spice
.param vstart = 0.55
.temp 27
