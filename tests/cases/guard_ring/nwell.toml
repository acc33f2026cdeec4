[[ring]]
cell   = "nwell_ring"
name   = "nwell"
kind   = "nwell"
net    = "vdd"
inside = [0.0, 0.0, 20.0, 10.0]
width  = 0.6
