# two regions of the drawn test cell "columns", written for tests/test_contacts.py

kit = "ihp-sg13g2"

[[region]]
cell = "columns"
part = "columns"
kind = "nmos_column"
box  = [0.0, 0.0, 0.16, 1.0]
cuts = 3

[[region]]
cell = "columns"
part = "columns"
kind = "substrate_tie"
box  = [1.0, 0.0, 2.0, 0.36]
cuts = 3
