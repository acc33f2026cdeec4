# x0 and x1 swapped
[[ring]]
cell   = "substrate_ring"
name   = "substrate"
kind   = "substrate"
net    = "vss"
inside = [20.0, 0.0, 0.0, 10.0]
width  = 0.6
