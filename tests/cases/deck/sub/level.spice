.subckt level a b
xl a b leaf
.ends level
.include leaf.spice
