# a string where a number belongs
[[ring]]
cell   = "substrate_ring"
name   = "substrate"
kind   = "substrate"
net    = "vss"
inside = [0.0, 0.0, 20.0, 10.0]
width  = "0.6"
