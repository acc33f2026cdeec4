* ring cells, one port folded onto a continuation line
.subckt substrate_ring
+ vss
.ends substrate_ring

.subckt nwell_ring vdd
.ends nwell_ring

.subckt twin_rings vss
.ends twin_rings
