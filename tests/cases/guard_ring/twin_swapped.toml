[[ring]]
cell   = "twin_rings"
name   = "right"
kind   = "substrate"
net    = "vss"
inside = [31.0, 1.0, 49.0, 9.0]
width  = 0.6

[[ring]]
cell   = "twin_rings"
name   = "left"
kind   = "substrate"
net    = "vss"
inside = [1.0, 1.0, 19.0, 9.0]
width  = 0.6
