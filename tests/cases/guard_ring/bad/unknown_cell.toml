# no GDS of the tests has this top cell
[[ring]]
cell   = "other_ring"
name   = "substrate"
kind   = "substrate"
net    = "vss"
inside = [0.0, 0.0, 20.0, 10.0]
width  = 0.6
