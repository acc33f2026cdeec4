# ptap is the Magic name, not a ring kind
[[ring]]
cell   = "substrate_ring"
name   = "substrate"
kind   = "ptap"
net    = "vss"
inside = [0.0, 0.0, 20.0, 10.0]
width  = 0.6
